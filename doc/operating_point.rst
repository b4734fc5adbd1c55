Operating point
===============

Every CML cell of swing-port runs its switching and tail devices at one current density J and swings dV on each output. The device study fixed J at 0.06 mA/um. The runs described here fix the rest of the operating point: dV, the load, the sizes of CML_BIAS's own devices and the least finger count, and they check that the buffers hold J and the swing at tt, ss and ff with a real reference source, and under mismatch at tt. The chosen values are in ``tech/sizing.toml``, each with the run that chose it.

============================ ============================================= ==========================================
Quantity                     Value                                         Chosen by
============================ ============================================= ==========================================
J                            0.06 mA/um                                    device study (``make study``)
dV                           0.50 V                                        feasibility map (``swingport.feasibility``)
swing band at tt and ss      0.425 to 0.575 V (dV +-15%)                   sizing table
load per tail finger, side   pMOS 0.5/0.13 um at VBP beside an rppd        load study (``swingport.loadstudy``)
                             carrying 0.8 of the current
IREF copy, amplifiers        see ``[bias]`` in the sizing table            bias mismatch runs (``swingport.biasmm``)
least Nf                     2                                             finger-count runs (``swingport.oppoint``)
============================ ============================================= ==========================================

Running the studies
-------------------

Each study is a Python module that writes one or two CSV files under ``study/`` and names its command on the first line. ``make oppoint`` runs the four of them. None of them is part of CI. The tests re-simulate one point of each and compare it with the committed CSV or with a hand calculation.

==================================== ============ ============ =========================================
Command                              Runs         Wall time    Output
==================================== ============ ============ =========================================
``python -m swingport.loadstudy``    368          1.5 min, 2   ``study/load.csv``
``python -m swingport.feasibility``  510          30 min, 3    ``study/feasibility.csv``, ``study/feasibility_mismatch.csv``
``python -m swingport.biasmm``       124          45 s, 2      ``study/bias_mismatch.csv``
``python -m swingport.oppoint``      96           30 s, 2      ``study/nf_mismatch.csv``
==================================== ============ ============ =========================================

The number after the wall time is the count of ngspice runs at once, each on one thread.

The swing
---------

A point (J, dV) is feasible when, at tt and ss and in every input state, three rules hold. Every pair must steer at least 97% of its tail to the intended side in the DC operating point, with its inputs taken from a buffer whose own inputs are ideal CML levels. The tail's J must stay within the sizing table's 10% with the input high level anywhere from VDD down to VDD - 0.05 V, the lowest output 1 that ``signoff/cml.toml`` accepts. A latch must keep at least 80% of its stored swing while its clock holds and its data toggles at the bit rate of a 5 Gb/s stream. At tt the point must also steer in each of 30 fixed-seed mismatch samples (seeds 1 to 30 of the kit's mismatch models, as signoff's ``samples`` draws them).

Each stack is two fingers of three nMOS devices (Wf 0.5 um, L 0.13 um) under its load. The buffer has its level device between the tail and the pair. CML_AND2 has the A pair over the B side of the B pair and a level device above B_N. The latch has its clock pair at the bottom, the data pair on the CK side and the cross-coupled hold pair on the CK_N side. VBN and VBP come from ideal replica loops of the tallest stack with VDD - dV as an ideal reference, and the latch's transient holds them at the loops' values. The stacks are written from the sizing table.

The least feasible dV of each J and corner is below, with the worst pair's steering at that dV and at the next lower one (``study/feasibility.csv``).

=========== ============================= =============================
J (mA/um)   tt                            ss
=========== ============================= =============================
0.05        0.45 V (98.7%; 96.5% at 0.40) 0.50 V (98.4%; 96.4% at 0.45)
0.06        0.45 V (97.7%; 94.6% at 0.40) 0.50 V (97.2%; 94.3% at 0.45)
0.07        0.50 V (98.5%; 96.4% at 0.45) none up to 0.50 V (95.6%)
=========== ============================= =============================

dV is therefore 0.50 V at J 0.06 mA/um. Steering binds everywhere. The upper pairs steer more than 99%, but the lower pairs (the B pair of CML_AND2 and the clock pair of the latch) steer 2 to 5 points less, and at ss the latch's clock pair steers 97.19% at 0.50 V. At 0.35 V and below the latch loses its state against steady opposing data. J holds its tolerance at every feasible point, although at ss and 0.50 V the latch's tail runs 9.5% low (0.0543 mA/um) with its inputs at the foot. The tails run in triode: at ss and 0.50 V the buffer's tail sits 0.25 V below V_DSAT (the ``vdss`` output of the kit's PSP model). The latch keeps 92.0% of its swing at ss and 0.50 V, so hold does not bind.

Under mismatch no swing of the map steers in every sample. At 0.06 mA/um and tt:

======== ========= ======== ========= ========= ============== ===========
dV (V)   Nominal   Mean     Sigma     Lowest    Least steering Failing
======== ========= ======== ========= ========= ============== ===========
0.40     0.393 V   0.372 V  45.7 mV   0.253 V   0.2%           30 of 30
0.45     0.447 V   0.425 V  48.1 mV   0.292 V   1.3%           23 of 30
0.50     0.498 V   0.475 V  50.9 mV   0.329 V   85.4%          13 of 30
======== ========= ======== ========= ========= ============== ===========

A run at 0.55 and 0.60 V (build/feasibility/wide, not committed) is feasible at both corners but still fails 3 and 2 samples. With two fingers of the minimum stack, mismatch sets the band, and the band depends more on the stack's area than on dV. ``signoff/pending`` lists this as ``project:oppoint:mismatch_steering``.

The map was not run at ff, with wiring, with the schematic CML_BIAS or on the cells' own netlists. MUX2, XOR2 and DFF were not simulated, and the samples ran at tt only.

The load
--------

The swing is the tail current times the load's resistance, and a cell's current departs from the replica's by its mismatch. What matters is therefore the load's small-signal resistance at the low level against its large-signal resistance dV / I. A pMOS load cannot get close to 1: its overdrive cannot exceed VDD less its threshold with VBP at or above ground, so a drop of 0.4 to 0.5 V puts it near V_DSAT. A longer L helps a little at tt and ff and runs out of VBP at ss.

The load study (``benches/load_iv.cir``, ``load_step.cir``, ``load_rppd.cir``) sizes each candidate for one tail finger (30 uA at a drop of dV), finds the VBP that gives that current, measures the ratio from the I-V curve at that VBP, the drop with the current 9.4% lower (one sigma of a three-finger tail), and the time that one stage driving the next (FO1 plus 2 fF) takes to settle within 2% of its swing. The rppd of each candidate is scaled per corner so that it carries its share, as the swing reference's rppd does in the cells. At dV 0.50 V (``study/load.csv``):

==================== ===================== ===================== =====================
Load                 tt: ratio, short, ps  ss: ratio, short, ps  ff: ratio, short, ps
==================== ===================== ===================== =====================
pMOS 0.5/0.13 um     3.97, 0.354 V, 427    3.65, 0.365 V, 413    4.17, 0.343 V, 437
pMOS 0.5/0.30 um     3.50, 0.381 V, 402    no VBP reaches 30 uA  4.67, 0.359 V, 424
pMOS + rppd, 0.8     1.16, 0.445 V, 366    1.17, 0.444 V, 359    1.15, 0.445 V, 376
==================== ===================== ===================== =====================

Only a load with a resistor beside the pMOS keeps the swing of a one-sigma-low tail in the band (0.425 V at dV 0.50 V), and it also settles 14% sooner. The mission asks for pMOS active loads, so this is a departure from it: the pMOS still sets the swing through VBP, but it carries only 0.2 of the current. The rppd is the kit's, w 0.5 um and straight, and its length is the swing reference's (16.08 um in CML_BIAS) times the reference current over 0.8 of the cell's tail current: 20.13 um in CML_BUF_1 and 10.0 um in CML_BUF_2. Because both are rppd, their ratio holds at every corner and temperature, and VBP only trims the pMOS's share. The VBP loop sets VBP to 0.58 V at tt, 0.47 V at ss and 0.72 V at ff (``make bias-dc`` and ``signoff sim signoff/cml.toml bias_dc --corner ff``), inside the range of its amplifier.

The resistors cost area. lclayout cannot draw them, so the finishing step draws them from the kit's PCell beside the slices, and CML_BUF_1 grew from 9.60 to 53.76 um and CML_BUF_2 from 17.76 to 41.76 um with both resistors in one lane. The wiring change put them in two lanes, one above the other, which brings the two cells to 32.16 and 30.72 um (``doc/wiring.rst``).

Bias devices and the reference source
-------------------------------------

Every cell on a die shares CML_BIAS's errors. The IREF copy that makes VREF = VDD - dV (XDT, XCT and the devices above them) and the amplifiers' inputs and tails are neither switching, tail nor replica devices, so they take their own sizes, listed under ``[bias]`` in the sizing table. The replicas stay at the cells' Wf, L and two fingers. 30 samples at tt (``study/bias_mismatch.csv``, sigma over mean):

============================== ============ ============
Figure                          Before       After
============================== ============ ============
VDD - VREF                      6.75%        1.27%
VBN                             2.24%        1.43%
J of CML_BUF_1, all mismatch    11.17%       8.42%
J set by the VBN loop           8.56%        5.55%
swing of CML_BUF_1              12.10%       9.93%
============================== ============ ============

With mismatch only in the sized devices, the loop's J spreads by 1.75%. The rest of the 5.55% comes from the replicas (XNT, XNL, XNU and XRN alone give 4.9%), which only more replica fingers would lower.

The block sources IREF from VDD, so the IREF pin must sit low enough for a pMOS source to deliver it. XDT and XCT are eight fingers of 0.8/1.5 um, which puts the pin at 0.54 V at tt and 0.65 V at ss (0.79 V before). A source of 16 fingers of 2/2 um mirrored from a diode of the same size then delivers IREF within 1.24% at ss and 0.94% at ff (``benches/bias_iref.cir``). The error is the difference between the diode's V_SG and the output's V_SD (0.67 against 0.43 V at ss) times the output conductance.

Finger count under mismatch
---------------------------

A buffer of 1, 2 or 4 fingers fed by the schematic CML_BIAS (``benches/op_nf.cir``, ``study/nf_mismatch.csv``, 30 samples at tt) spreads as follows.

==== ============== ================ =========================
Nf   J sigma/mean   swing sigma/mean lowest and highest swing
==== ============== ================ =========================
1    10.0%          11.8%            0.366 to 0.596 V
2    8.4%           9.9%             0.379 to 0.582 V
4    7.4%           8.8%             0.389 to 0.575 V
==== ============== ================ =========================

More fingers help little, because the replicas' shared part stays. No count up to 4 keeps the lowest sample within the band, so the least Nf stays at 2, the least that the slices pair symmetrically. On the extracted cells signoff's ``bias_swing_samples`` row finds 3 of 30 samples outside the band (0.366 to 0.581 V), and ``bias_j_sigma`` finds 5.7%.

Bias loops
----------

Both loops are judged with 1, 16 and 64 CML_BUF_1 loads, each an instance line of its own (``python -m swingport.loop``). The loop gain opens the schematic CML_BIAS at its replica's gate and drives extracted loads. A current step into VBN or VBP, on the extracted CML_BIAS, gives a second margin from its overshoot through the second-order relations, which read at most 76.3 degrees when the step does not overshoot. In the sign-off run, the VBN margin with one load at ff was 57.7 degrees with five fingers of gate capacitance on VBN, and eight fingers give:

========== ======================== ======================== ======================
Loop       tt, 1 / 16 / 64 loads    ss                       ff (-40 C, 1.32 V)
========== ======================== ======================== ======================
VBN, AC    73.7 / 84.1 / 90.3       95.6 / 99.2 / 102.0      68.7 / 81.6 / 89.0
VBN, step  69.9 / >76 / >76         >76                      66.3 / >76 / >76
VBP, AC    87.1 / 90.1 / 91.8       90.3 / 93.3 / 94.9       85.5 / 88.9 / 90.9
========== ======================== ======================== ======================

The VBP step does not overshoot at any corner.

Buffer chain
------------

``python -m swingport.toggle`` finds the highest toggle rate at which stage 5 of a CML_BUF_1 chain keeps 80% of its swing at 0.1 GHz, by eight bisection steps in log rate, with each stage loaded by the next and 2 fF. VBN and VBP come from the extracted CML_BIAS. The kit's sg13g2_buf_1 chain runs beside it in the same command under the same rule. In the sign-off run:

====== ============ ================== =====
Corner CML_BUF_1    sg13g2_buf_1       Ratio
====== ============ ================== =====
tt     1.43 GHz     6.79 GHz           0.21
ss     1.19 GHz     4.48 GHz           0.27
ff     1.60 GHz     10.50 GHz          0.15
====== ============ ================== =====

On the schematic cells the same command finds 2.65 GHz at tt (``tests/cases/toggle/found_tt.toml``), so the drawn wiring and resistors take the rate from 2.65 to 1.43 GHz. The serializer needs a 5 GHz toggle at tt and 2.5 GHz at ss. The stretch rows ``chain_toggle_10gbps`` and ``chain_toggle_5gbps`` print the gap, and ``signoff/pending`` lists it.
