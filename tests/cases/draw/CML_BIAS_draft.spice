* CML_BIAS draft for drawer development
.subckt CML_BIAS IREF VBN VBP VDD VSS
*.PININFO IREF:I VBN:O VBP:O VDD:B VSS:B
* reference mirror and its copies
XMN0 IREF IREF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XMN1 NPB IREF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XMN2 NREF IREF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XMP0 NPB NPB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2
XMP1 NTOP NPB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2
* swing reference
XR1 VDD NREF VSS rppd w=0.5e-6 l=10e-6 b=0 m=1
* replica of the tallest stack
XMU NTOP VDD NMID VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XML NMID VDD NTAIL VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XMT NTAIL VBN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
* VBN amplifier
XMA1 NA1 NREF NSA VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMA2 VBN NTOP NSA VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMA3 NA1 NA1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMA4 VBN NA1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMA5 NSA IREF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* replica half cell
XMLD NOUT VBP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMSW NOUT VDD NT2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMT2 NT2 VBN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* VBP amplifier
XMB1 NB1 NREF NSB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMB2 VBP NOUT NSB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMB3 NB1 NB1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMB4 VBP NB1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMB5 NSB IREF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* compensation on VBN
XMC VSS VBN VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=2
.ends CML_BIAS
