* Load settling of one stage driving the next
.param dv=0.4 vbp=0.5 ifinger=30u cextra=2f trise=20p
.include load.inc

VDD vdd 0 {vdd}
VBP vbp 0 {vbp}

* Input step between the CML levels
VA a 0 pulse({vdd-dv} {vdd} 100p {trise} {trise} 400p 1n)
VAN an 0 pulse({vdd} {vdd-dv} 100p {trise} {trise} 400p 1n)

* Stage under test with an ideal tail, loads on both sides
XA y_n a common 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XB y an common 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
ITAIL common 0 {ifinger}
XLY y vbp vdd LOAD
XLN y_n vbp vdd LOAD

* Next stage as the load (FO1) and the extra capacitance
XC z_n y next 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XD z y_n next 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
INEXT next 0 {ifinger}
XLZ z vbp vdd LOAD
XLZN z_n vbp vdd LOAD
CY y 0 {cextra}
CYN y_n 0 {cextra}

.control
set wr_singlescale
set wr_vecnames
tran 0.5p 1.1n
let out = v(y) - v(y_n)
wrdata step.txt out
.endc
.end
