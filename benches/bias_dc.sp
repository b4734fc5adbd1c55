* CML_BIAS DC testbench
* IREF is nf x Wf x J of CML_BIAS and dV is the swing, both from tech/sizing.toml
.param dv=0.5 iref=60u
* Tail mismatch sigma of a three-finger tail (design review, DR9)
.param shortfall=0.094
* Drop of the input high level below VDD; the lowest output 1 that the cells
* promise is VDD - 0.05 V
.param high_drop=0

* Supply and an ideal reference current
VDD vdd 0 {vdd}
IREF vdd iref {iref}
XBIAS iref vbn vbp vdd 0 CML_BIAS

* Inputs at CML levels
VHIGH high 0 {vdd-high_drop}
VLOW low 0 {vdd-dv}

* One buffer in each input state, each with its own ground for the tail current
XHIGH high low y1 yn1 vbn vbp vdd gnd1 CML_BUF_1
VGND1 gnd1 0 0
XLOW low high y0 yn0 vbn vbp vdd gnd0 CML_BUF_1
VGND0 gnd0 0 0

* A buffer whose ON-side load carries one sigma less current, the rest
* coming from an ideal source (second review of the plan, case 3)
XSHORT high low y2 yn2 vbn vbp vdd 0 CML_BUF_1
ISHORT vdd yn2 {shortfall*iref}

.control
op
let itail_1 = i(vgnd1)
let itail_0 = i(vgnd0)
* J over the tail width of CML_BUF_1, nf x Wf = 2 x 0.5 um
let j_1 = itail_1 * 1e3 / 1.0
let j_0 = itail_0 * 1e3 / 1.0
let vy_1 = v(y1)
let vyn_1 = v(yn1)
let vy_0 = v(y0)
let vyn_0 = v(yn0)
let swing_1 = vy_1 - vyn_1
let swing_0 = vyn_0 - vy_0
let swing_short = v(y2) - v(yn2)
let vbn = v(vbn)
let vbp = v(vbp)
let vref = v(xbias.vref)
let vsupply = v(vdd)
echo @@measurements
print j_1 j_0 itail_1 itail_0 swing_1 swing_0 swing_short vy_1 vyn_1 vy_0 vyn_0 vbn vbp vref vsupply
echo @@end
.endc
.end
