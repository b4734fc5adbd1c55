* a thick-oxide device, which the drawer does not draw
.subckt ODD A VDD VSS
XN1 A A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
.ends ODD
