* a finger too wide for the lower half
.subckt WIDE A VDD VSS
XN1 A A VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends WIDE
