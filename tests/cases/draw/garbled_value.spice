* a width that is not a number
.subckt BAD A VDD VSS
XN1 A A VSS VSS sg13_lv_nmos w=half l=0.13u
.ends BAD
