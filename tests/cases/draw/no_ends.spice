* a subcircuit that never ends
.subckt OPEN A VDD VSS
XN1 A A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
