* an nMOS held on by its gate at VDD
.subckt TIE A B VDD VSS
XN1 A VDD B VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends TIE
