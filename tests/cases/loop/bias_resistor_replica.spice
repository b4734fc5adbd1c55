* CML_BIAS whose VBP replica load is a resistor under the name XPL
.subckt CML_BIAS IREF VBN VBP VDD VSS
XPL VDD ptop VSS rppd w=0.5u l=16.1u m=1 b=0
XNT nn1 VBN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
.ends CML_BIAS
