* CML_BUF_1 with its outputs before its inputs, and CML_BIAS
.subckt CML_BUF_1 Y Y_N A A_N VBN VBP VDD VSS
XMT tail VBN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XMS common VDD tail VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XMA Y_N A common VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XMB Y A_N common VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XLY Y VBP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2
XLN Y_N VBP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2
.ends CML_BUF_1
.subckt CML_BIAS IREF VBN VBP VDD VSS
XDT IREF IREF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
.ends CML_BIAS
