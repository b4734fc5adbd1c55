* CML_BIAS DC testbench
.include corner.inc
.include CML_BIAS.spice
.include CML_BUF_1.spice

* Supply and an ideal reference current
VDD vdd 0 {vdd}
IREF vdd iref {iref}
XBIAS iref vbn vbp vdd 0 CML_BIAS

* Inputs at CML levels
VHIGH high 0 {vdd}
VLOW low 0 {vdd-dv}

* One buffer in each input state, each with its own ground for the current
XHIGH high low y1 yn1 vbn vbp vdd gnd1 CML_BUF_1
VGND1 gnd1 0 0
XLOW low high y0 yn0 vbn vbp vdd gnd0 CML_BUF_1
VGND0 gnd0 0 0

.control
op
let itail_1 = @n.xhigh.xmt.nsg13_lv_nmos[ids]
let itail_0 = @n.xlow.xmt.nsg13_lv_nmos[ids]
let ignd_1 = i(vgnd1)
let ignd_0 = i(vgnd0)
let vy_1 = v(y1)
let vyn_1 = v(yn1)
let vy_0 = v(y0)
let vyn_0 = v(yn0)
let ireplica = @n.xbias.xnt.nsg13_lv_nmos[ids]
let vbn = v(vbn)
let vbp = v(vbp)
let vref = v(xbias.vref)
let vsupply = v(vdd)
echo @@measurements
print itail_1 itail_0 ignd_1 ignd_0 vy_1 vyn_1 vy_0 vyn_0 ireplica vbn vbp vref vsupply
echo @@end
.endc
.end
