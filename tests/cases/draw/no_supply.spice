* a cell without its ground port
.subckt FLOAT A VDD
XN1 A A A A sg13_lv_nmos w=0.5u l=0.13u
.ends FLOAT
