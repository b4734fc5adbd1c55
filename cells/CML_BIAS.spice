* CML_BIAS
.subckt CML_BIAS IREF VBN VBP VDD VSS
*.PININFO IREF:I VBN:O VBP:O VDD:B VSS:B

* Keep the groups in this order. The drawer starts its placement from the
* line order, and several other orders find no routing at 184 sites.

* IREF copy into the swing reference VREF = VDD - dV
* Its fingers are long and 0.8 um wide, because every cell on a die shares
* the copy's mismatch, and they keep the IREF pin near 0.65 V at ss so that
* a pMOS source from VDD still delivers IREF there.
XDU IREF VDD dn2 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=2
XDL dn2 VDD dn1 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=2
XDT dn1 IREF VSS VSS sg13_lv_nmos w=0.8u l=1.5u ng=1 m=8
XCU VREF VDD cn2 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=2
XCL cn2 VDD cn1 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=2
XCT cn1 IREF VSS VSS sg13_lv_nmos w=0.8u l=1.5u ng=1 m=8
XRC VDD VREF VSS rppd w=0.5u l=16.08u m=1 b=0

* VBP replica, tallest stack under the load of CML_BUF_1
XPL ptop VBP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2
XPU ptop VDD pn2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XPM pn2 VDD pn1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XPT pn1 VBN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2

* Gate capacitance on VBP, referred to VDD as the loads are
XPC VDD VBP VDD VDD sg13_lv_pmos w=0.5u l=2.4u ng=1 m=7

* VBP amplifier
XPA1 pa ptop ps VSS sg13_lv_nmos w=0.8u l=1.5u ng=1 m=2
XPA2 pb VREF ps VSS sg13_lv_nmos w=0.8u l=1.5u ng=1 m=2
XPA3 pa pa VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=4
XPA4 pb pb VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=4
XPA5 VBP pa VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XPA6 pc pb VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XPA7 pc pc VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XPA8 VBP pc VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XPA9 ps IREF VSS VSS sg13_lv_nmos w=0.8u l=1.5u ng=1 m=1

* VBN replica, tallest stack fed through a matched rppd
XNU ntop VDD nn2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XNL nn2 VDD nn1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XNT nn1 VBN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
* Load resistor of the VBP replica, placed here so that the drawer finds a routing
XPR VDD ptop VSS rppd w=0.5u l=20.13u m=1 b=0
XRN VDD ntop VSS rppd w=0.5u l=16.08u m=1 b=0

* Gate capacitance on VBN, referred to VSS as the tails are. It is a pMOS
* with its gate at VSS and its channel on VBN, because the nMOS row sets
* the cell's width and the pMOS row has room.
XNC VBN VSS VBN VDD sg13_lv_pmos w=0.5u l=2.4u ng=1 m=8

* VBN amplifier
XNA1 na ntop ns VSS sg13_lv_nmos w=0.8u l=2.4u ng=1 m=1
XNA2 VBN VREF ns VSS sg13_lv_nmos w=0.8u l=2.4u ng=1 m=1
XNA3 na na VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=8
XNA4 VBN na VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=8
XNA5 ns IREF VSS VSS sg13_lv_nmos w=0.8u l=1.5u ng=1 m=1
.ends CML_BIAS
