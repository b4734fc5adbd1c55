* Start-up of the planned VBN loop

* VBN half of the planned CML_BIAS: the replica is fed with IREF at its top,
* the reference is a tail at VBN through rppd, and VOS stands for the
* amplifier's input offset. TAIL biases the amplifier.
.subckt PLANNED_VBN IREF VBN TAIL VDD VSS
XNU IREF VDD nn2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XNL nn2 VDD nn1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XNT nn1 VBN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XCT VREF VBN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XRC VDD VREF VSS rppd w=0.5u l=15.48u m=1 b=0
VOS top_os IREF {vos}
XNA1 na top_os ns VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XNA2 VBN VREF ns VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XNA3 na na VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 m=4
XNA4 VBN na VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 m=4
XNA5 ns TAIL VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1 m=1
XNC VSS VBN VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 m=6
.ends PLANNED_VBN

* The same with an amplifier whose output reaches ground
.subckt PLANNED_VBN_FULL IREF VBN TAIL VDD VSS
XNU IREF VDD nn2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XNL nn2 VDD nn1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XNT nn1 VBN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XCT VREF VBN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XRC VDD VREF VSS rppd w=0.5u l=15.48u m=1 b=0
VOS top_os IREF {vos}
XNA1 pa top_os ps VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XNA2 pb VREF ps VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XNA3 pa pa VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=4
XNA4 pb pb VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=4
XNA5 VBN pa VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XNA6 pc pb VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XNA7 pc pc VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 m=1
XNA8 VBN pc VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 m=1
XNA9 ps TAIL VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1 m=1
XNC VSS VBN VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 m=6
.ends PLANNED_VBN_FULL

* Supply ramp and pMOS reference sources from VDD
VDD vdd 0 pwl(0 0 {tramp} {vdd})
ISET sg 0 pwl(0 0 {tdelay} 0 {tdelay+tramp} {iref})
XSD sg sg vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=4
XSA irefa sg vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=4
XSB irefb sg vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=4
XSC tailb sg vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=4
XSE irefc sg vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=4
XSF tailc sg vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=4

* Amplifier tail at VBN, as in the plan
XA irefa vbna vbna vdd 0 PLANNED_VBN

* Amplifier tail from a copy of the reference current
XTB tailb tailb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XB irefb vbnb tailb vdd 0 PLANNED_VBN

* Amplifier with an output stage to ground, tail from a copy of the reference
XTC tailc tailc 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XC irefc vbnc tailc vdd 0 PLANNED_VBN_FULL

* Optional hold of VBN at ground, released THOLD after the ramps
VHOLD hold 0 pwl(0 {hold} {tdelay+tramp+thold} {hold} {tdelay+tramp+thold+1n} 0)
SA vbna 0 hold 0 HOLDSWITCH
SB vbnb 0 hold 0 HOLDSWITCH
SC vbnc 0 hold 0 HOLDSWITCH
.model HOLDSWITCH sw vt=0.5 vh=0.1 ron=100 roff=1e12

.save all @n.xa.xnt.nsg13_lv_nmos[ids] @n.xb.xnt.nsg13_lv_nmos[ids] @n.xc.xnt.nsg13_lv_nmos[ids]
.tran {min(tramp/100,5n)} {tdelay+tramp+thold+tsettle} 0 {min(tramp/100,5n)}

.control
run
let last = length(time) - 1
let vbn_a = v(vbna)[last]
let vbn_b = v(vbnb)[last]
let ireplica_a = v(@n.xa.xnt.nsg13_lv_nmos[ids])[last]
let ireplica_b = v(@n.xb.xnt.nsg13_lv_nmos[ids])[last]
let vbn_c = v(vbnc)[last]
let ireplica_c = v(@n.xc.xnt.nsg13_lv_nmos[ids])[last]
let vsupply = v(vdd)[last]
echo @@measurements
print vbn_a vbn_b vbn_c ireplica_a ireplica_b ireplica_c vsupply
echo @@end
.endc
.end
