* CML_BIAS as a layout extracts it: fingers one by one, sizes in metres
.subckt CML_BIAS IREF VBN VBP VDD VSS
X0 VDD VBP ptop VDD sg13_lv_pmos ad=0.175p pd=1.2u as=0.175p ps=1.2u w=5e-07 l=1.3e-07 pre_layout=0
X1 ptop VBP VDD VDD sg13_lv_pmos ad=0.175p pd=1.2u as=0.175p ps=1.2u w=0.5u l=0.13u pre_layout=0
X2 nn1 VBN VSS VSS sg13_lv_nmos w=0.5u l=0.13u pre_layout=0
X3 VSS VBN nn1 VSS sg13_lv_nmos w=0.5u l=0.13u pre_layout=0
Cw0 VBN VSS 1.2e-15
.ends CML_BIAS
