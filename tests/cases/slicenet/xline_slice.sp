* slice netlist in the kit's subcircuit form
.subckt CML_BUF_1_slice A A_N Y Y_N VBN VBP VDD VSS tail
XMT tail VBN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMA Y_N A tail VSS sg13_lv_nmos w=0.5u l=0.13u
XMAN Y A_N tail VSS sg13_lv_nmos w=0.5u l=0.13u
XML1 Y_N VBP VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XML2 Y VBP VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends
