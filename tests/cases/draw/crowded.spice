* two pMOS over three nMOS, routable on three Metal3 tracks only when the pMOS row is shifted
.subckt CROWDED A B VDD VSS
XN0 A D C VSS sg13_lv_nmos w=0.5u l=0.13u m=1
XN1 B A C VSS sg13_lv_nmos w=0.5u l=0.13u m=1
XN2 A A A VSS sg13_lv_nmos w=0.5u l=0.13u m=1
XP0 A D B VDD sg13_lv_pmos w=0.5u l=0.13u m=1
XP1 D A VDD VDD sg13_lv_pmos w=0.5u l=0.13u m=1
.ends CROWDED
