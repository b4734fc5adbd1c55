* a size that names no .param
.subckt PARAMS A VDD VSS
XN1 A A VSS VSS sg13_lv_nmos w=0.5u l={lgate} ng=1 m=1
.ends PARAMS
