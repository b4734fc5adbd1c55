* an nMOS whose body is not the substrate
.subckt BODY A B VDD VSS
XN1 A A VSS B sg13_lv_nmos w=0.5u l=0.13u
.ends BODY
