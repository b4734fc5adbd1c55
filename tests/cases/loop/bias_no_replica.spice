* CML_BIAS without the VBN replica tail
.subckt CML_BIAS IREF VBN VBP VDD VSS
XPL ptop VBP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2
XNU ntop VDD nn2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
.ends CML_BIAS
