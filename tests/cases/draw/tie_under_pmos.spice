* an nMOS held on by its gate at VDD, under a pMOS diode
.subckt TIE A B VDD VSS
XN1 A VDD B VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP1 A A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends TIE
