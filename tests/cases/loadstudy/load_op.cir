* Load current at one drop, for the two-point hand calculation
.param dv=0.4 vbp=0.5
.include load.inc

VDD vdd 0 {vdd}
VBP vbp 0 {vbp}
VOUT out 0 {vdd-dv}
XLOAD out vbp vdd LOAD

.control
op
let iload = i(vout)
echo @@measurements
print iload
echo @@end
.endc
.end
