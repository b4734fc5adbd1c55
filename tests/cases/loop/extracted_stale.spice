* CML_BIAS extracted from an older layout whose VBN replica tail is 0.15 um long
.subckt CML_BIAS IREF VBN VBP VDD VSS
X0 VDD VBP ptop VDD sg13_lv_pmos w=0.5u l=0.13u
X1 ptop VBP VDD VDD sg13_lv_pmos w=0.5u l=0.13u
X2 nn1 VBN VSS VSS sg13_lv_nmos w=0.5u l=0.15u
X3 VSS VBN nn1 VSS sg13_lv_nmos w=0.5u l=0.15u
.ends CML_BIAS
