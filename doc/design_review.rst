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
     - The device study chose J = 0.06 mA/um, the fastest density at ss at which a pair driven by a real stage steers at least 97% and J stays within 10% over the cells' own input levels (97.6% and 5.9% at ss). dV stays 0.40 V, provisional, until the operating-point work chooses it under mismatch and latch hold.
     - For J: the device study (``make study``, ``doc/device_study.rst``, ``study/chain.csv``), with ``tests/test_study.py`` re-simulating one chain point. Pending: ``mission:study:device`` (dV, load, hold) and ``mission:bench:steering``.
   * - DR2
     - high
     - Gate-grounded pMOS loads do not hold the swing across corners (one finger is 3.0 kOhm at ff, -40 C and 7.8 kOhm at ss, 125 C).
     - Every cell takes VBP on its own Metal2 track, and CML_BIAS drives VBP from a replica of the tallest stack under one load, so that the tail current times the load resistance equals dV.
     - The CML_BIAS DC test (``tests/test_bias_dc.py`` on the schematic, and the ``bias_swing`` rows of ``signoff/cml.toml`` on the extracted netlist) at tt and ss. Pending: ``mission:bench:swing`` and ``mission:bench:chain``.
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
     - lclayout runs in its own environment with KLayout 0.29 on one unit slice per cell, under a time limit, with stored placements; klayout.db arrays Nf slices and puts the pins on the 0.24 um tracks.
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
     - Port buffering, repair_design, repair_timing and clock tree synthesis are off for the block.
     - Pending: ``mission:block:netlist_compare``.
   * - DR9
     - medium
     - A three-finger tail has a mismatch sigma of 9.4%, so a band set without it fails mismatch samples.
     - Swing and steering rows run 30 fixed-seed mismatch samples; the band and finger counts are set with that sigma in view.
     - Pending: ``mission:bench:swing`` and ``mission:bench:steering``.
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
     - None yet. It needs a mostly linear load, a smaller dV or a higher VDD, which the device study must weigh.
     - Still open: the ``bias_swing_tail_one_sigma_low`` row fails and stands in ``signoff/pending``.
   * - 4
     - A one-level VBP replica leaves two-level paths at 0.28 to 0.33 V of swing at tt. A tallest-stack replica alone moves the error to one-level paths, which then swing 0.49 V at tt and 0.65 V at ss.
     - The VBP replica is the tallest stack, and the buffers carry a level device (an nMOS with its gate at VDD between tail and pair), so that CML_BUF_1 runs at 59.1 uA and swings 0.400 V at tt (``make bias-dc`` at J 0.06 mA/um). Stacked cells need a level device in every shallow path.
     - Fixed for the buffers by the ``bias_j`` and ``bias_swing`` rows. Not built yet for the stacked cells: ``mission:cell:CML_AND2`` and the other stacked cells.
