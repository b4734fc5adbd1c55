* Extracted netlist whose buffer lacks its VBP port
.subckt CML_BIAS IREF VBN VBP VDD VSS
X0 nn1 VBN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends CML_BIAS
.subckt CML_BUF_1 A A_N Y Y_N VBN VDD VSS
X0 tail VBN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends CML_BUF_1
