.. Written by swingport/wiring.py (python -m swingport.wiring CML_BUF_1) from build/extracted/CML_BUF_1.spice (copied to build/wiring/CML_BUF_1/extracted.spice) and cells/CML_BUF_1.spice; do not edit.

CML_BUF_1 wiring
================

These tables give the capacitance that the wiring of CML_BUF_1 adds to each pin, from its ``signoff extract`` netlist against its schematic. Every pin is simulated at tt, 25 C and 1 MHz with the other pins held at their operating point, and each figure is the mean of two input states (A high, A_N low and A low, A_N high). You can regenerate the page with ``make wiring`` after the layout changes.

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
   * - A
     - 1.133
     - 3.021
     - 1.888
     - -0.255
     - 2.142
     - 2.183
     - 4.544
   * - A_N
     - 1.133
     - 2.773
     - 1.640
     - -0.255
     - 1.894
     - 1.924
     - 4.544
   * - Y
     - 3.155
     - 5.419
     - 2.264
     - -0.395
     - 2.658
     - 2.624
     - 4.838
   * - Y_N
     - 3.155
     - 6.469
     - 3.314
     - -0.077
     - 3.391
     - 3.487
     - 4.838
   * - VBN
     - 2.435
     - 5.655
     - 3.220
     - -0.599
     - 3.819
     - 3.178
     - 5.228
   * - VBP
     - 2.936
     - 5.373
     - 2.437
     - -1.062
     - 3.500
     - 3.500
     - 5.111

Coupling
--------

The coupling of each true and complement pin to the bias and supply nets comes from the Cw lines. The last rows give the ratio of true to complement. Each pair must agree within 20% of the larger value, in node wiring and in every coupling.

.. list-table::
   :header-rows: 1

   * - Pin
     - VBN (fF)
     - VBP (fF)
     - VDD (fF)
     - VSS (fF)
     - Node wiring (fF)
   * - A
     - 0.028
     - 0.080
     - 0.093
     - 0.219
     - 1.888
   * - A_N
     - 0.531
     - 0.046
     - 0.023
     - 0.221
     - 1.640
   * - Y
     - 0.258
     - 0.164
     - 0.172
     - 0.344
     - 2.264
   * - Y_N
     - 0.013
     - 0.768
     - 0.543
     - 0.342
     - 3.314
   * - A / A_N
     - 0.05
     - 1.72
     - 3.97
     - 0.99
     - 1.15
   * - Y / Y_N
     - 20.02
     - 0.21
     - 0.32
     - 1.01
     - 0.68

Total
-----

The total wiring is the sum of every Cw line, which signoff reports as CML_BUF_1.wiring_fF.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Total wiring (fF)
     - 21.089
   * - Tail fingers
     - 2
   * - Per two tail fingers (fF)
     - 21.089
   * - Target per two tail fingers (fF)
     - 7.05

Hand calculation
----------------

The schematic's VBN is the gate of 2 tail fingers in saturation (W 0.5 um, L 0.13 um). The gate formula gives 2/3 of their oxide capacitance plus both overlaps, from the kit's model oxide thickness and overlap length, and the simulation must agree within 25%.

.. list-table::
   :header-rows: 1

   * - Pin
     - Hand (fF)
     - Simulated (fF)
     - Ratio
   * - VBN
     - 2.243
     - 2.435
     - 1.086

Cross-check
-----------

Cw by simulation must match the Cw sum within 10% where every net that a pin's Cw lines reach is held. A pin whose Cw lines reach an inner node that follows it, such as a common source, sees less than the sum. A pin whose Cw lines reach a node that moves against it, such as the tail that VBN sets or a mirror's output, sees more. Such a pin is listed here with both figures.

- VBN: the Cw lines sum to 3.178 fF, but the simulation finds 3.819 fF of wiring (20.1% apart, limit 10%)

Misses
------

- node wiring: Y 2.264 fF and Y_N 3.314 fF are 31.7% apart (limit 20%)
- coupling to VBN: A 0.028 fF and A_N 0.531 fF are 94.6% apart (limit 20%)
- coupling to VBN: Y 0.258 fF and Y_N 0.013 fF are 95.0% apart (limit 20%)
- coupling to VBP: A 0.080 fF and A_N 0.046 fF are 41.8% apart (limit 20%)
- coupling to VBP: Y 0.164 fF and Y_N 0.768 fF are 78.6% apart (limit 20%)
- coupling to VDD: A 0.093 fF and A_N 0.023 fF are 74.8% apart (limit 20%)
- coupling to VDD: Y 0.172 fF and Y_N 0.543 fF are 68.3% apart (limit 20%)
- CML_BUF_1.wiring_fF: 21.09 fF, 21.09 fF per two tail fingers, over the target of 7.05 fF
