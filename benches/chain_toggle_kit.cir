* sg13g2_buf_1 chain toggle bench
* swingport/toggle.py puts the corner's header and the kit's standard-cell
* netlist under this line and the run's parameters at the end.
.param cload=2f period=10n edge=20p tstep=100p tstart=80n tstop=120n

VDD vdd 0 {vdd}

* Ideal clock between the rails
VA a 0 PULSE(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})

* Five stages under test and a sixth as the load of the fifth
X1 x1 a vdd 0 sg13g2_buf_1
X2 x2 x1 vdd 0 sg13g2_buf_1
X3 x3 x2 vdd 0 sg13g2_buf_1
X4 x4 x3 vdd 0 sg13g2_buf_1
X5 x5 x4 vdd 0 sg13g2_buf_1
X6 x6 x5 vdd 0 sg13g2_buf_1

* Fixed load on every output
C1 x1 0 {cload}
C2 x2 0 {cload}
C3 x3 0 {cload}
C4 x4 0 {cload}
C5 x5 0 {cload}
C6 x6 0 {cload}

.csparam tstep={tstep}
.csparam tstart={tstart}
.csparam tstop={tstop}

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran $&tstep $&tstop $&tstart $&tstep
let out = v(x5)
wrdata wave.txt out
echo @@measurements
let vsupply = v(vdd)[0]
print vsupply
echo @@end
.endc
.end
