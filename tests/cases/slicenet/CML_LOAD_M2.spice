* CML buffer whose load resistor is given as two in parallel
.subckt CML_LOAD_M2 A A_N Y Y_N VBN VBP VDD VSS
XMT  tail VBN VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XMA  Y_N  A   tail VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XRY  VDD  Y   VSS  rppd w=0.5u l=32.2u m=2 b=0
.ends
