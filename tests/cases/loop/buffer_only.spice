* Extracted netlist that holds CML_BUF_1 only
.subckt CML_BUF_1 A A_N Y Y_N VBN VBP VDD VSS
X0 tail VBN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends CML_BUF_1
