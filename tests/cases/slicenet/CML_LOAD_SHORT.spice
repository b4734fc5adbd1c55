* CML buffer with a load resistor line that lacks its body node
.subckt CML_LOAD_SHORT A A_N Y Y_N VBN VBP VDD VSS
XMT  tail VBN VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XRY  VDD  Y   rppd w=0.5u l=16.1u m=1 b=0
.ends
