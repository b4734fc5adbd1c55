* CML_BIAS start-up testbench
.include corner.inc
.include CML_BIAS.spice
.include CML_BUF_1.spice

* Supply ramp and a pMOS reference source from VDD
VDD vdd 0 pwl(0 0 {tramp} {vdd})
ISET sg 0 pwl(0 0 {tdelay} 0 {tdelay+tramp} {iref})
XSD sg sg vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=4
XSM iref sg vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=4
XBIAS iref vbn vbp vdd 0 CML_BIAS

* One buffer as a load, its input at CML levels
XDUT vdd low y yn vbn vbp vdd 0 CML_BUF_1
ELOW low 0 vdd 0 {1-dv/vdd}

* Optional hold of VBN at ground, released THOLD after the ramps
VHOLD hold 0 pwl(0 {hold} {tdelay+tramp+thold} {hold} {tdelay+tramp+thold+1n} 0)
SHOLD vbn 0 hold 0 HOLDSWITCH
.model HOLDSWITCH sw vt=0.5 vh=0.1 ron=100 roff=1e12

.save all @n.xbias.xnt.nsg13_lv_nmos[ids]
.tran {min(tramp/100,5n)} {tdelay+tramp+thold+tsettle} 0 {min(tramp/100,5n)}

.control
run
let last = length(time) - 1
let vbn = v(vbn)[last]
let vbp = v(vbp)[last]
let vref = v(xbias.vref)[last]
let vtop = v(xbias.ntop)[last]
let ireplica = v(@n.xbias.xnt.nsg13_lv_nmos[ids])[last]
let iref = -i(vdd)[last]
let swing = v(y)[last] - v(yn)[last]
let vsupply = v(vdd)[last]
echo @@measurements
print vbn vbp vref vtop ireplica swing vsupply
echo @@end
.endc
.end
