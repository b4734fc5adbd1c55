* CML buffer chain for the device study
* study_buffer.spice (the buffer at its finger count) and study_source.spice
* (the bit pattern) are written beside the deck by swingport/study.py, and
* vbn and vbp come from the replicas of study_steer.cir at the same point.
.param vbn=0.75 vbp=0.37 cload=2f ctrue=0 ccomp=0 bit=1n tstart=15n tstop=150n
.include study_buffer.spice
.include study_source.spice

VDD vdd 0 {vdd}
VBN vbn 0 {vbn}
VBP vbp 0 {vbp}

* Five stages, each returning its tail current through its own source
XS1 a a_n y1 y1_n vbn vbp vdd g1 STUDY_BUF
VG1 g1 0 0
XS2 y1 y1_n y2 y2_n vbn vbp vdd g2 STUDY_BUF
VG2 g2 0 0
XS3 y2 y2_n y3 y3_n vbn vbp vdd g3 STUDY_BUF
VG3 g3 0 0
XS4 y3 y3_n y4 y4_n vbn vbp vdd g4 STUDY_BUF
VG4 g4 0 0
XS5 y4 y4_n y5 y5_n vbn vbp vdd g5 STUDY_BUF
VG5 g5 0 0

* Fixed load and wiring on every output
C1 y1 0 {cload+ctrue}
C1N y1_n 0 {cload+ccomp}
C2 y2 0 {cload+ctrue}
C2N y2_n 0 {cload+ccomp}
C3 y3 0 {cload+ctrue}
C3N y3_n 0 {cload+ccomp}
C4 y4 0 {cload+ctrue}
C4N y4_n 0 {cload+ccomp}
C5 y5 0 {cload+ctrue}
C5N y5_n 0 {cload+ccomp}

.csparam tstep={bit/20}
.csparam tstart={tstart}
.csparam tstop={tstop}

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran $&tstep $&tstop $&tstart $&tstep
meas tran itail4 avg i(vg4) from=$&tstart to=$&tstop
let diff4 = v(y4) - v(y4_n)
wrdata eye.txt diff4
echo @@measurements
print itail4
echo @@end
.endc
.end
