* Load finger testbench

VDD vdd 0 {vdd}
IREF vdd iref {iref}
XBIAS iref vbn vbp vdd 0 CML_BIAS
VHIGH high 0 {vdd}
VLOW low 0 {vdd-dv}

* One load finger at the loop's VBP, its drain held at VREF and 10 mV lower
EDROP drop 0 xbias.vref 0 1
VF1 drop f1 0
XF1 f1 vbp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
EDEEP deep 0 xbias.vref 0 1
VF2 deep2 deep -10m
VF2I deep2 f2 0
XF2 f2 vbp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1

* The same finger carrying 9.4% less
XF3 f3 vbp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
BF3 f3 0 i={-(1-shortfall)*i(VF1)}

* Buffers with 9.4% of the tail current taken from the low output's load
XNOM high low y yn vbn vbp vdd 0 CML_BUF_1
XLOW high low z zn vbn vbp vdd 0 CML_BUF_1
ISHORT vdd zn {shortfall*itail}

* Longer loads at the gate voltage that an ideal replica loop would choose:
* the finger drops VDD - VREF at the finger current
.subckt LONGER D G DS VREF VDD lload=0.2u
XL D G VDD VDD sg13_lv_pmos w=0.5u l={lload} ng=1 m=1
BL D 0 i={ifinger}
EG G 0 D VREF 100
XS DS G VDD VDD sg13_lv_pmos w=0.5u l={lload} ng=1 m=1
BS DS 0 i={(1-shortfall)*ifinger}
.ends LONGER
XL13 d13 g13 s13 xbias.vref vdd LONGER lload=0.13u
XL20 d20 g20 s20 xbias.vref vdd LONGER lload=0.2u
XL25 d25 g25 s25 xbias.vref vdd LONGER lload=0.25u

.control
op
let i_dv = -i(VF1)
let r_dv = (v(vdd) - v(f1)) / i_dv
let r_out = 10m / (i(VF1) - i(VF2I))
let drop_short = v(vdd) - v(f3)
let swing = v(y) - v(yn)
let swing_short = v(z) - v(zn)
let vbp = v(vbp)
let dv_ref = v(vdd) - v(xbias.vref)
let vbp_13 = v(g13)
let vbp_20 = v(g20)
let vbp_25 = v(g25)
let drop_short_13 = v(vdd) - v(s13)
let drop_short_20 = v(vdd) - v(s20)
let drop_short_25 = v(vdd) - v(s25)
echo @@measurements
print i_dv r_dv r_out drop_short swing swing_short vbp dv_ref
print vbp_13 vbp_20 vbp_25 drop_short_13 drop_short_20 drop_short_25
echo @@end
.endc
.end
