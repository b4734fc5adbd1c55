* CML_BUF_1 with hand-placed wiring: the schematic's devices one finger a
* line, and Cw lines only between pins, so that every pin's wiring is the
* sum of its Cw lines exactly (A 3.0, A_N 3.4, Y 1.6, Y_N 1.35, VBN 1.0,
* VBP 0.6 fF; 9.75 fF in all)
.subckt CML_BUF_1 A A_N Y Y_N VBN VBP VDD VSS
XMT0 tail VBN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MMT1 tail VBN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS0 common VDD tail VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS1 common VDD tail VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMA0 Y_N A common VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMA1 Y_N A common VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMB0 Y A_N common VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMB1 Y A_N common VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XLY0 Y VBP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XLY1 Y VBP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XLN0 Y_N VBP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XLN1 Y_N VBP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XRY VDD Y VSS rppd w=0.5u l=20.13u m=1 b=0
XRYN VDD Y_N VSS rppd w=0.5u l=20.13u m=1 b=0
Cw0 A VSS 2f
Cw1 A A_N 1e-15
Cw2 A_N VSS 2.4f
Cw3 Y VDD 1.5f
Cw4 Y_N VDD 1.25f
Cw5 VBN VSS 0.8f
Cw6 VBP VDD 0.6f
Cw7 Y VBN 0.1f
Cw8 Y_N VBN 0.1f
.ends CML_BUF_1
