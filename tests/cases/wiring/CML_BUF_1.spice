* CML_BUF_1
.subckt CML_BUF_1 A A_N Y Y_N VBN VBP VDD VSS
*.PININFO A:I A_N:I Y:O Y_N:O VBN:I VBP:I VDD:B VSS:B
XMT tail VBN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
* Level device with its gate at VDD, so that the tail sees the V_DS of the
* tallest stack and runs at J from the replica's VBN
XMS common VDD tail VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XMA Y_N A common VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XMB Y A_N common VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
* Loads: a pMOS at VBP beside an rppd that carries most of the ON side's
* current, scaled from the swing reference of CML_BIAS (tech/sizing.toml [load])
XLY Y VBP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2
XLN Y_N VBP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2
XRY VDD Y VSS rppd w=0.5u l=20.13u m=1 b=0
XRYN VDD Y_N VSS rppd w=0.5u l=20.13u m=1 b=0
.ends CML_BUF_1
