* CML_BUF_1 without its end
.subckt CML_BUF_1 A A_N Y Y_N VBN VBP VDD VSS
XMT tail VBN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XMA Y_N A tail VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
