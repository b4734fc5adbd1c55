* slice netlist with the kit's model names on M lines
.subckt CML_BUF_1_slice A A_N Y Y_N VBN VBP VDD VSS tail
MMT tail VBN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MMA Y_N A tail VSS sg13_lv_nmos w=0.5u l=0.13u
MMAN Y A_N tail VSS sg13_lv_nmos w=0.5u l=0.13u
MML1 Y_N VBP VDD VDD sg13_lv_pmos w=0.5u l=0.13u
MML2 Y VBP VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends
