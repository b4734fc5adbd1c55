* sg13_lv_pmos drain current against gate voltage for the device study
.param vds=0.3 fingers=4 wf=0.5 l=0.13

VD d 0 {-vds}
VG g 0 0
XM d g 0 0 sg13_lv_pmos w={wf*1u} l={l*1u} ng=1 m={fingers}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
dc VG 0 -2.5 -0.002
let id = i(vd)
wrdata iv.txt id
.endc
.end
