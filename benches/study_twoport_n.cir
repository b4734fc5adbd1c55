* sg13_lv_nmos two-port for the device study
* Four fingers of Wf x L from tech/sizing.toml. The gate is driven through
* rg, the drawn fingers' gate resistance, which the kit's models leave out
* with rfmode=0.
.param vgs=0.7 vds=0.3 rg=1m rfmode=0 fingers=4 wf=0.5 l=0.13

VD d 0 {vds} ac 0
VG gx 0 {vgs} ac 1
RG gx g {rg}
XM d g 0 0 sg13_lv_nmos w={wf*1u} l={l*1u} ng=1 m={fingers} rfmode={rfmode}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
op
let id = -i(vd)
* Read gm and the whole gate capacitance, overlaps included
let gm = @n.xm.nsg13_lv_nmos[gm]
let cgg = @n.xm.nsg13_lv_nmos[cgg] + @n.xm.nsg13_lv_nmos[cgsol] + @n.xm.nsg13_lv_nmos[cgdol]
echo @@measurements
print id gm cgg
echo @@end

* Drive the gate with the drain shorted
ac dec 20 1e8 1e13
let y11 = -i(vg)
let y21 = -i(vd)
wrdata port1.txt y11 y21

* Drive the drain with the gate shorted
alter @vg[acmag]=0
alter @vd[acmag]=1
ac dec 20 1e8 1e13
let y12 = -i(vg)
let y22 = -i(vd)
wrdata port2.txt y12 y22
.endc
.end
