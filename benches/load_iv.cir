* Load I-V at one tail finger's current
.param dv=0.4 vbp=0.5
.include load.inc

VDD vdd 0 {vdd}
VBP vbp 0 {vbp}
VOUT out 0 {vdd-dv}
XLOAD out vbp vdd LOAD

.control
set wr_singlescale
set wr_vecnames
dc vbp 0 1.32 2m
let iload = i(vout)
wrdata gate.txt iload
dc vout 0 1.32 1m
let iload = i(vout)
wrdata drop.txt iload
.endc
.end
