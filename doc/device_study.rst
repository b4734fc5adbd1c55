Device study
============

swing-port runs every switching and tail device at one drain current density J, and a stage's delay goes as 0.69 x dV x c / J, where dV is the single-ended swing and c the capacitance per micron of tail width. This study measures the kit's own characteristic densities of ``sg13_lv_nmos`` and ``sg13_lv_pmos`` at the sizing table's finger (Wf 0.5 um, L 0.13 um), then the energy per bit of the project's own buffer against its bit rate, beside ``sg13g2_buf_1``. It fixes J. The operating-point work that followed (``doc/operating_point.rst``) fixed dV at 0.50 V and added an rppd beside each pMOS load. This study's figures are those of its own run: the buffer with pMOS loads alone (kept as ``study/CML_BUF_1_device_study.spice``, which the study reads), dV 0.40 V and the layout of that time. ``tests/test_study.py`` re-simulates that buffer, and its comparison of the wiring with the present layout is a listed miss.

Every figure below comes from one run of ``make study`` unless its line says otherwise, and the data behind each table is in ``study/`` under the name given.

Running the study
-----------------

``make study`` builds the library, extracts CML_BUF_1 with ``signoff extract``, runs every sweep with one ngspice thread per run and as many runs at once as there are cores, and plots the result. You can run one part again with ``python -m swingport.study --parts devices`` (or ``wiring``, ``chains``, ``swings``), which reads the other parts from the CSV files.

The committed study took 3124 ngspice runs: 308 for the devices, 2 for the wiring, 2,680 for the 336 chain points and the two kit chains, and 134 for the 12 swing points. They ran in 25 minutes of wall time on 8 cores (169 CPU-minutes). The runs are bounded by count, with 9 bisection steps for each rate. Each ngspice run also has a 300 s time-out, which fails the study instead of cutting a figure short.

The study is not part of CI. ``tests/test_study.py`` re-simulates one point of each kind at the chosen J (fT and fMAX of both devices at tt, the wiring of CML_BUF_1 and the rate of one chain point at tt) and compares it with the committed CSV within 2%.

Two-port sweeps
---------------

Each device is four fingers of Wf x L (``ng=1 m=4``, as the cells write them) with its source and bulk grounded. A DC sweep of the gate in 2 mV steps up to 2.5 V (``benches/study_iv_n.cir``, ``study_iv_p.cir``) gives the gate voltage of each density from 0.005 to 0.6 mA/um by interpolation, and the operating point of every AC run must land within 1% of it. The drain sits at 0.3 V or 0.6 V (negative for the pMOS). Two AC runs from 100 MHz to 10 THz (``benches/study_twoport_n.cir``, ``study_twoport_p.cir``) drive the gate with the drain shorted and then the drain with the gate shorted, which gives y11 and y21, then y12 and y22.

fT is read from the magnitude of h21 and fMAX from Mason's unilateral gain U, both at 1 GHz, each extrapolated at 20 dB per decade to unity. The local slope at 1 GHz must lie within 3 dB per decade of -20, and the extrapolated crossing must lie inside the sweep, or the point fails. A parabola in log J through the greatest point and its two neighbours gives each peak.

Gate resistance
~~~~~~~~~~~~~~~

The kit's lv models add their gate and substrate network only with ``rfmode=1``, which also switches to the RF layout's capacitances. The cells draw plain devices, so the library's figures use ``rfmode=0`` with the drawn finger's gate resistance in series with the gate. The slices contact each finger at one end only, with one Cont on a 0.30 um GatPoly pad whose edge starts 0.14 um from Activ (read from the finished CML_BUF_1 layout). The HF transistors lecture (section "Gate Resistance: Layout dependent: W_f" and its numerical examples) gives, for a finger contacted at one end,

   R_g = [R_CON / N_CON + R_SHG / L x (W_ext + W_f / 3)] / N_f

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Quantity
     - Value
     - Source
   * - R_SHG, salicided GatPoly
     - 7.0 ohm/sq (6.2 to 7.8)
     - SG13G2 process specification (Rev. 1.2), section 2.7 (Rsil), the n-doped salicided gate poly
   * - R_CON, Cont on GatPoly
     - 15 ohm (8 to 20)
     - SG13G2 process specification (Rev. 1.2), section 2.14 (contact and via resistances)
   * - N_CON, W_ext, W_f, L
     - 1, 0.14 um, 0.5 um, 0.13 um
     - the finished CML_BUF_1 layout
   * - R_g of one finger
     - 31.5 ohm
     - the formula above
   * - R_g of the four-finger two-port
     - 7.9 ohm
     - the formula above

The specification gives no salicided p+ poly figure, so the pMOS uses the n+ one. The kit's own ``rsil`` model (rshspec 7, rzspec 4.5e-6) agrees with the specification.

The ``rfmode=1`` figures are printed beside the drawn ones. They halve fT, because the RF model adds the capacitance of the RF layout that the cells do not draw, so they describe a different device. The extracted netlists that signoff simulates also use ``rfmode=0``. The library therefore uses the drawn figures.

Peak densities
~~~~~~~~~~~~~~

The peak densities of both devices are listed below (``study/peaks.csv``), in mA/um with the peak in GHz in parentheses. The plot ``study/ft_fmax.png`` shows every curve (``study/twoport.csv``).

.. list-table::
   :header-rows: 1
   :widths: 10 8 10 18 18 18 18

   * - Device
     - Corner
     - abs(V_DS) (V)
     - peak fT, drawn
     - peak fMAX, drawn
     - peak fT, rfmode=1
     - peak fMAX, rfmode=1
   * - nmos
     - tt
     - 0.3
     - 0.186 (42)
     - 0.075 (108)
     - 0.179 (22)
     - 0.057 (57)
   * - nmos
     - tt
     - 0.6
     - 0.327 (61)
     - 0.184 (148)
     - 0.317 (32)
     - 0.149 (84)
   * - nmos
     - ss
     - 0.3
     - 0.142 (32)
     - 0.056 (97)
     - 0.136 (17)
     - 0.039 (51)
   * - nmos
     - ss
     - 0.6
     - 0.246 (44)
     - 0.136 (130)
     - 0.238 (24)
     - 0.104 (74)
   * - pmos
     - tt
     - 0.3
     - 0.070 (22)
     - 0.028 (213)
     - 0.071 (9)
     - 0.016 (65)
   * - pmos
     - tt
     - 0.6
     - 0.156 (37)
     - 0.082 (308)
     - 0.158 (15)
     - 0.054 (120)
   * - pmos
     - ss
     - 0.3
     - 0.055 (18)
     - 0.022 (195)
     - 0.055 (7)
     - 0.010 (56)
   * - pmos
     - ss
     - 0.6
     - 0.123 (30)
     - 0.064 (284)
     - 0.125 (12)
     - 0.037 (108)

.. image:: ../study/ft_fmax.png

The paper The Invariance of Characteristic Current Densities in Nanoscale MOSFETs and Its Impact on Algorithmic Design Methodologies and Design Porting of Si(Ge) (Bi)CMOS High-Speed Building Blocks (IEEE Journal of Solid-State Circuits, 2006), Section II, finds about 0.3 mA/um for peak fT and 0.2 mA/um for peak fMAX in nMOS, and 40 to 45% of those in pMOS. These are context only. SG13G2's own nMOS peaks at 0.33 mA/um (fT) and 0.18 mA/um (fMAX) at tt and a drain of 0.6 V, close to the paper's. At a drain of 0.3 V, close to what the switching devices of a 1.2 V stack see, the peaks fall to 0.19 and 0.075 mA/um. The pMOS peak-fT density is 48% of the nMOS one at 0.6 V.

Note that the pMOS fMAX figures with ``rfmode=0`` stand on the extrapolation of U alone. The maximum available gain of that model levels off a few dB above unity above about 300 GHz, so the second method finds no crossing at 36 of the 67 drawn pMOS points. Loads are no switching devices, and the library uses no pMOS fMAX figure.

Minimum swing
~~~~~~~~~~~~~

Equation (7) of the paper (Section III-B), dV_MIN = 2 [V_GS(I_T) - V_GS(I_T / 2)], is the swing that fully switches a pair. It is read here from the nMOS sweep at a drain of 0.3 V at each density (``study/dv_min.csv``).

.. list-table::
   :header-rows: 1

   * - J (mA/um)
     - 0.01
     - 0.02
     - 0.03
     - 0.05
     - 0.06
     - 0.08
     - 0.1
     - 0.15
     - 0.2
     - 0.3
   * - dV_MIN, tt (V)
     - 0.101
     - 0.126
     - 0.146
     - 0.179
     - 0.194
     - 0.224
     - 0.252
     - 0.326
     - 0.404
     - 0.591
   * - dV_MIN, ss (V)
     - 0.114
     - 0.142
     - 0.166
     - 0.209
     - 0.229
     - 0.270
     - 0.311
     - 0.420
     - 0.542
     - 0.846

Since dV_MIN grows with J, a swing of 0.40 V switches a pair fully only below about 0.2 mA/um at tt and 0.14 mA/um at ss, well below the nMOS peak-fT density.

Energy per bit of the buffer
----------------------------

The chain is five stages of the project's own CML_BUF_1 netlist, each with its level device, every device scaled from the cell's two fingers to Nf (``benches/study_chain.cir``, with the buffer written from ``cells/CML_BUF_1.spice`` by ``swingport/study.py``). Each output carries the next stage's input and 2 fF. A PRBS7 pattern with 40 ps edges (a quarter bit at the highest rates) drives the first stage between VDD and VDD - dV, and the eye is judged at the fourth stage's output. Each stage returns its tail current through its own source, so the fourth stage's current is measured, not assumed.

The bias is an ideal equivalent of CML_BIAS (``benches/study_steer.cir``). VBN comes from a one-finger replica of the buffer's stack (tail, level device, and a pair device with its gate at VDD) fed Wf x J by an ideal source, with an ideal amplifier that drives VBN until the replica's top sits at VDD - dV. VBP comes from a one-finger half buffer (load, pair device at VDD, level device, tail at VBN) whose load gate an ideal amplifier drives until its output sits at VDD - dV. Both replicas must settle within 5 mV of VDD - dV, or the point is marked as one the bias cannot hold. The chain then takes VBN and VBP as fixed sources, because the ideal loops make the transient stiff.

The rate of a point is the highest bit rate at which the eye at the fourth stage stays open by at least dV_MIN. The eye is measured on Y - Y_N and halved, so that it compares with the single-ended swing, at the best of 32 sampling phases per bit over a latency of up to 8 bits, across one whole PRBS7 period after 16 bits of lead-in. A bisection in log rate between 0.1 and 40 Gb/s with 9 steps finds it to within 1.2%. The energy per bit is VDD times the fourth stage's mean tail current over the rate.

The wiring run adds the capacitance that ``signoff extract`` finds in the landed CML_BUF_1 beyond its schematic to every input and output, per finger (``benches/study_wiring.cir``, ``study/wiring.csv``). Each pin is driven in differential mode at 100 MHz, so the coupling between true and complement counts as it does in a chain, and the pin's difference between the two netlists is divided by the cell's two fingers.

The pins of CML_BUF_1 (two fingers, tt, J 0.05 mA/um and dV 0.40 V, the operating point at which the landed buffers were extracted and measured) measure as follows (``study/wiring.csv``).

.. list-table::
   :header-rows: 1

   * - Pin
     - Schematic (fF)
     - Extracted (fF)
     - Wiring per finger (fF)
   * - A
     - 1.50
     - 5.23
     - 1.87
   * - A_N
     - 1.76
     - 5.35
     - 1.80
   * - Y
     - 1.80
     - 4.73
     - 1.46
   * - Y_N
     - 2.24
     - 5.01
     - 1.39

Each output node of the chain therefore carries 2 fF, the next input and, in the drawn run, Nf x (1.46 + 1.87) fF on Y and Nf x (1.39 + 1.80) fF on Y_N. The extracted capacitors at A, with the coupling to A_N counted twice, add up to 4.41 fF against the 3.73 fF measured, which ``tests/test_study.py`` checks as the hand figure.

The same chain built from ``sg13g2_buf_1`` (``benches/study_kit_chain.cir``, the kit's SPICE netlist) is the reference. Its eye must stay open by half of VDD, close to the share of its swing that dV_MIN asks of the CML buffer at 0.06 mA/um (0.49 at tt and 0.57 at ss). Its energy per bit is VDD times the fourth stage's mean supply current over the rate.

A point is marked infeasible where, at ss, a pair driven by a real previous stage steers less than 97% of its tail, where J leaves the sizing table's 10% tolerance over the input levels that the cells produce (from VDD down to VDD - 0.05 V, the lowest output 1 that ``signoff/cml.toml`` accepts), or where the bias cannot hold its replica. The tail's V_DS margin over V_DSAT is reported and does not mark a point.

Results
~~~~~~~

The buffer with its level device and the drawn wiring, at two fingers, gives these figures (``study/chain.csv``). Steering, the J deviation and the tail margin are those of the ss corner, which decides feasibility. A dash means that no eye opens at 0.1 Gb/s or that the bias cannot hold the point.

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 12 12 12 12 18

   * - J (mA/um)
     - Rate, ss (Gb/s)
     - Energy, ss (fJ/bit)
     - Rate, tt (Gb/s)
     - Energy, tt (fJ/bit)
     - Steering, ss
     - J deviation, ss
     - Tail V_DS - V_DSAT, ss (V)
   * - 0.01
     - 0.81
     - 13.3
     - 0.87
     - 13.8
     - 99.9%
     - 2.1%
     - 0.18
   * - 0.02
     - 1.39
     - 15.6
     - 1.51
     - 15.9
     - 99.8%
     - 2.1%
     - 0.07
   * - 0.03
     - 1.86
     - 17.4
     - 2.07
     - 17.4
     - 99.6%
     - 2.7%
     - -0.01
   * - 0.04
     - 2.22
     - 19.5
     - 2.53
     - 19.0
     - 99.1%
     - 3.7%
     - -0.09
   * - 0.05
     - 2.53
     - 21.5
     - 2.94
     - 20.4
     - 98.5%
     - 4.9%
     - -0.16
   * - 0.06
     - 2.71
     - 24.0
     - 3.27
     - 22.0
     - 97.6%
     - 5.9%
     - -0.24
   * - 0.08
     - -
     - -
     - 3.72
     - 25.9
     - 95.3%
     - 6.9%
     - -0.54
   * - 0.10
     - -
     - -
     - 3.85
     - 31.3
     - 95.2%
     - 25%
     - -0.54

From 0.08 mA/um up the ss corner fails: the VBN replica cannot carry Wf x J at any gate voltage the ideal amplifier reaches (1.5 V), and the pair steers 95% of its tail. The range between the two peak densities (0.18 to 0.33 mA/um at tt, 0.6 V) fails at both corners, because the bias cannot hold it and dV_MIN there is as large as dV or larger. The curve therefore ends at 0.06 mA/um, at 2.71 Gb/s at ss with two fingers and at 2.94 Gb/s with four.

The kit's buffer chain is well ahead at both corners (``study/kit.csv``).

.. list-table::
   :header-rows: 1

   * - Chain
     - Rate, tt (Gb/s)
     - Energy, tt (fJ/bit)
     - Rate, ss (Gb/s)
     - Energy, ss (fJ/bit)
   * - sg13g2_buf_1
     - 12.86
     - 3.9
     - 8.14
     - 3.1
   * - CML_BUF, J 0.06, Nf 1, drawn
     - 2.84
     - 12.7
     - 2.36
     - 13.8
   * - CML_BUF, J 0.06, Nf 4, drawn
     - 3.55
     - 40.6
     - 2.94
     - 44.3
   * - CML_BUF, J 0.06, Nf 2, schematic only
     - 6.68
     - 10.8
     - 5.54
     - 11.8

The plot ``study/energy.png`` shows every point. No point of the buffer chain reaches the kit's buffer in rate or energy per bit at either corner, with or without wiring. The buffer is not expected to beat the kit's buffer, and the library's case rests on its sequential cells, which this study does not measure.

.. image:: ../study/energy.png

What each lever costs
~~~~~~~~~~~~~~~~~~~~~

Wiring (c) is the largest single cost. At 0.06 mA/um and two fingers, the drawn wiring halves the rate at ss (5.54 to 2.71 Gb/s) and doubles the energy per bit (11.8 to 24.0 fJ). Each finger carries about 3.3 fF of wiring on each output node against about 1.7 fF of its own devices, so the landed layout roughly triples the load of the schematic's devices.

J raises the rate slowly. From 0.01 to 0.06 mA/um the rate at ss rises 3.3 times while the current rises 6 times, because dV_MIN grows with J and the eye must stay open by more, so the energy per bit rises with J (13.3 to 24.0 fJ at two fingers).

The finger count trades rate against energy, because the 2 fF load is fixed: at 0.06 mA/um one finger gives 2.36 Gb/s at 13.8 fJ at ss and four give 2.94 Gb/s at 44.3 fJ.

The level device costs little in rate or energy. The 2-high buffer (no level device, with a 2-high replica) differs from it by at most 2.3% in rate at the feasible points of the drawn buffer, and by at most 7% with the schematic alone, where the 2-high buffer is the slower one. The level device does cost headroom, because it takes V_DS from the tail: at 0.06 mA/um and ss the tail sits 0.24 V below V_DSAT with the level device and 0.07 V below without it. They steer 97.6 and 97.5% there, and both fail at 0.08 mA/um.

dV was run at 0.30, 0.40 and 0.50 V at two fingers and 0.03 and 0.05 mA/um (``study/swings.csv``). A 0.30 V swing steers only 95.8% (0.03 mA/um) and 90.8% (0.05 mA/um) at ss, and at 0.05 mA/um no eye opens at all. A 0.50 V swing gives 2.68 Gb/s at 0.05 mA/um at ss, 6% above the 0.40 V swing, at 20.3 against 21.5 fJ. The larger swing leaves more margin over dV_MIN, which here outweighs its slower edges. The choice of dV is left to the operating-point work.

Choice of J
-----------

The rule is the feasible J of least energy per bit at 5 Gb/s at ss, on the drawn buffer with its level device. No feasible point reaches 5 Gb/s at ss, so J is the feasible density of the highest rate at ss instead, which is 0.06 mA/um at every finger count (``swingport/study.py``, ``choose``). ``tech/sizing.toml`` holds it, and ``tests/test_study.py`` checks that it is the choice that the committed ``study/chain.csv`` gives.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - J
     - 0.06 mA/um
   * - Highest rate at ss (Nf 4)
     - 2.94 Gb/s at 44.3 fJ/bit
   * - Highest rate at tt at the same point
     - 3.55 Gb/s at 40.6 fJ/bit
   * - Energy per bit at 5 Gb/s at ss, if it were reached
     - 26.1 fJ (Nf 4)
   * - 10 Gb/s at tt
     - not reached (3.55 Gb/s at best)
   * - Steering and J deviation at ss
     - 97.6% and 5.9%

Note that the choice sits at the edge of feasibility. 0.06 mA/um steers 97.6% at ss with the nominal devices, so mismatch, which the operating-point work adds, can take it below 97%. With the schematic's wiring alone, the same rule picks 0.05 mA/um, where two fingers reach 5.16 Gb/s at ss at 10.5 fJ, so J must be chosen again once the wiring is cut.

The move from 0.05 to 0.06 mA/um sets IREF to 60 uA, so both rppd of CML_BIAS were shortened from 15.48 to 12.85 um to keep VDD - VREF at 0.40 V at tt. At ss the tail of CML_BUF_1 fed by CML_BIAS then runs 7.2% below J (``make bias-dc``; 4.4% at 0.05 mA/um), inside the 10% tolerance. The study's ideal bias gives 5.9% at the same point.

The study swept neither Wf nor L, so it cannot show that another size would win. Its wiring figures suggest where to look: the wiring of a finger is about twice the load of its devices, so a wider finger would spread that wiring over more width. That is an estimate, and the operating-point and wiring work must test it.

Checks
------

The Y-parameter reader, the fT and fMAX extraction, the peak finder, the eye measurement and the bisection have their own tests (``tests/test_twoport.py``, ``tests/test_eye.py``). A synthetic two-port with a hand-calculated fT of 122.4 GHz and fMAX of 451.9 GHz is recovered within 5%, by U and by the maximum available gain. Unequal peaks are found in both orders, and a sweep that never reaches unity, a wrong slope, a garbled or missing ngspice file and a NaN all fail with a message. The eye is checked just above and just below dV_MIN, and the bisection against a known threshold.

``tests/test_study.py`` compares each kind of figure with a second method at one point, on fresh runs:

.. list-table::
   :header-rows: 1
   :widths: 18 34 12 36

   * - Figure
     - Second method
     - Allowed
     - Result at J 0.06 mA/um, tt
   * - fT from h21
     - gm / 2 pi C_gg from the operating point, overlaps included
     - 5%
     - within 0.3% for both devices at both drains
   * - fMAX from U
     - the maximum available gain crossing unity (nMOS)
     - 15%
     - 107.3 against 112.6 GHz (0.3 V) and 128.9 against 136.2 GHz (0.6 V)
   * - Rate with PRBS7
     - a square-wave clock, whose rate over the PRBS7 rate is compared with one pole's ratio, ln(2 / (1 - x)) / (2 atanh x) for an eye that keeps a share x of the swing
     - 30%
     - 3.94 over 3.55 Gb/s = 1.11, one pole gives 1.26
   * - Energy per bit
     - VDD x Nf x Wf x J / rate
     - 5%
     - 40.61 against 40.58 fJ
   * - Wiring of A
     - the extracted capacitors, A to A_N counted twice
     - 25%
     - 3.73 fF measured against 4.41 fF summed

The test also re-simulates fT and fMAX of both devices, the four pin capacitances and the rate and energy of the chosen point at tt, and requires each to lie within 2% of the committed CSV. These runs took 70 s here with two runs at once.
