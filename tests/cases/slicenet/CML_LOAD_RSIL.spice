* CML buffer with a load resistor of a model the finishing step does not draw
.subckt CML_LOAD_RSIL A A_N Y Y_N VBN VBP VDD VSS
XMT  tail VBN VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XMA  Y_N  A   tail VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XRY  VDD  Y   VSS  rsil w=0.5u l=3u m=1 b=0
.ends
