* CML_BIAS loop gain testbench

VDD vdd 0 {vdd}
IREF vdd iref {iref}
VHIGH high 0 {vdd}
VLOW low 0 {vdd-dv}

* The loop is opened at one replica gate, where INJ drives the test signal
XBIAS iref vbn vbp vdd 0 inj CML_BIAS
VINJ inj 0 dc 0 ac 1

* Load cells on VBN and VBP
XLOAD high low y yn vbn vbp vdd 0 CML_BUF_1 m={loads}

.control
op
ac dec 40 1k 10g
let loop = -v(xbias.driven)/v(xbias.opened)
let loop_db = db(loop)
let loop_deg = 180 * cph(loop) / pi
meas ac gain_db find loop_db at=1k
meas ac unity_hz when loop_db=0
meas ac phase_deg find loop_deg when loop_db=0
let margin_deg = 180 + phase_deg
echo @@measurements
print gain_db unity_hz margin_deg
echo @@end
.endc
.end
