* CML_BIAS start-up testbench
* Defaults for sign-off; a run table gives its own values, which come later and win
.param dv=0.5 iref=60u tramp=100n tdelay=0 thold=2u tsettle=3u hold=1

* Supply ramp and a pMOS reference source from VDD. The source is the one of
* bias_iref.cir: its long gates and low overdrive keep it within 2% of ISET
* with the IREF pin near 0.65 V at ss.
VDD vdd 0 pwl(0 0 {tramp} {vdd})
ISET sg 0 pwl(0 0 {tdelay} 0 {tdelay+tramp} {iref})
XSD sg sg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=16
XSM isource sg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=16
VSOURCE isource iref 0
XBIAS iref vbn vbp vdd 0 CML_BIAS

* One buffer as a load, its input at CML levels
XDUT vdd low y yn vbn vbp vdd gdut CML_BUF_1
VGDUT gdut 0 0
ELOW low 0 vdd 0 {1-dv/vdd}

* Optional hold of VBN at ground, released THOLD after the ramps
VHOLD hold 0 pwl(0 {hold} {tdelay+tramp+thold} {hold} {tdelay+tramp+thold+1n} 0)
SHOLD vbn 0 hold 0 HOLDSWITCH
.model HOLDSWITCH sw vt=0.5 vh=0.1 ron=100 roff=1e12

.tran {min(tramp/100,5n)} {tdelay+tramp+thold+tsettle} 0 {min(tramp/100,5n)}

.control
run
let last = length(time) - 1
let vbn = v(vbn)[last]
let vbp = v(vbp)[last]
let vref = v(xbias.vref)[last]
let vtop = v(xbias.ntop)[last]
let itail = i(vgdut)[last]
* J over the tail width of CML_BUF_1, nf x Wf = 2 x 0.5 um
let j = itail * 1e3 / 1.0
* The buffer has the nf of CML_BIAS, so a started loop runs its tail at the
* current that the source delivers
let isupplied = i(vsource)[last]
let tracking = itail / isupplied
let swing = v(y)[last] - v(yn)[last]
let vsupply = v(vdd)[last]
echo @@measurements
print vbn vbp vref vtop itail j isupplied tracking swing vsupply
echo @@end
.endc
.end
