* Source bench whose output device is missing
.param dv=0.4 iref=60u
VDD vdd 0 {vdd}
ISET sg 0 {iref}
XSD sg sg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=16
VSOURCE sg iref 0
XBIAS iref vbn vbp vdd 0 CML_BIAS
.end
