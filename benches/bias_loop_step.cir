* CML_BIAS step response with CML_BUF_1 loads
* IREF and dV come from the sizing table; the stepped net and the times from swingport/loop.py
.param dv=0.5 iref=60u
.param on_vbn=1 on_vbp=0 size_vbn=0 size_vbp=0 vstep=10m
.param tstart=5n trise=0.05n tstop=100n tmax=25p
.csparam vstep={vstep} tstop={tstop} tmax={tmax}

* Tight tolerances, because the overshoot is tens of uV on a net near 0.7 V
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

* Supply, input levels and the bias
VDD vdd 0 {vdd}
VHIGH high 0 {vdd}
VLOW low 0 {vdd-dv}
IREF vdd iref {iref}
XBIAS iref vbn vbp vdd 0 CML_BIAS

* Loads, one instance line each
.include loads.spice

* Current steps into VBN and VBP. The operating point takes the DC value,
* which is the state after the step; the transient starts from the PWL's 0.
ISTEPN 0 vbn dc {on_vbn*size_vbn} pwl(0 0 {tstart} 0 {tstart+trise} {on_vbn*size_vbn})
ISTEPP 0 vbp dc {on_vbp*size_vbp} pwl(0 0 {tstart} 0 {tstart+trise} {on_vbp*size_vbp})

.control
* Size each step from the net's closed-loop resistance, so that it moves by vstep
tf v(vbn) istepn
let size = vstep / abs(transfer_function)
set size_vbn = "$&size"
tf v(vbp) istepp
let size = vstep / abs(transfer_function)
set size_vbp = "$&size"
alterparam size_vbn = $size_vbn
alterparam size_vbp = $size_vbp
reset

* Step, then the operating point after it
tran $&tmax $&tstop 0 $&tmax
wrdata step.txt v(vbn) v(vbp)
op
let vbn_final = v(vbn)
let vbp_final = v(vbp)
echo @@measurements
print vbn_final vbp_final
echo istep_vbn = $size_vbn
echo istep_vbp = $size_vbp
echo @@end
.endc
.end
