* an ideal resistor
.subckt IDEAL A VDD VSS
R1 A VSS 10k
XN1 A A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends IDEAL
