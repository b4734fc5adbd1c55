* CML buffer with load resistors, which the slice leaves to the finishing step
.subckt CML_LOAD A A_N Y Y_N VBN VBP VDD VSS
XMT  tail VBN VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XMA  Y_N  A   tail VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XMAN Y    A_N tail VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XML1 Y_N  VBP VDD  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2
XML2 Y    VBP VDD  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2
XRY  VDD  Y   VSS  rppd w=0.5u l=16.1u m=1 b=0
XRYN VDD  Y_N VSS  rppd w=0.5u
+ l=16.1u b=0
.ends
