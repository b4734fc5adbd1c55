* Latch hold testbench of the feasibility map
* feasibility_cells.spice is written beside the deck by swingport/feasibility.py.
* VBN and VBP are the values that the ideal replica loops of
* feasibility_op.cir find at the same point, held fixed here because the
* ideal loops make the transient stiff.
.param j=0.06 dv=0.4 nf=2 wf=0.5 l=0.13 pw=0.5 pl=0.13 rw=0.5 rl=32.1
.param vbn=0.7 vbp=0.7 cload=2f bit=200p edge=40p
.param tcapture=1n tsettle=1.6n ttoggle=2n tstop=6n
.include feasibility_cells.spice

VDD vdd 0 {vdd}
VBN vbn 0 {vbn}
VBP vbp 0 {vbp}

* Clock high to capture, then low to the end, through a buffer
VCK ck 0 PWL(0 {vdd} {tcapture} {vdd} {tcapture+edge} {vdd-dv})
VCKN ckn 0 PWL(0 {vdd-dv} {tcapture} {vdd-dv} {tcapture+edge} {vdd})
XCKD ck ckn c cn vbn vbp vdd 0 STK_BUF

* Latch 1 captures a 1 and latch 2 a 0. Both data inputs then toggle at the
* bit rate, each starting against the stored value.
VD1 d1 0 PULSE({vdd} {vdd-dv} {ttoggle} {edge} {edge} {bit-edge} {2*bit})
VD1N d1n 0 PULSE({vdd-dv} {vdd} {ttoggle} {edge} {edge} {bit-edge} {2*bit})
XD1 d1 d1n e1 e1n vbn vbp vdd 0 STK_BUF
VD2 d2 0 PULSE({vdd-dv} {vdd} {ttoggle} {edge} {edge} {bit-edge} {2*bit})
VD2N d2n 0 PULSE({vdd} {vdd-dv} {ttoggle} {edge} {edge} {bit-edge} {2*bit})
XD2 d2 d2n e2 e2n vbn vbp vdd 0 STK_BUF

XL1 c cn e1 e1n q1 q1n vbn vbp vdd 0 STK_LAT
XL2 c cn e2 e2n q2 q2n vbn vbp vdd 0 STK_LAT

* Next stage and a fixed load on every driven node
XN1 q1 q1n z1 z1n vbn vbp vdd 0 STK_BUF
XN2 q2 q2n z2 z2n vbn vbp vdd 0 STK_BUF
CQ1 q1 0 {cload}
CQ1N q1n 0 {cload}
CQ2 q2 0 {cload}
CQ2N q2n 0 {cload}
CE1 e1 0 {cload}
CE1N e1n 0 {cload}
CE2 e2 0 {cload}
CE2N e2n 0 {cload}
CC c 0 {cload}
CCN cn 0 {cload}

.csparam tstep={bit/40}
.csparam tstop={tstop}
.csparam tcapture={tcapture}
.csparam tsettle={tsettle}
.csparam ttoggle={ttoggle}
.csparam tdata={ttoggle+2*bit}
.csparam tsettled={ttoggle+0.9*bit}

.control
tran $&tstep $&tstop
let stored1 = v(q1) - v(q1n)
let stored2 = v(q2n) - v(q2)
let data1 = v(e1) - v(e1n)
meas tran captured1 find stored1 at=$&tcapture
meas tran captured2 find stored2 at=$&tcapture
meas tran static1 avg stored1 from=$&tsettle to=$&ttoggle
meas tran static2 avg stored2 from=$&tsettle to=$&ttoggle
meas tran least1 min stored1 from=$&ttoggle to=$&tstop
meas tran least2 min stored2 from=$&ttoggle to=$&tstop
meas tran data_pp pp data1 from=$&tdata to=$&tstop
meas tran settled1 find stored1 at=$&tsettled
meas tran settled2 find stored2 at=$&tsettled
echo @@measurements
print captured1 captured2 static1 static2 least1 least2 data_pp settled1 settled2
echo @@end
.endc
.end
