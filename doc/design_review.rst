Design review
=============

This table follows each finding of the plan's design review to the fix that swing-port carries and to the test or run that covers it. Where that test is not built yet, the row names its entry in ``signoff/pending``, and the finding stays open until the entry is gone.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR1
     - high
     - Two-level stacks do not steer or hold at a 0.3 V swing: a stacked AND2 misroutes 12.6% of its tail at tt and 16.2% at ss, and a latch follows D during hold.
     - The device study chose J = 0.06 mA/um, the fastest density at ss at which a pair driven by a real stage steers at least 97% and J stays within 10% over the cells' own input levels (97.6% and 5.9% at ss). The feasibility map then chose dV = 0.50 V, the least swing at which every pair of a stacked AND2 and a latch steers 97% at tt and ss and the latch holds 80% of its swing (``doc/operating_point.rst``).
     - For J: the device study (``make study``, ``study/chain.csv``), with ``tests/test_study.py`` re-simulating one chain point. For dV: ``python -m swingport.feasibility`` (``study/feasibility.csv``), with ``tests/test_feasibility.py`` re-simulating one point. Pending: ``mission:bench:steering`` and, under mismatch, ``project:oppoint:mismatch_steering``.
   * - DR2
     - high
     - Gate-grounded pMOS loads do not hold the swing across corners (one finger is 3.0 kOhm at ff, -40 C and 7.8 kOhm at ss, 125 C).
     - Every cell takes VBP on its own Metal2 track, and CML_BIAS drives VBP from a replica of the tallest stack under one load, so that the tail current times the load resistance equals dV.
     - The CML_BIAS DC test (``tests/test_bias_dc.py`` on the schematic, and the ``bias_swing`` rows of ``signoff/cml.toml`` on the extracted netlist) at tt and ss, and the ``chain_toggle`` row at tt, ss and ff. Pending: ``mission:bench:chain_rate``.
   * - DR3
     - high
     - Tails mirrored from a diode reference run at 0.61 to 0.90 of the reference at the cells' real V_DS.
     - VBN comes from a loop around a replica of the tallest stack whose top node is held at VDD minus dV. The buffers carry a level device so that their tail sees the replica's V_DS.
     - The CML_BIAS DC test and the ``bias_j`` rows check the buffer's tail at J within the sizing table's tolerance at tt and ss. Pending: ``mission:bench:j_invariant`` and ``mission:fault:tail_finger_removed``.
   * - DR4
     - high
     - lclayout reads sg13_lv_nmos as a pMOS and skips X lines, so the kit-named netlists load wrongly or as nothing.
     - ``swingport/slicenet.py`` writes each slice's lclayout netlist as M lines with models nmos and pmos; LVS stays on the kit-named netlist.
     - ``tests/test_slicenet.py`` loads the generated netlist with lclayout's reader and compares n and p counts and widths with the schematic, and a kit-named case must fail.
   * - DR5
     - high
     - lclayout 0.0.18 crashes with KLayout 0.30, finds no placement for 16 separate fingers within 300 s, and its contacted gate pitch exceeds the site.
     - lclayout runs in its own environment with KLayout 0.29 on one unit slice per cell, under a time limit, with stored placements; klayout.db arrays Nf slices and puts the pins on the tech LEF's Metal2 tracks at 0.48 k um from the cell's left edge (``doc/wiring.rst``).
     - ``make`` runs lclayout on every slice and prints each run time; ``tests/test_slice.py``; the scan of every layout and committed LEF for height, sites, bias tracks and pin pairs (``make layout-scan``, ``tests/test_layoutscan.py``).
   * - DR6
     - high
     - Liberty thresholds at 87.5% of VDD do not match signoff's reading of thresholds as shares of each pin's levels.
     - 50% delay and 20/80% slew thresholds, with levels given for every CML pin in ``signoff/cml.toml``.
     - Pending: ``mission:view:liberty`` and ``mission:view:characteriser``.
   * - DR7
     - high
     - A full characterisation grid does not fit the CI budget on 2 cores.
     - A runs-and-seconds table per cell, constraints on one point, a central block first, stage times printed by ``.ci/run``.
     - ``.ci/run`` and ``make test`` print each stage's wall time. Pending: ``mission:view:characteriser``.
   * - DR8
     - high
     - The flow's port buffering and repair put kit CMOS buffers on CML nets, and the routed LVS still passes.
     - Port buffering, repair_design, repair_timing and clock tree synthesis are off for the block (``block/central.tcl``).
     - ``make block`` compares the routed netlist's instances and connections with ``block/central.v`` (``python -m swingport.netcompare``, ``tests/test_netcompare.py``), allowing only fill and taps. The fault ``block_port_buffer`` turns port buffering on in a copy, and the comparison fails.
   * - DR9
     - medium
     - A three-finger tail has a mismatch sigma of 9.4%, so a band set without it fails mismatch samples.
     - Swing and steering rows run 30 fixed-seed mismatch samples; the band and finger counts are set with that sigma in view.
     - The ``bias_swing_samples`` and ``bias_j_sigma`` rows run 30 samples at tt. Pending: ``cml:spec:bias_swing_samples`` and ``mission:bench:steering``.
   * - DR10
     - medium
     - A divide-by-two planned only at its toggle limit loses its state at 1 to 2 GHz.
     - CML_DIV2 must also divide at 100 MHz.
     - Pending: ``mission:cell:CML_DIV2`` and ``mission:bench:toggle``.

Cases from the second review
----------------------------

A second review of the plan, made by reading the plan and the specification, raised four cases. Each was simulated with the shortest run that shows it, and each that held is kept as a row of ``signoff/cml.toml`` or as an entry in ``signoff/pending``. The runs are listed in ``benches/review_cases.toml`` and rerun with ``make review-cases``, and ``doc/notes/review_cases.md`` gives their figures.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Row or entry
   * - 1
     - The 2:1 multiplexer selects a lane on the same clock edge at which that lane's flip-flop changes, so every D1 bit loses about one clock-to-Q delay of its unit interval. Not simulated, because CML_MUX2 and CML_DFF are not built.
     - D1's flip-flop is followed by a CML_DLAT that is transparent while the half-rate clock is low.
     - Not built yet: ``mission:cell:CML_MUX2`` and ``mission:block:serializer``.
   * - 2
     - The planned bias loop has a stable off state. With an amplifier that can pull VBN to ground and an offset of -5 mV, VBN stays at 0.259 V and the replica carries 17 nA (``startup_planned.cir``, tt).
     - The swing reference is a copy of IREF through rppd, which does not depend on VBN, so the amplifier sees the whole swing as drive when VBN is low. All 16 start-up runs of the built cell start (100 ns and 10 us ramps, IREF with VDD or 5 us after it, VBN held at ground and released, offsets of +5 and -5 mV).
     - Fixed. The ``startup_tracking`` row runs a pMOS IREF source, a 100 ns ramp and VBN held at ground for 2 us, at tt and ss. Its offset runs stay in ``benches/review_cases.toml``, because signoff's extracted netlist cannot take an offset source.
   * - 3
     - The pMOS load saturates near the swing. Its small-signal resistance is 3.6 times its large-signal one, so with 9.4% less load current the swing of CML_BUF_1 falls to 0.303 V at tt and 0.332 V at ss (``make bias-dc`` at J 0.06 mA/um; 0.296 and 0.329 V at the earlier 0.05). A longer load gate gains 10 to 25 mV and drives VBP out of the loop's range at ss.
     - Each load now has an rppd beside the pMOS that carries 0.8 of the current, so its small-signal resistance is 1.15 to 1.17 times its large-signal one (operating-point case M5 below).
     - Fixed. The ``bias_swing_tail_one_sigma_low`` row passes: 0.437 V at tt and 0.484 V at ss at dV 0.50 V (signoff run).
   * - 4
     - A one-level VBP replica leaves two-level paths at 0.28 to 0.33 V of swing at tt. A tallest-stack replica alone moves the error to one-level paths, which then swing 0.49 V at tt and 0.65 V at ss.
     - The VBP replica is the tallest stack, and the buffers carry a level device (an nMOS with its gate at VDD between tail and pair), so that CML_BUF_1 runs at 59.1 uA and swings 0.400 V at tt (``make bias-dc`` at J 0.06 mA/um). Stacked cells need a level device in every shallow path.
     - Fixed for the buffers by the ``bias_j`` and ``bias_swing`` rows. Not built yet for the stacked cells: ``mission:cell:CML_AND2`` and the other stacked cells.

Cases of the operating-point review
-----------------------------------

Runs on the landed cells at J 0.06 mA/um raised six more cases before dV, the load and the bias devices were chosen. ``doc/operating_point.rst`` describes the runs that closed them, and every figure below comes from the sign-off run of that change unless it names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Row or entry
   * - M1
     - Under 30 mismatch samples at tt, J of CML_BUF_1 spread by 13.6% and its swing from 0.25 to 0.68 V. CML_BIAS alone spread VDD - VREF by 9.4%, because the IREF copy XDT and XCT were minimum devices.
     - The IREF copy is eight fingers of 0.8/1.5 um, and the amplifiers' inputs and tails are longer. VDD - VREF now spreads by 1.27% and the loop's own J by 1.75% with mismatch in those devices alone (``python -m swingport.biasmm``). The linear load keeps the swing's spread near J's.
     - ``bias_vref_sigma`` (1.39%) and ``bias_j_sigma`` (6.4%) pass. Still open: ``bias_swing_samples`` finds 4 of 30 swings outside the band, and the stack does not steer in every sample (``cml:spec:bias_swing_samples``, ``project:oppoint:mismatch_steering``).
   * - M2
     - The ``[library]`` fixture fed CML_BIAS 25 uA, not nf x Wf x J, so the buffers ran at 0.026 mA/um and signoff's logic check failed half its steps.
     - The fixture feeds 60 uA, nf x Wf x J of the sizing table.
     - ``tests/test_fixture.py`` reads the fixture's current and fails on any other value (25, 59 and 61 uA are its cases).
   * - M3
     - The start-up bench's pMOS IREF source delivered 39.6 uA at ss at 50 uA (J -23%), with the IREF pin at 0.838 V. ``startup_tracking`` divided by the delivered current, so it passed.
     - The larger IREF copy puts the pin at 0.65 V at ss, and a source of 16 x 2/2 um delivers IREF within 1.24% there.
     - ``iref_source_j_a_high`` and ``_a_low`` judge J itself with that source (0.0569 mA/um at ss), and ``iref_source_delivered`` holds the source within 2% at tt, ss and ff.
   * - M4
     - The tail of CML_BUF_1 runs in triode at ss, so an input high at VDD - 0.05 V cut J by 4.8% and the swing to 0.375 V.
     - The linear load keeps the swing (0.496 V at ss with that input). dV 0.50 V, which steering asks for, leaves the tail 0.25 V below V_DSAT at ss, and J still falls.
     - ``bias_swing_input_high_drop`` passes. Still open: ``bias_j_input_high_drop`` reads 0.0539 mA/um at ss (``cml:spec:bias_j_input_high_drop``).
   * - M5
     - The pMOS load's small-signal resistance at the low level was 12 to 14 kOhm against 8 kOhm large-signal, so the low level settled slowly, a chain held its swing only up to about 1.2 GHz, and a one-sigma-low tail lost the band (case 3 above).
     - The load is a pMOS beside an rppd carrying 0.8 of the current (``python -m swingport.loadstudy``). The ratio is 1.15 to 1.17 at tt, ss and ff, against 3.65 to 4.17 for the pMOS alone at dV 0.50 V, and a stage settles 14% sooner.
     - ``bias_swing_tail_one_sigma_low`` passes, and ``tests/test_loadstudy.py`` compares the small-signal resistance with a two-point calculation from the load's drain current at tt and ss.
   * - M6
     - ``benches/bias_loop.cir`` loaded the loops with ``m=`` on CML_BUF_1, which ngspice lets replace the inner ``m=2``, so every load was half the one meant, and the VBN margin at ff was 66.4 degrees.
     - The loads are explicit instance lines (``python -m swingport.loop``), ff at -40 C and 1.32 V is a corner of ``signoff/cml.toml``, and VBN carries eight fingers of gate capacitance instead of five, which was 57.7 degrees with one load at ff at dV 0.50 V.
     - The ``bias_vbn_margin`` and ``bias_vbp_margin`` rows for 1, 16 and 64 loads at tt, ss and ff (least 68.7 degrees), with the ``_step_margin`` rows from a current step beside them (least 66.3 degrees).

Cases of the wiring review
--------------------------

Before the cells' wiring was rebuilt, a reviewer who had only the wiring issue's requirements and the first plan (the rules of ``doc/wiring.rst``) tried to break the plan with concrete cases. The table gives each case that held and what the rebuilt cells carry. Figures come from ``make wiring`` and ``signoff run`` on the rebuilt cells unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - ID
     - Failing case
     - Fix
     - Test or run
   * - W-1
     - A pin on row 2 or 7 that covers one more Metal3 crossing is 0.71 um long, 0.142 um2 at 0.20 um wide, under M2.d (0.144 um2).
     - A pin is its Via2 landing grown evenly to at least 0.72 um (W4).
     - ``tests/test_finish.py`` (the pin span cases at the band and beside other Metal2), and signoff drc of every cell.
   * - W-2
     - Inner straps on rows 1 and 8 come within 0.32 um (Metal3) and 0.275 um (Metal2 landing) of a row edge, where the ORFS platform's PDN drops via stacks whose pads reach 0.145 um into the row.
     - The block joins its Metal1 rails to a core ring outside the rows, so no stack lands on a cell, and the rule is written down for every block (``doc/wiring.rst``). A ring-fed row of 0.2 mA drops about 1 mV.
     - The routed block's DRC and LVS (signoff ``routed``). Open for a block with TopMetal1 stripes over the rows: ``project:layout:inner_straps_near_rails``.
   * - W-3
     - The first LEF rule left a pin net's Metal2 that reaches the pin only through a strap neither pin nor obstruction.
     - A pin is the Metal2 that touches it and the Metal3 strap joined to it by a Via2, up to 0.96 um from the Metal2; every other shape, a pin net's slice pads and the strap's far part included, is an obstruction (W9).
     - ``tests/test_lef.py`` (a touching landing joins the pin, a strap over the pin's Via2 joins it and another strap stays an obstruction, a long strap is cut at 0.96 um, two pins on one shape fail), the layout scan (an obstruction may touch a pin only as its strap's end-to-end continuation) and signoff lef.
   * - W-4
     - The rows beside a pin's strap carry other straps, so the extra crossings of the first W4 gave the router no access.
     - Pins are no longer than their landing and the area rule. The strap within 0.96 um of the pin is part of the pin in the LEF, so the router can reach it on Metal3 and from Metal4.
     - The routed block ends detailed routing with zero violations at 55% and at 80% utilisation (``doc/block.rst``).
   * - W-5
     - The ORFS platform's tracks (Metal2 at 0.42 um, Metal3 at 0.48 um) and its 17.5 um core margin put neither the pins nor the straps on a track.
     - The block sets its own tracks (Metal2 0.48 um, Metal3 0.42 um) and puts the core origin on both grids.
     - ``block/central.tcl`` and ``doc/block.rst``.
   * - W-6
     - VBN and VBP straps ran 30 um over the left load, about 1.7 fF each, half the cell's target.
     - Both loads sit right of the slices in two lanes, so the bias straps end at the slices. CML_BUF_1 narrows from 53.76 to 32.16 um.
     - CML_BUF_1's VBN and VBP Cw fall from 4.03 and 3.86 fF to 3.18 and 3.50 fF (``doc/wiring/CML_BUF_1.rst``); signoff drc, lvs and abutment of the two-lane cells.
   * - W-7
     - No row order that W5, W7 and W8 allow gives X and X_N the same neighbours, so W10 cannot be met by choosing rows.
     - Not fixed. The finishing step weighs adjacent signal straps in its choice, and the wiring table lists each coupling pair.
     - Pending: ``project:wiring:pair_coupling`` (6 of the 8 coupling pairs of CML_BUF_1 and 7 of the 8 of CML_BUF_2 over 20%).
   * - W-8
     - Y and Y_N pads are not symmetric in a slice, so their straps differ in length.
     - The finishing step adds twice the difference of each pair's strap lengths to its cost, and both loads end at one column.
     - Pending: ``project:wiring:pair_node`` (Y 2.26 against Y_N 3.32 fF in CML_BUF_1).
   * - W-9
     - VBN and VBP pins run the whole band, against "no longer than access needs".
     - Kept: a bias net's capacitance loads no signal, the pins add about 0.2 fF each, and the router can reach them on every Metal3 row (W2).
     - signoff lef and the layout scan.
   * - W-10
     - The plan set no keep-out at the cells' sides.
     - Every layer keeps half its spacing from a cell's sides (W1), as before.
     - signoff abutment, every pair of cells in every flip with three kit cells.
   * - W-11
     - The plan did not say which rows CML_BIAS's ten inner nets may use.
     - CML_BIAS follows W5: rows 1 to 8 for inner nets, 2 to 7 for IREF, VBN and VBP.
     - ``tests/test_draw.py`` (Metal3 rows on the 0.42 um grid, pins in the band).
   * - W-12
     - Few adjacent free track pairs lie among the slices.
     - The finishing step searches every pair and fails with a message when none fits.
     - ``tests/test_finish.py`` (a wall of Metal2 leaves no pair).
   * - W-13
     - A flipped cell puts X right of X_N and VBN next to its right edge.
     - Accepted and written down in ``doc/wiring.rst``.
     - The routed block places flipped rows.
