* CML buffer with a device line cut short
.subckt CML_GARBLED A A_N Y Y_N VBN VBP VDD VSS
XMT  tail VBN VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XMA  Y_N  A   tail sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
.ends
