* CML_BIAS with the VBN replica tail written twice
.subckt CML_BIAS IREF VBN VBP VDD VSS
XPL ptop VBP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2
XNT nn1 VBN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XNT nn1 VBN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends CML_BIAS
