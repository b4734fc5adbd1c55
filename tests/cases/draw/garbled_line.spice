* a device line cut short
.subckt BAD A VDD VSS
XN1 A VSS sg13_lv_nmos w=0.5u l=0.13u
.ends BAD
