# Review cases 2 to 4

These notes record what the second review's cases showed in simulation, and what was changed in CML_BIAS and the buffers because of them. Every figure comes from the decks in benches/ on the kit's PSP models, at the corners of the specification (tt: 1.20 V, 25 C, typical resistors; ss: 1.08 V, 125 C, wcs resistors and capacitors). IREF is 50 uA and dV is 0.40 V, both from the sizing table. You can rerun every case with `make review-cases`, which takes about two minutes and prints one line per run.

## The bias as built

CML_BIAS holds three matched two-finger stacks of tail, lower and upper device with the upper gates at VDD, and one replica half cell. IREF enters a diode-connected stack, and a second stack with the same gate voltage draws a copy of IREF through an rppd from VDD. Its top is the swing reference VREF, at VDD minus dV. The VBN amplifier drives the tail of a third stack, which is fed from VDD through an rppd that matches the reference resistor, until the stack's top equals VREF. The stack then carries IREF with its top at VDD minus dV, which is the plan's condition. The VBP amplifier drives the load gate of a replica of the tallest stack under one load until its output equals VREF. Both amplifiers take their tail current from the IREF stack, not from VBN.

The buffers carry one more device per slice than the plan lists: a level device with its gate at VDD between the tail and the pair. It gives the buffer's tail the V_DS of the tallest stack, so that the buffer runs at the replica's current (case 4).

| Run | Corner | Figure | Value |
|---|---|---|---|
| bias_dc.cir | tt | tail current of CML_BUF_1, J | 50.04 uA, 0.0500 mA/um (+0.1%) |
| bias_dc.cir | tt | swing, high and low level | 0.390 V, 1.199 V and 0.809 V |
| bias_dc.cir | ss | tail current of CML_BUF_1, J | 48.24 uA, 0.0482 mA/um (-3.5%) |
| bias_dc.cir | ss | swing, high and low level | 0.427 V, 1.078 V and 0.651 V |
| bias_dc.cir | ss | VDD minus VREF | 0.439 V (rppd at wcs and 125 C, with an ideal IREF) |
| bias_loop.cir | tt, ss | phase margin of the VBN loop with 1 and 64 buffers | 70 and 78 degrees at tt, 81 and 86 at ss |
| bias_loop.cir | tt, ss | phase margin of the VBP loop with 1 and 64 buffers | 75 and 85 degrees at tt, 80 and 86 at ss |

The loop figures are from the schematic, with the loop opened at the replica's tail or load gate. The ss shortfall of J comes from the IREF copy (-1.9%, because the diode stack's top sits 0.2 V above VREF) and from the VBN amplifier's finite gain near the top of its output range (8 mV at the replica's top).

## Case 1

Case 1 concerns CML_MUX2, which is not built yet. It was not simulated.

## Case 2: a stable off state of the bias loop

Deck startup_planned.cir holds the VBN half of the planned bias: the replica fed with IREF at its top, a tail at VBN through rppd as the reference, and a source VOS of 5 mV of either sign in series with the amplifier's input. It runs three amplifiers side by side (a five-transistor amplifier with its tail at VBN, the same with its tail from a copy of IREF, and an amplifier whose output stage reaches ground), all fed from pMOS current sources on VDD. Deck bias_startup.cir runs the built CML_BIAS with the same source and VOS, and a buffer as load. Both ramp VDD over 100 ns and 10 us at tt. The runs are repeated with VBN held at ground for 2 us after the ramp and then released, and for the built cell also with IREF starting 5 us after VDD.

| Circuit | VOS | VBN at the end | Replica current (planned) or buffer tail current (built) |
|---|---|---|---|
| planned, amplifier reaching ground | +5 mV | 0.746 V | 47.4 uA |
| planned, amplifier reaching ground | -5 mV | 0.259 V in all four runs | 17 nA |
| planned, five-transistor amplifier, either tail | either sign | 0.745 to 0.748 V | 47.1 to 47.9 uA |
| built CML_BIAS, 16 runs | +5 mV | 0.748 V | 47.9 to 48.1 uA |
| built CML_BIAS, 16 runs | -5 mV | 0.743 V | 46.7 to 46.9 uA |

The pMOS source delivers about 47.3 uA at tt (isupplied in bias_startup.cir, a 0 V source in series with the IREF pin), so 47 to 48 uA is the started state. The built cell's runs read the buffer's tail through a 0 V source in its ground, because signoff's extracted netlist has no device names to probe. The planned loop does have a stable off state once its amplifier can pull VBN to ground, as a full output stage does. The five-transistor amplifier escapes only because its output cannot fall below its tail node, which sits at about 0.6 V when both inputs are at VDD.

Verdict: fixed. The built reference is a copy of IREF and no longer depends on VBN. With VBN at ground the replica's top sits at VDD and VREF at VDD minus dV, so the amplifier sees 0.4 V of drive against a few mV of offset. No start-up device is needed.

## Case 3: the load saturates near the swing

Deck load_finger.cir places one load finger at the VBP that CML_BIAS chooses, with its drain at VREF and 10 mV lower. It also runs a buffer whose low-side load carries 9.4% less current (the difference flows in from an ideal source), and fingers of longer L under an ideal replica loop that sets their gate so that one finger drops VDD minus VREF at 25 uA.

| Figure | tt | ss |
|---|---|---|
| VBP from CML_BIAS | 0.368 V | 0.211 V |
| large-signal resistance of one finger at VDD minus VREF | 16.0 kOhm | 18.3 kOhm |
| small-signal resistance at the same point | 57.8 kOhm | 66.5 kOhm |
| buffer swing, nominal | 0.390 V | 0.427 V |
| buffer swing, 9.4% less load current | 0.292 V | 0.324 V |
| the same with a resistor load | 0.354 V | 0.387 V |
| load L 0.20 um: VBP, swing at 9.4% less | 0.280 V, 0.302 V | 0.097 V, 0.337 V |
| load L 0.25 um: VBP, swing at 9.4% less | 0.230 V, 0.311 V | 0.031 V, 0.348 V |

Verdict: still open. The case holds. The load's small-signal resistance is 3.6 times its large-signal resistance, so a cell's swing moves about 3.6 times as much as its current departs from the replica's. A longer load gains 10 to 25 mV and drives VBP to 31 mV at ss, where the VBP loop runs out of range, so it was not adopted and the loads stay at L. No gate length puts the load in triode at a drop of 0.4 V, because its overdrive cannot exceed VDD minus |Vt| with VBP at or above ground. The band can only hold under a 9.4% tail error with a load that is mostly linear (for example an rppd in parallel with a smaller VBP-biased pMOS), a smaller dV, or a higher VDD. None of these was simulated.

## Case 4: one-level and stacked cells from one VBP replica

Deck stack_swing.cir feeds two sets of cells from the VBN of CML_BIAS. One set runs on the VBP of CML_BIAS, whose replica is the tallest stack. The other runs on a VBP from a one-level replica (load, one switching device, tail) under an ideal amplifier, which stands for the plan's replica. Each set holds CML_BUF_1 as built, a buffer without the level device as planned, and an AND2-like stack (A pair over the true side of the B pair, nf = 2) in its four input states, with inputs at VDD and VDD minus dV.

| Path | Tail current tt, ss | Swing, tallest replica, tt and ss | Swing, one-level replica, tt and ss |
|---|---|---|---|
| CML_BUF_1 as built | 50.0, 48.2 uA | 0.390, 0.427 V | 0.322, 0.281 V |
| buffer as planned | 53.2, 55.0 uA | 0.487, 0.654 V | 0.391, 0.416 V |
| AND2, A = B = 1 (two levels) | 50.4, 50.1 uA | 0.333, 0.346 V | 0.281, 0.237 V |
| AND2, A = 0, B = 1 (two levels) | 50.2, 49.2 uA | 0.397, 0.460 V | 0.326, 0.296 V |
| AND2, B = 0 (one level) | 53.1 to 53.2, 53.8 to 54.6 uA | 0.492 to 0.498, 0.670 to 0.700 V | 0.394 to 0.397, 0.425 to 0.439 V |

Verdict: fixed for the buffers, still open for stacked cells. The case holds and is larger than the review expected, because the load of case 3 turns a 6% current difference at tt (13% at ss) into 25% (50%) of swing. With a one-level replica the two-level paths swing 0.28 to 0.33 V at tt. The suggested replica alone moves the error to the one-level paths (0.487 V at tt and 0.654 V at ss for the planned buffer). The built bias therefore uses the tallest-stack replica, and the buffers carry a level device, which puts CML_BUF_1 at 50.0 uA and 0.390 V. Stacked cells need the same treatment in every shallow path (in the AND2, a level device in the B_N branch), or their one-level states will swing 0.49 to 0.70 V. The AND2 with A = B = 1 still swings 0.333 V at tt, below the band, because about 3% of its tail leaks through the B_N device into Y (as in DR1) and the load of case 3 enlarges the effect.
