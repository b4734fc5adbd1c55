* CML_BIAS draft with a device continued on a second line
.subckt CML_BIAS IREF VBN VBP VDD VSS
XDT dn1 IREF VSS VSS sg13_lv_nmos
+ w=0.8u l=1.5u ng=1 m=8
XCT cn1 IREF VSS VSS sg13_lv_nmos w=0.8u l=1.5u ng=1 m=8
.ends CML_BIAS
