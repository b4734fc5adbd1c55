* sg13g2_buf_1 chain for the device study
* study_source.spice (the bit pattern) is written beside the deck by
* swingport/study.py.
.param cload=2f bit=1n tstart=15n tstop=150n mstart=16n mstop=143n
.include sg13g2_stdcell.spice
.include study_source.spice

VDD vdd 0 {vdd}
VDD4 vdd4 0 {vdd}

* Five stages; the fourth draws from its own supply
X1 x1 a vdd 0 sg13g2_buf_1
X2 x2 x1 vdd 0 sg13g2_buf_1
X3 x3 x2 vdd 0 sg13g2_buf_1
X4 x4 x3 vdd4 0 sg13g2_buf_1
X5 x5 x4 vdd 0 sg13g2_buf_1

* Fixed load on every output
C1 x1 0 {cload}
C2 x2 0 {cload}
C3 x3 0 {cload}
C4 x4 0 {cload}
C5 x5 0 {cload}

.csparam tstep={bit/20}
.csparam tstart={tstart}
.csparam tstop={tstop}
.csparam mstart={mstart}
.csparam mstop={mstop}

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran $&tstep $&tstop $&tstart $&tstep
meas tran isupply4 avg i(vdd4) from=$&mstart to=$&mstop
let out4 = v(x4)
wrdata eye.txt out4
let isupply4 = -isupply4
echo @@measurements
print isupply4
echo @@end
.endc
.end
