* Buffer of nf tail fingers fed by CML_BIAS, for mismatch samples
.param dv=0.4 iref=60u nf=2 wf=0.5
.include buffer.inc
.csparam nf={nf}
.csparam wf={wf}

VDD vdd 0 {vdd}
IREF vdd iref {iref}
XBIAS iref vbn vbp vdd 0 CML_BIAS

* Inputs at CML levels, one buffer with its own ground for the tail current
VHIGH high 0 {vdd}
VLOW low 0 {vdd-dv}
XDUT high low y yn vbn vbp vdd ground CML_BUF_X
VGND ground 0 0

.control
op
let itail = i(vgnd)
let j = itail * 1e3 / (nf * wf)
let swing = v(y) - v(yn)
let vdd_vref = v(vdd) - v(xbias.vref)
let vbn = v(vbn)
let vbp = v(vbp)
echo @@measurements
print j swing itail vdd_vref vbn vbp
echo @@end
.endc
.end
