# Review cases 2 to 4

These notes record what the second review's cases showed in simulation, and what was changed in CML_BIAS and the buffers because of them. Every figure comes from the decks in benches/ on the kit's PSP models, at the corners of the specification (tt: 1.20 V, 25 C, typical resistors; ss: 1.08 V, 125 C, wcs resistors and capacitors). IREF is 50 uA and dV is 0.40 V, both from the sizing table. You can rerun every case with `make review-cases`, which takes about two minutes and prints one line per run, and the DC figures of the bias with `make bias-dc`. The figures below are from both runs on the CML_BIAS netlist that was drawn 184 sites (88.32 um) wide, at J = 0.05 mA/um. The device study has since moved J to 0.06 mA/um, so IREF is now 60 uA and both rppd are shorter. `make review-cases` and `make bias-dc` now run at that point and give other figures, which these notes do not record. The operating-point work has since changed the load, dV, the bias devices and the loop bench; `doc/operating_point.rst` gives the present figures, and the loop runs of `make review-cases` now use its explicit-instance bench.

## The bias as built

CML_BIAS holds three matched two-finger stacks of tail, lower and upper device with the upper gates at VDD, and one replica half cell. IREF enters a diode-connected stack, and a second stack with the same gate voltage draws a copy of IREF through an rppd from VDD. Its top is the swing reference VREF, at VDD minus dV. The VBN amplifier drives the tail of a third stack, which is fed from VDD through an rppd that matches the reference resistor, until the stack's top equals VREF. The stack then carries IREF with its top at VDD minus dV, which is the plan's condition. The VBP amplifier drives the load gate of a replica of the tallest stack under one load until its output equals VREF. Both amplifiers take their tail current from the IREF stack, not from VBN.

Each loop's dominant pole is its output net, which carries a gate capacitor (five fingers of l = 2.4 um on VBN, seven on VBP). The margin is set mostly by that capacitor against the gate capacitance of the amplifier's own mirror, because both poles move with the amplifier's current. The tail current therefore costs little margin, so the tails are short (l = 0.5 um, 18 and 20 uA at tt), and the mirror of the VBN amplifier is kept small (l = 0.5 um). Both capacitors sit in the pMOS row, which has room, while the nMOS row sets the width. The VBN capacitor is a pMOS with its gate at VSS and its channel on VBN, so that VBN stays referred to VSS as the tails are.

The buffers carry one more device per slice than the plan lists: a level device with its gate at VDD between the tail and the pair. It gives the buffer's tail the V_DS of the tallest stack, so that the buffer runs at the replica's current (case 4).

| Run | Corner | Figure | Value |
|---|---|---|---|
| bias_dc.sp (`make bias-dc`) | tt | tail current of CML_BUF_1, J | 49.63 uA, 0.0496 mA/um (-0.7%) |
| bias_dc.sp (`make bias-dc`) | tt | swing, high and low level | 0.400 V, 1.199 V and 0.800 V |
| bias_dc.sp (`make bias-dc`) | ss | tail current of CML_BUF_1, J | 47.80 uA, 0.0478 mA/um (-4.4%) |
| bias_dc.sp (`make bias-dc`) | ss | swing, high and low level | 0.438 V, 1.078 V and 0.640 V |
| bias_dc.sp (`make bias-dc`) | ss | VDD minus VREF | 0.439 V (rppd at wcs and 125 C, with an ideal IREF) |
| bias_loop.cir (loop-vbn) | tt, ss | phase margin of the VBN loop with 1 and 64 buffers | 68 and 78 degrees at tt, 83 and 87 at ss |
| bias_loop.cir (loop-vbp) | tt, ss | phase margin of the VBP loop with 1 and 64 buffers | 71 and 84 degrees at tt, 79 and 86 at ss |

The loop figures are from the schematic, with the loop opened at the replica's tail or load gate. The ss shortfall of J comes from the IREF copy (-1.9%, because the diode stack's top sits 0.2 V above VREF) and from the VBN amplifier's finite gain near the top of its output range (11 mV at the replica's top in the operating point of bias_dc.sp). At ss the short tail of the VBN amplifier runs in triode (0.07 V across it, 7.8 uA), which lowers the loop gain (24 dB at ss, 31 dB at tt) but does not affect the start-up.

## Case 1

Case 1 concerns CML_MUX2, which is not built yet. It was not simulated.

## Case 2: a stable off state of the bias loop

Deck startup_planned.cir holds the VBN half of the planned bias: the replica fed with IREF at its top, a tail at VBN through rppd as the reference, and a source VOS of 5 mV of either sign in series with the amplifier's input. It runs three amplifiers side by side (a five-transistor amplifier with its tail at VBN, the same with its tail from a copy of IREF, and an amplifier whose output stage reaches ground), all fed from pMOS current sources on VDD. Deck bias_startup.cir runs the built CML_BIAS with the same source and VOS, and a buffer as load. Both ramp VDD over 100 ns and 10 us at tt. The runs are repeated with VBN held at ground for 2 us after the ramp and then released, and for the built cell also with IREF starting 5 us after VDD.

| Circuit | VOS | VBN at the end | Replica current (planned) or buffer tail current (built) |
|---|---|---|---|
| planned, amplifier reaching ground | +5 mV | 0.746 V | 47.4 uA |
| planned, amplifier reaching ground | -5 mV | 0.259 V in all four runs | 17 nA |
| planned, five-transistor amplifier, either tail | either sign | 0.745 to 0.748 V | 47.1 to 47.9 uA |
| built CML_BIAS, 16 runs | +5 mV | 0.746 V | 47.3 to 48.1 uA |
| built CML_BIAS, 16 runs | -5 mV | 0.742 V | 46.1 to 46.9 uA |

The pMOS source delivers about 47.3 uA at tt (isupplied in bias_startup.cir, a 0 V source in series with the IREF pin), so 46 to 48 uA is the started state. The built cell's runs read the buffer's tail through a 0 V source in its ground, because signoff's extracted netlist has no device names to probe. The planned loop does have a stable off state once its amplifier can pull VBN to ground, as a full output stage does. The five-transistor amplifier escapes only because its output cannot fall below its tail node, which sits at about 0.6 V when both inputs are at VDD.

Verdict: fixed. The built reference is a copy of IREF and no longer depends on VBN. With VBN at ground the replica's top sits at VDD and VREF at VDD minus dV, so the amplifier sees 0.4 V of drive against a few mV of offset. No start-up device is needed.

## Case 3: the load saturates near the swing

Deck load_finger.cir places one load finger at the VBP that CML_BIAS chooses, with its drain at VREF and 10 mV lower. It also runs a buffer whose low-side load carries 9.4% less current (the difference flows in from an ideal source), and fingers of longer L under an ideal replica loop that sets their gate so that one finger drops VDD minus VREF at 25 uA.

| Figure | tt | ss |
|---|---|---|
| VBP from CML_BIAS | 0.371 V | 0.215 V |
| large-signal resistance of one finger at VDD minus VREF | 16.2 kOhm | 18.6 kOhm |
| small-signal resistance at the same point | 59.0 kOhm | 68.0 kOhm |
| buffer swing, nominal | 0.400 V | 0.438 V |
| buffer swing, 9.4% less load current | 0.296 V | 0.329 V |
| the same with a resistor load | 0.362 V | 0.397 V |
| load L 0.20 um: VBP, swing at 9.4% less | 0.280 V, 0.302 V | 0.097 V, 0.337 V |
| load L 0.25 um: VBP, swing at 9.4% less | 0.230 V, 0.311 V | 0.031 V, 0.348 V |

Verdict: still open. The case holds. The load's small-signal resistance is 3.6 times its large-signal resistance, so a cell's swing moves about 3.6 times as much as its current departs from the replica's. A longer load gains 10 to 25 mV and drives VBP to 31 mV at ss, where the VBP loop runs out of range, so it was not adopted and the loads stay at L. No gate length puts the load in triode at a drop of 0.4 V, because its overdrive cannot exceed VDD minus |Vt| with VBP at or above ground. The band can only hold under a 9.4% tail error with a load that is mostly linear (for example an rppd in parallel with a smaller VBP-biased pMOS), a smaller dV, or a higher VDD. None of these was simulated.

## Case 4: one-level and stacked cells from one VBP replica

Deck stack_swing.cir feeds two sets of cells from the VBN of CML_BIAS. One set runs on the VBP of CML_BIAS, whose replica is the tallest stack. The other runs on a VBP from a one-level replica (load, one switching device, tail) under an ideal amplifier, which stands for the plan's replica. Each set holds CML_BUF_1 as built, a buffer without the level device as planned, and an AND2-like stack (A pair over the true side of the B pair, nf = 2) in its four input states, with inputs at VDD and VDD minus dV.

| Path | Tail current tt, ss | Swing, tallest replica, tt and ss | Swing, one-level replica, tt and ss |
|---|---|---|---|
| CML_BUF_1 as built | 49.6, 47.8 uA | 0.400, 0.438 V | 0.322, 0.282 V |
| buffer as planned | 52.7, 54.3 uA | 0.498, 0.662 V | 0.391, 0.416 V |
| AND2, A = B = 1 (two levels) | 50.0, 49.6 uA | 0.340, 0.354 V | 0.282, 0.238 V |
| AND2, A = 0, B = 1 (two levels) | 49.8, 48.7 uA | 0.406, 0.471 V | 0.327, 0.297 V |
| AND2, B = 0 (one level) | 52.6 to 52.7, 53.0 to 53.8 uA | 0.504 to 0.510, 0.678 to 0.707 V | 0.394 to 0.397, 0.425 to 0.439 V |

Verdict: fixed for the buffers, still open for stacked cells. The case holds and is larger than the review expected, because the load of case 3 turns a 6% current difference at tt (14% at ss) into 25% (51%) of swing. With a one-level replica the two-level paths swing 0.28 to 0.33 V at tt. The suggested replica alone moves the error to the one-level paths (0.498 V at tt and 0.662 V at ss for the planned buffer). The built bias therefore uses the tallest-stack replica, and the buffers carry a level device, which puts CML_BUF_1 at 49.6 uA and 0.400 V. Stacked cells need the same treatment in every shallow path (in the AND2, a level device in the B_N branch), or their one-level states will swing 0.50 to 0.71 V. The AND2 with A = B = 1 still swings only 0.340 V at tt, on the lower edge of the band, because about 3% of its tail leaks through the B_N device into Y (as in DR1) and the load of case 3 enlarges the effect.
