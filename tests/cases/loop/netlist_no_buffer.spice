* Extracted netlist that holds CML_BIAS only
.subckt CML_BIAS IREF VBN VBP VDD VSS
X0 nn1 VBN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends CML_BIAS
