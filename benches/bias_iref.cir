* CML_BIAS fed by a pMOS IREF source
* IREF is nf x Wf x J of CML_BIAS and dV is the swing, both from tech/sizing.toml
.param dv=0.5 iref=60u

* Supply and a pMOS reference source from VDD, set by an ideal ISET. Long
* gates and a low overdrive keep its output within 2% of ISET with the IREF
* pin near 0.65 V at ss, where V_SD is about 0.25 V below the diode's V_SG.
VDD vdd 0 {vdd}
ISET sg 0 {iref}
XSD sg sg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=16
XSM isource sg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=16
VSOURCE isource iref 0
XBIAS iref vbn vbp vdd 0 CML_BIAS

* Inputs at CML levels
VHIGH high 0 {vdd}
VLOW low 0 {vdd-dv}

* One buffer in each input state, each with its own ground for the tail current
XHIGH high low y1 yn1 vbn vbp vdd gnd1 CML_BUF_1
VGND1 gnd1 0 0
XLOW low high y0 yn0 vbn vbp vdd gnd0 CML_BUF_1
VGND0 gnd0 0 0

.control
op
let itail_1 = i(vgnd1)
let itail_0 = i(vgnd0)
* J over the tail width of CML_BUF_1, nf x Wf = 2 x 0.5 um
let j_1 = itail_1 * 1e3 / 1.0
let j_0 = itail_0 * 1e3 / 1.0
let isupplied = i(vsource)
let delivered = isupplied / @iset[dc]
let vpin = v(iref)
let vsd = v(vdd) - v(iref)
let swing_1 = v(y1) - v(yn1)
let swing_0 = v(yn0) - v(y0)
let vbn = v(vbn)
let vbp = v(vbp)
let vref = v(xbias.vref)
let dvref = v(vdd) - v(xbias.vref)
let vsupply = v(vdd)
echo @@measurements
print j_1 j_0 itail_1 itail_0 isupplied delivered vpin vsd swing_1 swing_0 vbn vbp vref dvref vsupply
echo @@end
.endc
.end
