.. Written by swingport/wiring.py (python -m swingport.wiring CML_BIAS) from build/extracted/CML_BIAS.spice (copied to build/wiring/CML_BIAS/extracted.spice) and cells/CML_BIAS.spice; do not edit.

CML_BIAS wiring
===============

These tables give the capacitance that the wiring of CML_BIAS adds to each pin, from its ``signoff extract`` netlist against its schematic. Every pin is simulated at tt, 25 C and 1 MHz with the other pins held at their operating point. You can regenerate the page with ``make wiring`` after the layout changes.

Pin capacitance
---------------

Wiring is the extracted netlist's capacitance less the schematic's. Devices is the part of it that the extracted devices bring by themselves (their drain areas and the kit's post-layout overlap), and Cw by simulation is the rest, so the two add up to the wiring. Cw sum is the total of the netlist's Cw lines on the pin. The budget comes from the strap model with neighbouring straps and is held against the Cw sum.

.. list-table::
   :header-rows: 1

   * - Pin
     - Schematic (fF)
     - Extracted (fF)
     - Wiring (fF)
     - Devices (fF)
     - Cw by simulation (fF)
     - Cw sum (fF)
     - Budget (fF)
   * - IREF
     - 167.162
     - 236.100
     - 68.937
     - -6.198
     - 75.135
     - 37.150
     - none
   * - VBN
     - 88.603
     - 147.807
     - 59.204
     - 1.577
     - 57.627
     - 52.349
     - none
   * - VBP
     - 88.379
     - 109.363
     - 20.985
     - -2.237
     - 23.222
     - 21.455
     - none

Total
-----

The total wiring is the sum of every Cw line, which signoff reports as CML_BIAS.wiring_fF.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Total wiring (fF)
     - 192.457

Cross-check
-----------

Cw by simulation must match the Cw sum within 10% where every net that a pin's Cw lines reach is held. A pin whose Cw lines reach an inner node that follows it, such as a common source, sees less than the sum. A pin whose Cw lines reach a node that moves against it, such as the tail that VBN sets or a mirror's output, sees more. Such a pin is listed here with both figures.

- IREF: the Cw lines sum to 37.150 fF, but the simulation finds 75.135 fF of wiring (102.2% apart, limit 10%)
- VBN: the Cw lines sum to 52.349 fF, but the simulation finds 57.627 fF of wiring (10.1% apart, limit 10%)

Misses
------

None: every target is met.
