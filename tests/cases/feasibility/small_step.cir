* Small input step of one buffer
* feasibility_cells.spice is written beside the deck by the test. The pair
* sits at the middle of the CML levels with step between its gates, and
* VBN and VBP are those of the operating point at the same J and dV.
.param j=0.06 dv=0.4 nf=2 wf=0.5 l=0.13 pw=0.5 pl=0.13 rw=0.5 rl=32.1
.param vbn=0.79 vbp=0.59 step=0.01
.include feasibility_cells.spice

VDD vdd 0 {vdd}
VBN vbn 0 {vbn}
VBP vbp 0 {vbp}
VA a 0 {vdd - dv/2 + step/2}
VAN an 0 {vdd - dv/2 - step/2}
XB a an y yn vbn vbp vdd 0 STK_BUF

.control
op
let on = i(v.xb.vsa)
let off = i(v.xb.vsan)
let gm_on = @n.xb.xma.nsg13_lv_nmos[gm]
let gm_off = @n.xb.xman.nsg13_lv_nmos[gm]
let tail_vds = v(xb.tail)
let tail_vdss = @n.xb.xmt.nsg13_lv_nmos[vdss]
let tail_vsat = @n.xb.xmt.nsg13_lv_nmos[vsat]
echo @@measurements
print on off gm_on gm_off tail_vds tail_vdss tail_vsat
echo @@end
.endc
.end
