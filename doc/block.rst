Central block
=============

The central block is a small placed and routed block that holds every row cell of the library, so that the cells are judged in rows beside each other, on the router's grid and under its wiring. It is built by OpenROAD from the project's own Tcl script, not by the ORFS make flow. One CML_BIAS turns the reference current on the IREF port into VBN and VBP, which run as ordinary signal nets to every CML cell. Two differential trees hang off the bias: CML_BUF_1 cells with a fan-out of 2 over three levels (7 cells) and CML_BUF_2 cells with a fan-out of 3 over two levels (4 cells). A path of three kit inverters and three kit buffers between two ports shares the rows, so that kit pins are routed on the same Metal2 grid as the CML pins.

``make block`` builds the block into ``build/block/`` and fails on a routing violation or a changed netlist. ``make block-stress`` builds the same netlist at 80% utilisation into ``build/block-stress/`` and never fails on what it finds.

Netlist
-------

The netlist is ``block/central.v``, written by ``python block/central.py``. Edit the generator and let ``make block`` rewrite the netlist, and commit both. Every CML signal is a pair, and both members of a pair go to the same instances.

==================== ============= ==============================================
Instance             Cell          Inputs and outputs
==================== ============= ==============================================
bias                 CML_BIAS      IREF in, vbn and vbp out
one_l0_0             CML_BUF_1     ONE_A, ONE_A_N in, one_l0_0_y and _n out
one_l1_0, one_l1_1   CML_BUF_1     one_l0_0_y and _n in, one_l1_k_y and _n out
one_l2_0 to 3        CML_BUF_1     one_l1_(k/2)_y and _n in, ONE_Yk, ONE_Yk_N out
two_l0_0             CML_BUF_2     TWO_A, TWO_A_N in, two_l0_0_y and _n out
two_l1_0 to 2        CML_BUF_2     two_l0_0_y and _n in, TWO_Yk, TWO_Yk_N out
kit_inv0 to 2,       sg13g2_inv_1, KIT_A in, alternating through the six cells,
kit_buf0 to 2        sg13g2_buf_1  KIT_Y out
==================== ============= ==============================================

Every CML cell also takes vbn and vbp. The ports are listed below. VDD and VSS reach every cell, the fill included, by global connection on the pin names VDD and VSS.

==================================== ========= ===============================
Port                                 Direction Use
==================================== ========= ===============================
IREF                                 input     reference current into CML_BIAS
ONE_A, ONE_A_N, TWO_A, TWO_A_N       input     chain inputs
ONE_Y0 to ONE_Y3, and their _N       output    outputs of the CML_BUF_1 tree
TWO_Y0 to TWO_Y2, and their _N       output    outputs of the CML_BUF_2 tree
KIT_A, KIT_Y                         in, out   kit path
VDD, VSS                             inout     supplies, pins on the core ring
==================================== ========= ===============================

Floorplan and tracks
--------------------

The core is sized from the cells' area at 55% utilisation. It is at least 1.15 times as wide as the widest cell (CML_BIAS), and it holds as many whole rows as that width allows. The core's lower left corner is at (10.08, 11.34) um, which is on the Metal2 grid in x and on the Metal3 grid and a whole row in y. The rows alternate N and FS from the bottom on the kit's CoreSite (0.48 by 3.78 um). Since the row height is nine Metal3 pitches and every cell is a whole number of sites, each cell's Metal2 pins at 0.48 k um and its Metal3 straps at 0.42 j um stay on the router's tracks in either orientation.

========== ========== ================ ==============
Layer      Direction  Pitch x, y (um)  Offset x, y
========== ========== ================ ==============
Metal1     horizontal 0.48, 0.42       0, 0
Metal2     vertical   0.48, 0.42       0, 0
Metal3     horizontal 0.48, 0.42       0, 0
Metal4     vertical   0.48, 0.42       0, 0
Metal5     horizontal 0.48, 0.42       0, 0
TopMetal1  both       tech LEF         tech LEF
TopMetal2  both       tech LEF         tech LEF
========== ========== ================ ==============

These are the tech LEF's grids. Note that the ORFS platform for this kit sets a Metal2 pitch of 0.42 um, whose tracks miss the cells' pins. The ports are placed by ``place_pins`` on Metal2 (top and bottom edges) and Metal3 (left and right edges). Signal routing uses Metal2 to Metal5.

Power
-----

Metal1 followpins of 0.44 um run along every rail and out to a core ring on Metal4 (vertical sides) and Metal5 (horizontal sides), 1.8 um wide with 0.6 um between VDD and VSS and 1.68 um from the core. The followpins join the ring's Metal4 through via stacks that lie on the ring, outside the rows. No stripe crosses the rows, because a via stack on a rail would land within the Metal2 space of the CML cells' bias tracks. The ring is the block's VDD and VSS pins.

Placement and fill
------------------

Global placement runs at a target density of 0.65, then detailed placement legalises the cells. Every gap left in the rows is filled with the kit's sg13g2_decap_8, sg13g2_decap_4, sg13g2_fill_2 and sg13g2_fill_1. The kit has no tap cell for CoreSite, and the library's CML_TAP is not drawn yet, so the block has no taps.

Pins and abstracts
------------------

The router reads ``lef/CML_*.lef`` as committed. A signal pin there is its short Metal2 line and the part of its Metal3 strap within 0.96 um of that line (``swingport/lef.py``), and the rest of the strap carries on as an obstruction. The cut keeps the detailed router's pin access short. Pin access tries pairs of access points of neighbouring pins, and a whole strap gives a pin one at every Metal4 track along it. With whole straps in the pins, pin access of one CML_BIAS alone did not end within 15 minutes (its VBN strap is 131 um long), one CML_BUF_2 took 23 s, and the whole block had not left pin access after 7 minutes. With the cut straps it takes under a second for each cell.

What the flow leaves out
------------------------

============================== ==========================================================================
Step                           Reason
============================== ==========================================================================
``buffer_ports``               a kit buffer on one leg of a CML pair breaks the function, and routed LVS
                               still passes because the buffer is in both netlists
``repair_design``,             the same, and the CML cells have no Liberty view
``repair_timing``
clock tree synthesis           the block has no clock
Liberty, STA                   the CML cells have no Liberty view yet
antenna repair, metal fill     signoff's routed check judges neither
============================== ==========================================================================

Netlist comparison
------------------

Because routed LVS compares the layout with a netlist written from the same DEF, it cannot see a cell that the flow added or a pin that it reconnected. ``make block`` therefore runs the comparison twice, on the routed Verilog and on the DEF::

    python -m swingport.netcompare block/central.v build/block/central.v
    python -m swingport.netcompare block/central.v build/block/central.def

It passes when the module, its ports and their directions, every instance with its cell, and every instance pin with its net are exactly those of the source. Net names must match, since no step of the flow may rename a net. The only instances that may be added are those of sg13g2_fill_1, sg13g2_fill_2, sg13g2_decap_4, sg13g2_decap_8 and CML_TAP, and they may join only VDD and VSS. A cell's VDD or VSS pin on the net of the same name may be missing on either side, because the global connection makes it. Anything else added, missing or moved fails and is named, and so does a missing, empty, cut-off or garbled file, a statement that the reader does not know (such as ``assign``) and a netlist with no instance.

The tests are ``tests/test_netcompare.py`` (31 tests, under a second). Two of them, marked ``block``, read ``build/block/`` and fail with a request to run ``make block`` when its outputs are missing, so ``make test`` runs the block stage before pytest. ``make block-test`` runs ``make block`` and the two marked tests. The fault ``tests/faults/block_port_buffer.patch`` turns on port buffering in the flow, and ``make block`` must then fail in the comparison.

Outputs
-------

============================== ==================================================
File                           Contents
============================== ==================================================
``central.odb``                the routed database, read by ``signoff``
``central.def``                the routed DEF
``central.v``                  the routed Verilog, fill included
``central.drc``                the detailed router's violations, empty when clean
``central.gds``                the block's GDS
``openroad.log``               the run's log, with each step's start time
============================== ==================================================

``block/gds.py`` writes the GDS from the DEF with KLayout. It keeps each row cell and kit cell as a cell of its own name, read from ``build/gds/CELL.gds`` or the kit's ``sg13g2_stdcell.gds``, because signoff compares each row cell in the block with its own GDS.

Results
-------

Both runs used the committed LEF and the built GDS of the cells as rebuilt to the rules of the cell wiring page (pins on the 0.48 um Metal2 grid, straps on the 0.42 um Metal3 grid, loads in two lanes), on two cores (``taskset -c 0,1``).

========================== ============== ======= ============= ========== ============ ============
Run                        Utilisation    Rows    Core (um)     Instances  Violations   Wall time
========================== ============== ======= ============= ========== ============ ============
``make block``             0.55           5       186.24 x 18.9 156        0            14 s
``make block-stress``      0.80           3       213.60 x 11.3 68         0            10 s
========================== ============== ======= ============= ========== ============ ============

Of the instances, 18 are the netlist's and the rest the kit's fill (138 and 50). Detailed routing ended at zero violations in both runs, and the netlist comparison passed on the routed Verilog and the DEF. The stress run is kept as a record and is no gate of CI.

``make block-probe`` routes a larger netlist from the same generator as a probe, never a gate: a CML_BUF_1 tree of fan-out 2 over four levels (15 cells), a CML_BUF_2 tree of fan-out 3 over three levels (13 cells), the CML_BIAS and 60 kit cells, at 65% utilisation with a placement density of 0.75. Its 9 rows (194.40 x 34.02 um) hold 303 instances with fill. Detailed routing passed through 52 violations after its first iteration and ended at zero in 19 s on two cores. On a copy of the project whose ``[routed]`` table named the probe's database and GDS, signoff's routed check passed its DRC (no violation) and LVS (804 devices match) as well.

Signoff's routed check (``signoff run signoff/cml.toml --only routed,faults``) passed all five of its items in 19 s on eight cores: each of CML_BIAS, CML_BUF_1 and CML_BUF_2 is used as now drawn, the kit's KLayout deck finds no violation in the block, and LVS matches all 386 devices. The fault ``block_port_buffer`` failed ``make block`` as it must.
