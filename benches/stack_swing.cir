* Swing of one-level and stacked cells testbench

VDD vdd 0 {vdd}
IREF vdd iref {iref}
XBIAS iref vbn vbp vdd 0 CML_BIAS
VHIGH high 0 {vdd}
VLOW low 0 {vdd-dv}

* Buffer as planned, without the level device
.subckt PLAIN_BUF A A_N Y Y_N VBN VBP VDD VSS
XMT tail VBN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XMA Y_N A tail VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XMB Y A_N tail VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XLY Y VBP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2
XLN Y_N VBP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2
.ends PLAIN_BUF

* AND2-like stack, Y = A & B, the A pair over the true side of the B pair
.subckt AND2_STACK A A_N B B_N Y Y_N VBN VBP VDD VSS
XMT tail VBN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XMB mid B tail VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XMBN Y B_N tail VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XMA Y_N A mid VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XMAN Y A_N mid VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XLY Y VBP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2
XLN Y_N VBP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2
.ends AND2_STACK

* Every cell with A high, and the AND2 in its four input states
.subckt CELLS VBN VBP VDD HIGH LOW
XBUF HIGH LOW b1 b1n VBN VBP VDD 0 CML_BUF_1
XPLAIN HIGH LOW p1 p1n VBN VBP VDD 0 PLAIN_BUF
XAND11 HIGH LOW HIGH LOW a11 a11n VBN VBP VDD 0 AND2_STACK
XAND10 HIGH LOW LOW HIGH a10 a10n VBN VBP VDD 0 AND2_STACK
XAND01 LOW HIGH HIGH LOW a01 a01n VBN VBP VDD 0 AND2_STACK
XAND00 LOW HIGH LOW HIGH a00 a00n VBN VBP VDD 0 AND2_STACK
.ends CELLS

* Cells on VBP from CML_BIAS, whose replica is the tallest stack
XTALL vbn vbp vdd high low CELLS

* Cells on VBP from a one-level replica under an ideal amplifier
XRL p1top vbp1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2
XRS p1top vdd p1s 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XRT p1s vbn 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
EAMP vbp1 0 p1top xbias.vref 100
XONE vbn vbp1 vdd high low CELLS

.control
op
let dv_ref = v(vdd) - v(xbias.vref)
let vbp_tall = v(vbp)
let vbp_one = v(vbp1)
let ireplica = @n.xbias.xnt.nsg13_lv_nmos[ids]
let swing_buf_tall = v(xtall.b1) - v(xtall.b1n)
let swing_plain_tall = v(xtall.p1) - v(xtall.p1n)
let swing_and11_tall = v(xtall.a11) - v(xtall.a11n)
let swing_and10_tall = v(xtall.a10n) - v(xtall.a10)
let swing_and01_tall = v(xtall.a01n) - v(xtall.a01)
let swing_and00_tall = v(xtall.a00n) - v(xtall.a00)
let swing_buf_one = v(xone.b1) - v(xone.b1n)
let swing_plain_one = v(xone.p1) - v(xone.p1n)
let swing_and11_one = v(xone.a11) - v(xone.a11n)
let swing_and10_one = v(xone.a10n) - v(xone.a10)
let swing_and01_one = v(xone.a01n) - v(xone.a01)
let swing_and00_one = v(xone.a00n) - v(xone.a00)
let itail_buf = @n.xtall.xbuf.xmt.nsg13_lv_nmos[ids]
let itail_plain = @n.xtall.xplain.xmt.nsg13_lv_nmos[ids]
let itail_and11 = @n.xtall.xand11.xmt.nsg13_lv_nmos[ids]
let itail_and10 = @n.xtall.xand10.xmt.nsg13_lv_nmos[ids]
let itail_and01 = @n.xtall.xand01.xmt.nsg13_lv_nmos[ids]
let itail_and00 = @n.xtall.xand00.xmt.nsg13_lv_nmos[ids]
echo @@measurements
print dv_ref vbp_tall vbp_one ireplica
print swing_buf_tall swing_plain_tall swing_and11_tall swing_and10_tall swing_and01_tall swing_and00_tall
print swing_buf_one swing_plain_one swing_and11_one swing_and10_one swing_and01_one swing_and00_one
print itail_buf itail_plain itail_and11 itail_and10 itail_and01 itail_and00
echo @@end
.endc
.end
