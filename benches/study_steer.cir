* Bias, steering and common-mode test of the study buffer
* study_buffer.spice is written beside the deck by swingport/study.py. The
* ideal bias is CML_BIAS with ideal amplifiers and reference: VBN holds a
* one-finger replica of the stack, fed Wf x J, at VDD - dV, and VBP holds
* the output of a one-finger half buffer at VDD - dV.
.param dv=0.4 j=0.05 wf=0.5 drop=0.05
.include study_buffer.spice

VDD vdd 0 {vdd}
VREF vref 0 {vdd-dv}

* Ideal bias
IREP vdd ntop {j*wf*1e-3}
XREP ntop vbn vdd 0 STUDY_STACK
BVBN vbn 0 V = 0.75 + 0.75*tanh(200*(v(ntop) - v(vref)))
XHALF ptop vbp vbn vdd 0 STUDY_HALF
BVBP vbp 0 V = 0.35 + 0.85*tanh(200*(v(ptop) - v(vref)))

* A driver with ideal inputs, the buffer under test and its load
VIN a 0 {vdd}
VINN a_n 0 {vdd-dv}
XDRV a a_n d d_n vbn vbp vdd 0 STUDY_BUF
XDUT d d_n y y_n vbn vbp vdd gdut STUDY_BUF
VGDUT gdut 0 0
XLOAD y y_n z z_n vbn vbp vdd 0 STUDY_BUF

* Buffers with ideal inputs at the top and the foot of the common-mode range
VTOP t 0 {vdd}
VTOPN t_n 0 {vdd-dv}
XTOP t t_n yt yt_n vbn vbp vdd gtop STUDY_BUF
VGTOP gtop 0 0
VFOOT f 0 {vdd-drop}
VFOOTN f_n 0 {vdd-drop-dv}
XFOOT f f_n yf yf_n vbn vbp vdd gfoot STUDY_BUF
VGFOOT gfoot 0 0

.control
op
let on = i(v.xdut.vsense_a)
let off = i(v.xdut.vsense_a_n)
let steering = on / (on + off)
let i_dut = i(vgdut)
let i_top = i(vgtop)
let i_foot = i(vgfoot)
let high_in = v(d)
let low_in = v(d_n)
let swing = v(y) - v(y_n)
let tail_vds = v(xdut.tail)
let tail_vdsat = @n.xdut.xmt.nsg13_lv_nmos[vdss]
let tail_margin = tail_vds - tail_vdsat
let vbn = v(vbn)
let vbp = v(vbp)
let ntop_error = v(ntop) - v(vref)
let ptop_error = v(ptop) - v(vref)
echo @@measurements
print steering i_dut i_top i_foot high_in low_in swing tail_vds tail_vdsat tail_margin vbn vbp ntop_error ptop_error
echo @@end
.endc
.end
