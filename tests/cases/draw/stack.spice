* two nMOS in series
.subckt STACK OUT G1 G2 VDD VSS
XN1 MID G1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XN2 OUT G2 MID VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP1 OUT VSS VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends STACK
