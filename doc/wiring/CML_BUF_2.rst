.. Written by swingport/wiring.py (python -m swingport.wiring CML_BUF_2) from build/extracted/CML_BUF_2.spice (copied to build/wiring/CML_BUF_2/extracted.spice) and cells/CML_BUF_2.spice; do not edit.

CML_BUF_2 wiring
================

These tables give the capacitance that the wiring of CML_BUF_2 adds to each pin, from its ``signoff extract`` netlist against its schematic. Every pin is simulated at tt, 25 C and 1 MHz with the other pins held at their operating point, and each figure is the mean of two input states (A high, A_N low and A low, A_N high). You can regenerate the page with ``make wiring`` after the layout changes.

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
     - 2.269
     - 8.757
     - 6.489
     - -0.510
     - 6.998
     - 7.077
     - 8.914
   * - A_N
     - 2.269
     - 7.798
     - 5.529
     - -0.510
     - 6.039
     - 6.086
     - 8.914
   * - Y
     - 4.838
     - 11.923
     - 7.084
     - -0.790
     - 7.875
     - 7.813
     - 9.207
   * - Y_N
     - 4.838
     - 13.968
     - 9.130
     - -0.155
     - 9.285
     - 9.240
     - 9.207
   * - VBN
     - 4.871
     - 13.133
     - 8.262
     - -1.198
     - 9.460
     - 7.313
     - 9.598
   * - VBP
     - 5.871
     - 11.874
     - 6.003
     - -2.124
     - 8.127
     - 8.127
     - 9.481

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
     - 0.021
     - 0.169
     - 0.157
     - 0.428
     - 6.489
   * - A_N
     - 2.025
     - 0.093
     - 0.055
     - 0.441
     - 5.529
   * - Y
     - 0.040
     - 2.501
     - 0.472
     - 0.367
     - 7.084
   * - Y_N
     - 0.342
     - 0.513
     - 0.925
     - 0.649
     - 9.130
   * - A / A_N
     - 0.01
     - 1.82
     - 2.85
     - 0.97
     - 1.17
   * - Y / Y_N
     - 0.12
     - 4.87
     - 0.51
     - 0.57
     - 0.78

Total
-----

The total wiring is the sum of every Cw line, which signoff reports as CML_BUF_2.wiring_fF.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Total wiring (fF)
     - 37.837
   * - Tail fingers
     - 4
   * - Per two tail fingers (fF)
     - 18.919

Cross-check
-----------

Cw by simulation must match the Cw sum within 10% where every net that a pin's Cw lines reach is held. A pin whose Cw lines reach an inner node that follows it, such as a common source, sees less than the sum. A pin whose Cw lines reach a node that moves against it, such as the tail that VBN sets or a mirror's output, sees more. Such a pin is listed here with both figures.

- VBN: the Cw lines sum to 7.313 fF, but the simulation finds 9.460 fF of wiring (29.4% apart, limit 10%)

Misses
------

- Y_N: 9.240 fF of wiring over its budget of 9.207 fF
- node wiring: Y 7.084 fF and Y_N 9.130 fF are 22.4% apart (limit 20%)
- coupling to VBN: A 0.021 fF and A_N 2.025 fF are 99.0% apart (limit 20%)
- coupling to VBN: Y 0.040 fF and Y_N 0.342 fF are 88.2% apart (limit 20%)
- coupling to VBP: A 0.169 fF and A_N 0.093 fF are 45.0% apart (limit 20%)
- coupling to VBP: Y 2.501 fF and Y_N 0.513 fF are 79.5% apart (limit 20%)
- coupling to VDD: A 0.157 fF and A_N 0.055 fF are 64.9% apart (limit 20%)
- coupling to VDD: Y 0.472 fF and Y_N 0.925 fF are 49.0% apart (limit 20%)
- coupling to VSS: Y 0.367 fF and Y_N 0.649 fF are 43.4% apart (limit 20%)
