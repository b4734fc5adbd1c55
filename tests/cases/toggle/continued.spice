* Both cells, with their ports continued on a second line
.subckt CML_BUF_1 A A_N Y Y_N
+ VBN VBP VDD VSS
XMT tail VBN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
.ends CML_BUF_1
.subckt CML_BIAS IREF VBN VBP
+ VDD VSS
XDT IREF IREF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
.ends CML_BIAS
