* CML_BUF_1 chain toggle bench
* swingport/toggle.py puts the corner's header and the extracted cells under
* this line and the run's parameters at the end.
.param iref=60u dv=0.5 cload=2f period=10n edge=20p tstep=100p tstart=80n tstop=120n

* Supply and the bias cell fed by an ideal reference current
VDD vdd 0 {vdd}
IREF vdd iref {iref}
XBIAS iref vbn vbp vdd 0 CML_BIAS

* Ideal clock at the cell's levels
VA a 0 PULSE({vdd} {vdd-dv} 0 {edge} {edge} {period/2-edge} {period})
VAN a_n 0 PULSE({vdd-dv} {vdd} 0 {edge} {edge} {period/2-edge} {period})

* Five stages under test and a sixth as the load of the fifth
XS1 a a_n y1 y1_n vbn vbp vdd 0 CML_BUF_1
XS2 y1 y1_n y2 y2_n vbn vbp vdd 0 CML_BUF_1
XS3 y2 y2_n y3 y3_n vbn vbp vdd 0 CML_BUF_1
XS4 y3 y3_n y4 y4_n vbn vbp vdd 0 CML_BUF_1
XS5 y4 y4_n y5 y5_n vbn vbp vdd 0 CML_BUF_1
XS6 y5 y5_n y6 y6_n vbn vbp vdd 0 CML_BUF_1

* Fixed load on every output
C1 y1 0 {cload}
C1N y1_n 0 {cload}
C2 y2 0 {cload}
C2N y2_n 0 {cload}
C3 y3 0 {cload}
C3N y3_n 0 {cload}
C4 y4 0 {cload}
C4N y4_n 0 {cload}
C5 y5 0 {cload}
C5N y5_n 0 {cload}
C6 y6 0 {cload}
C6N y6_n 0 {cload}

.csparam tstep={tstep}
.csparam tstart={tstart}
.csparam tstop={tstop}

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran $&tstep $&tstop $&tstart $&tstep
let out = v(y5) - v(y5_n)
wrdata wave.txt out
echo @@measurements
let vbn_start = v(vbn)[0]
let vbp_start = v(vbp)[0]
print vbn_start vbp_start
echo @@end
.endc
.end
