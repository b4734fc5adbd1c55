* Feasibility operating point of the stacked cells
* feasibility_cells.spice (the buffer, AND2 and latch stacks, the load and
* the one-finger replicas, written from tech/sizing.toml by
* swingport/feasibility.py) is placed beside the deck. The bias is ideal:
* VBN holds a one-finger replica of the tallest stack, fed Wf x J, at VDD - dV,
* and VBP holds the output of a one-finger half cell at VDD - dV.
.param j=0.06 dv=0.4 nf=2 wf=0.5 l=0.13 pw=0.5 pl=0.13 rw=0.5 rl=32.1 drop=0.05
.include feasibility_cells.spice

VDD vdd 0 {vdd}
VREF vref 0 {vdd-dv}

* Ideal CML levels, and the same levels moved down to the lowest output 1
VHI hi 0 {vdd}
VLO lo 0 {vdd-dv}
VFHI fhi 0 {vdd-drop}
VFLO flo 0 {vdd-drop-dv}

* Ideal bias
IREP vdd ntop {j*wf*1e-3}
XREP ntop vbn vdd 0 STK_STACK
BVBN vbn 0 V = 0.75 + 0.75*tanh(200*(v(ntop) - v(vref)))
XHALF ptop vbp vbn vdd 0 STK_HALF
BVBP vbp 0 V = 0.35 + 0.85*tanh(200*(v(ptop) - v(vref)))

* Buffers driven by a buffer with ideal inputs (A = 1, A = 0)
XB1D hi lo b1a b1an vbn vbp vdd 0 STK_BUF
XB1 b1a b1an b1y b1yn vbn vbp vdd gb1 STK_BUF
VGB1 gb1 0 0
XB0D lo hi b0a b0an vbn vbp vdd 0 STK_BUF
XB0 b0a b0an b0y b0yn vbn vbp vdd gb0 STK_BUF
VGB0 gb0 0 0

* AND2 in its four states (AB), each input from its own buffer
XA11A hi lo a11a a11an vbn vbp vdd 0 STK_BUF
XA11B hi lo a11b a11bn vbn vbp vdd 0 STK_BUF
XA11 a11a a11an a11b a11bn a11y a11yn vbn vbp vdd ga11 STK_AND2
VGA11 ga11 0 0
XA10A hi lo a10a a10an vbn vbp vdd 0 STK_BUF
XA10B lo hi a10b a10bn vbn vbp vdd 0 STK_BUF
XA10 a10a a10an a10b a10bn a10y a10yn vbn vbp vdd ga10 STK_AND2
VGA10 ga10 0 0
XA01A lo hi a01a a01an vbn vbp vdd 0 STK_BUF
XA01B hi lo a01b a01bn vbn vbp vdd 0 STK_BUF
XA01 a01a a01an a01b a01bn a01y a01yn vbn vbp vdd ga01 STK_AND2
VGA01 ga01 0 0
XA00A lo hi a00a a00an vbn vbp vdd 0 STK_BUF
XA00B lo hi a00b a00bn vbn vbp vdd 0 STK_BUF
XA00 a00a a00an a00b a00bn a00y a00yn vbn vbp vdd ga00 STK_AND2
VGA00 ga00 0 0

* Latch transparent (CLK = 1) with D = 1 and D = 0, and holding (CLK = 0)
* a 1 against D = 0 and a 0 against D = 1, clock and data from buffers
XLT1C hi lo lt1c lt1cn vbn vbp vdd 0 STK_BUF
XLT1D hi lo lt1d lt1dn vbn vbp vdd 0 STK_BUF
XLT1 lt1c lt1cn lt1d lt1dn lt1q lt1qn vbn vbp vdd glt1 STK_LAT
VGLT1 glt1 0 0
XLT0C hi lo lt0c lt0cn vbn vbp vdd 0 STK_BUF
XLT0D lo hi lt0d lt0dn vbn vbp vdd 0 STK_BUF
XLT0 lt0c lt0cn lt0d lt0dn lt0q lt0qn vbn vbp vdd glt0 STK_LAT
VGLT0 glt0 0 0
XLH1C hck hckn lh1c lh1cn vbn vbp vdd 0 STK_BUF
XLH1D sup opp lh1d lh1dn vbn vbp vdd 0 STK_BUF
XLH1 lh1c lh1cn lh1d lh1dn lh1q lh1qn vbn vbp vdd glh1 STK_LAT
VGLH1 glh1 0 0
XLH0C hck hckn lh0c lh0cn vbn vbp vdd 0 STK_BUF
XLH0D opp sup lh0d lh0dn vbn vbp vdd 0 STK_BUF
XLH0 lh0c lh0cn lh0d lh0dn lh0q lh0qn vbn vbp vdd glh0 STK_LAT
VGLH0 glh0 0 0

* Every cell and state with ideal inputs at the top (t) and the foot (f) of
* the input levels, for J and the tail's V_DS margin
XJBT hi lo jbty jbtyn vbn vbp vdd gjbt STK_BUF
VGJBT gjbt 0 0
XJBF fhi flo jbfy jbfyn vbn vbp vdd gjbf STK_BUF
VGJBF gjbf 0 0
XJA11T hi lo hi lo ja11ty ja11tyn vbn vbp vdd gja11t STK_AND2
VGJA11T gja11t 0 0
XJA11F fhi flo fhi flo ja11fy ja11fyn vbn vbp vdd gja11f STK_AND2
VGJA11F gja11f 0 0
XJA10T hi lo lo hi ja10ty ja10tyn vbn vbp vdd gja10t STK_AND2
VGJA10T gja10t 0 0
XJA10F fhi flo flo fhi ja10fy ja10fyn vbn vbp vdd gja10f STK_AND2
VGJA10F gja10f 0 0
XJA01T lo hi hi lo ja01ty ja01tyn vbn vbp vdd gja01t STK_AND2
VGJA01T gja01t 0 0
XJA01F flo fhi fhi flo ja01fy ja01fyn vbn vbp vdd gja01f STK_AND2
VGJA01F gja01f 0 0
XJA00T lo hi lo hi ja00ty ja00tyn vbn vbp vdd gja00t STK_AND2
VGJA00T gja00t 0 0
XJA00F flo fhi flo fhi ja00fy ja00fyn vbn vbp vdd gja00f STK_AND2
VGJA00F gja00f 0 0
XJLT1T hi lo hi lo jlt1tq jlt1tqn vbn vbp vdd gjlt1t STK_LAT
VGJLT1T gjlt1t 0 0
XJLT1F fhi flo fhi flo jlt1fq jlt1fqn vbn vbp vdd gjlt1f STK_LAT
VGJLT1F gjlt1f 0 0
XJLT0T hi lo lo hi jlt0tq jlt0tqn vbn vbp vdd gjlt0t STK_LAT
VGJLT0T gjlt0t 0 0
XJLT0F fhi flo flo fhi jlt0fq jlt0fqn vbn vbp vdd gjlt0f STK_LAT
VGJLT0F gjlt0f 0 0
XJLH1T hck hckn sup opp jlh1tq jlh1tqn vbn vbp vdd gjlh1t STK_LAT
VGJLH1T gjlh1t 0 0
XJLH1F fhck fhckn fsup fopp jlh1fq jlh1fqn vbn vbp vdd gjlh1f STK_LAT
VGJLH1F gjlh1f 0 0
XJLH0T hck hckn opp sup jlh0tq jlh0tqn vbn vbp vdd gjlh0t STK_LAT
VGJLH0T gjlh0t 0 0
XJLH0F fhck fhckn fopp fsup jlh0fq jlh0fqn vbn vbp vdd gjlh0f STK_LAT
VGJLH0F gjlh0f 0 0

* Clock and data of the holding latches, swept by VSET. From 0 to 1 the
* clock falls while the data holds the value to be stored, and from 1 to 2
* the data moves to its opposite. Every sweep point starts from the one
* before, so each latch keeps its state where it still can. Steps of 0.25
* let Newton jump to the other state where a latch still holds, so the
* sweep takes steps of 0.02. The figures are read at the last point.
VSET set 0 0
BHCK hck 0 V = {vdd} - {dv}*min(v(set), 1)
BHCKN hckn 0 V = {vdd} - {dv} + {dv}*min(v(set), 1)
BFHCK fhck 0 V = {vdd} - {drop} - {dv}*min(v(set), 1)
BFHCKN fhckn 0 V = {vdd} - {drop} - {dv} + {dv}*min(v(set), 1)
BSUP sup 0 V = {vdd} - {dv}*max(v(set) - 1, 0)
BOPP opp 0 V = {vdd} - {dv} + {dv}*max(v(set) - 1, 0)
BFSUP fsup 0 V = {vdd} - {drop} - {dv}*max(v(set) - 1, 0)
BFOPP fopp 0 V = {vdd} - {drop} - {dv} + {dv}*max(v(set) - 1, 0)

.control
dc vset 0 2 0.02

* Bias
let vbn = (v(vbn))[100]
let vbp = (v(vbp))[100]
let ntop_error = (v(ntop) - v(vref))[100]
let ptop_error = (v(ptop) - v(vref))[100]
let resistor_current = (i(v.xhalf.vsr))[100]
let replica_current = (i(v.xhalf.vsl))[100]

* Branch currents, tail current and output of every driven cell
let b1_a = (i(v.xb1.vsa))[100]
let b1_an = (i(v.xb1.vsan))[100]
let b1_tail = (i(vgb1))[100]
let b1_out = (v(b1y) - v(b1yn))[100]
let b0_a = (i(v.xb0.vsa))[100]
let b0_an = (i(v.xb0.vsan))[100]
let b0_tail = (i(vgb0))[100]
let b0_out = (v(b0y) - v(b0yn))[100]
let b1_drive = (v(b1a) - v(b1an))[100]
let b0_drive = (v(b0a) - v(b0an))[100]
let a11_a = (i(v.xa11.vsa))[100]
let a11_an = (i(v.xa11.vsan))[100]
let a11_b = (i(v.xa11.vsb))[100]
let a11_bn = (i(v.xa11.vsbn))[100]
let a11_tail = (i(vga11))[100]
let a11_out = (v(a11y) - v(a11yn))[100]
let a10_a = (i(v.xa10.vsa))[100]
let a10_an = (i(v.xa10.vsan))[100]
let a10_b = (i(v.xa10.vsb))[100]
let a10_bn = (i(v.xa10.vsbn))[100]
let a10_tail = (i(vga10))[100]
let a10_out = (v(a10y) - v(a10yn))[100]
let a01_a = (i(v.xa01.vsa))[100]
let a01_an = (i(v.xa01.vsan))[100]
let a01_b = (i(v.xa01.vsb))[100]
let a01_bn = (i(v.xa01.vsbn))[100]
let a01_tail = (i(vga01))[100]
let a01_out = (v(a01y) - v(a01yn))[100]
let a00_a = (i(v.xa00.vsa))[100]
let a00_an = (i(v.xa00.vsan))[100]
let a00_b = (i(v.xa00.vsb))[100]
let a00_bn = (i(v.xa00.vsbn))[100]
let a00_tail = (i(vga00))[100]
let a00_out = (v(a00y) - v(a00yn))[100]
let lt1_c = (i(v.xlt1.vsc))[100]
let lt1_cn = (i(v.xlt1.vscn))[100]
let lt1_d = (i(v.xlt1.vsd))[100]
let lt1_dn = (i(v.xlt1.vsdn))[100]
let lt1_h = (i(v.xlt1.vsh))[100]
let lt1_hn = (i(v.xlt1.vshn))[100]
let lt1_tail = (i(vglt1))[100]
let lt1_out = (v(lt1q) - v(lt1qn))[100]
let lt0_c = (i(v.xlt0.vsc))[100]
let lt0_cn = (i(v.xlt0.vscn))[100]
let lt0_d = (i(v.xlt0.vsd))[100]
let lt0_dn = (i(v.xlt0.vsdn))[100]
let lt0_h = (i(v.xlt0.vsh))[100]
let lt0_hn = (i(v.xlt0.vshn))[100]
let lt0_tail = (i(vglt0))[100]
let lt0_out = (v(lt0q) - v(lt0qn))[100]
let lh1_c = (i(v.xlh1.vsc))[100]
let lh1_cn = (i(v.xlh1.vscn))[100]
let lh1_d = (i(v.xlh1.vsd))[100]
let lh1_dn = (i(v.xlh1.vsdn))[100]
let lh1_h = (i(v.xlh1.vsh))[100]
let lh1_hn = (i(v.xlh1.vshn))[100]
let lh1_tail = (i(vglh1))[100]
let lh1_out = (v(lh1q) - v(lh1qn))[100]
let lh0_c = (i(v.xlh0.vsc))[100]
let lh0_cn = (i(v.xlh0.vscn))[100]
let lh0_d = (i(v.xlh0.vsd))[100]
let lh0_dn = (i(v.xlh0.vsdn))[100]
let lh0_h = (i(v.xlh0.vsh))[100]
let lh0_hn = (i(v.xlh0.vshn))[100]
let lh0_tail = (i(vglh0))[100]
let lh0_out = (v(lh0q) - v(lh0qn))[100]

* Tail current, V_DS, V_DSAT (PSP's vdss) and gds at both ends of the levels
let jbt_tail = (i(vgjbt))[100]
let jbt_vds = (v(xjbt.tail))[100]
let jbt_vdsat = @n.xjbt.xmt.nsg13_lv_nmos[vdss]
let jbt_gds = @n.xjbt.xmt.nsg13_lv_nmos[gds]
let jbf_tail = (i(vgjbf))[100]
let jbf_vds = (v(xjbf.tail))[100]
let jbf_vdsat = @n.xjbf.xmt.nsg13_lv_nmos[vdss]
let jbf_gds = @n.xjbf.xmt.nsg13_lv_nmos[gds]
let ja11t_tail = (i(vgja11t))[100]
let ja11t_vds = (v(xja11t.tail))[100]
let ja11t_vdsat = @n.xja11t.xmt.nsg13_lv_nmos[vdss]
let ja11t_gds = @n.xja11t.xmt.nsg13_lv_nmos[gds]
let ja11f_tail = (i(vgja11f))[100]
let ja11f_vds = (v(xja11f.tail))[100]
let ja11f_vdsat = @n.xja11f.xmt.nsg13_lv_nmos[vdss]
let ja11f_gds = @n.xja11f.xmt.nsg13_lv_nmos[gds]
let ja10t_tail = (i(vgja10t))[100]
let ja10t_vds = (v(xja10t.tail))[100]
let ja10t_vdsat = @n.xja10t.xmt.nsg13_lv_nmos[vdss]
let ja10t_gds = @n.xja10t.xmt.nsg13_lv_nmos[gds]
let ja10f_tail = (i(vgja10f))[100]
let ja10f_vds = (v(xja10f.tail))[100]
let ja10f_vdsat = @n.xja10f.xmt.nsg13_lv_nmos[vdss]
let ja10f_gds = @n.xja10f.xmt.nsg13_lv_nmos[gds]
let ja01t_tail = (i(vgja01t))[100]
let ja01t_vds = (v(xja01t.tail))[100]
let ja01t_vdsat = @n.xja01t.xmt.nsg13_lv_nmos[vdss]
let ja01t_gds = @n.xja01t.xmt.nsg13_lv_nmos[gds]
let ja01f_tail = (i(vgja01f))[100]
let ja01f_vds = (v(xja01f.tail))[100]
let ja01f_vdsat = @n.xja01f.xmt.nsg13_lv_nmos[vdss]
let ja01f_gds = @n.xja01f.xmt.nsg13_lv_nmos[gds]
let ja00t_tail = (i(vgja00t))[100]
let ja00t_vds = (v(xja00t.tail))[100]
let ja00t_vdsat = @n.xja00t.xmt.nsg13_lv_nmos[vdss]
let ja00t_gds = @n.xja00t.xmt.nsg13_lv_nmos[gds]
let ja00f_tail = (i(vgja00f))[100]
let ja00f_vds = (v(xja00f.tail))[100]
let ja00f_vdsat = @n.xja00f.xmt.nsg13_lv_nmos[vdss]
let ja00f_gds = @n.xja00f.xmt.nsg13_lv_nmos[gds]
let jlt1t_tail = (i(vgjlt1t))[100]
let jlt1t_vds = (v(xjlt1t.tail))[100]
let jlt1t_vdsat = @n.xjlt1t.xmt.nsg13_lv_nmos[vdss]
let jlt1t_gds = @n.xjlt1t.xmt.nsg13_lv_nmos[gds]
let jlt1f_tail = (i(vgjlt1f))[100]
let jlt1f_vds = (v(xjlt1f.tail))[100]
let jlt1f_vdsat = @n.xjlt1f.xmt.nsg13_lv_nmos[vdss]
let jlt1f_gds = @n.xjlt1f.xmt.nsg13_lv_nmos[gds]
let jlt0t_tail = (i(vgjlt0t))[100]
let jlt0t_vds = (v(xjlt0t.tail))[100]
let jlt0t_vdsat = @n.xjlt0t.xmt.nsg13_lv_nmos[vdss]
let jlt0t_gds = @n.xjlt0t.xmt.nsg13_lv_nmos[gds]
let jlt0f_tail = (i(vgjlt0f))[100]
let jlt0f_vds = (v(xjlt0f.tail))[100]
let jlt0f_vdsat = @n.xjlt0f.xmt.nsg13_lv_nmos[vdss]
let jlt0f_gds = @n.xjlt0f.xmt.nsg13_lv_nmos[gds]
let jlh1t_tail = (i(vgjlh1t))[100]
let jlh1t_vds = (v(xjlh1t.tail))[100]
let jlh1t_vdsat = @n.xjlh1t.xmt.nsg13_lv_nmos[vdss]
let jlh1t_gds = @n.xjlh1t.xmt.nsg13_lv_nmos[gds]
let jlh1f_tail = (i(vgjlh1f))[100]
let jlh1f_vds = (v(xjlh1f.tail))[100]
let jlh1f_vdsat = @n.xjlh1f.xmt.nsg13_lv_nmos[vdss]
let jlh1f_gds = @n.xjlh1f.xmt.nsg13_lv_nmos[gds]
let jlh0t_tail = (i(vgjlh0t))[100]
let jlh0t_vds = (v(xjlh0t.tail))[100]
let jlh0t_vdsat = @n.xjlh0t.xmt.nsg13_lv_nmos[vdss]
let jlh0t_gds = @n.xjlh0t.xmt.nsg13_lv_nmos[gds]
let jlh0f_tail = (i(vgjlh0f))[100]
let jlh0f_vds = (v(xjlh0f.tail))[100]
let jlh0f_vdsat = @n.xjlh0f.xmt.nsg13_lv_nmos[vdss]
let jlh0f_gds = @n.xjlh0f.xmt.nsg13_lv_nmos[gds]
* Stored value of every holding latch when its clock has fallen
let lh1_start = (v(lh1q) - v(lh1qn))[50]
let lh0_start = (v(lh0q) - v(lh0qn))[50]
let jlh1t_start = (v(jlh1tq) - v(jlh1tqn))[50]
let jlh1f_start = (v(jlh1fq) - v(jlh1fqn))[50]
let jlh0t_start = (v(jlh0tq) - v(jlh0tqn))[50]
let jlh0f_start = (v(jlh0fq) - v(jlh0fqn))[50]
let jlh1t_out = (v(jlh1tq) - v(jlh1tqn))[100]
let jlh1f_out = (v(jlh1fq) - v(jlh1fqn))[100]
let jlh0t_out = (v(jlh0tq) - v(jlh0tqn))[100]
let jlh0f_out = (v(jlh0fq) - v(jlh0fqn))[100]

echo @@measurements
print vbn vbp ntop_error ptop_error resistor_current replica_current
print b1_a b1_an b1_tail b1_out b0_a b0_an b0_tail b0_out b1_drive b0_drive
print a11_a a11_an a11_b a11_bn a11_tail a11_out a10_a a10_an a10_b a10_bn a10_tail a10_out
print a01_a a01_an a01_b a01_bn a01_tail a01_out a00_a a00_an a00_b a00_bn a00_tail a00_out
print lt1_c lt1_cn lt1_d lt1_dn lt1_h lt1_hn lt1_tail lt1_out
print lt0_c lt0_cn lt0_d lt0_dn lt0_h lt0_hn lt0_tail lt0_out
print lh1_c lh1_cn lh1_d lh1_dn lh1_h lh1_hn lh1_tail lh1_out
print lh0_c lh0_cn lh0_d lh0_dn lh0_h lh0_hn lh0_tail lh0_out
print jbt_tail jbt_vds jbt_vdsat jbt_gds jbf_tail jbf_vds jbf_vdsat jbf_gds
print ja11t_tail ja11t_vds ja11t_vdsat ja11t_gds ja11f_tail ja11f_vds ja11f_vdsat ja11f_gds
print ja10t_tail ja10t_vds ja10t_vdsat ja10t_gds ja10f_tail ja10f_vds ja10f_vdsat ja10f_gds
print ja01t_tail ja01t_vds ja01t_vdsat ja01t_gds ja01f_tail ja01f_vds ja01f_vdsat ja01f_gds
print ja00t_tail ja00t_vds ja00t_vdsat ja00t_gds ja00f_tail ja00f_vds ja00f_vdsat ja00f_gds
print jlt1t_tail jlt1t_vds jlt1t_vdsat jlt1t_gds jlt1f_tail jlt1f_vds jlt1f_vdsat jlt1f_gds
print jlt0t_tail jlt0t_vds jlt0t_vdsat jlt0t_gds jlt0f_tail jlt0f_vds jlt0f_vdsat jlt0f_gds
print jlh1t_tail jlh1t_vds jlh1t_vdsat jlh1t_gds jlh1f_tail jlh1f_vds jlh1f_vdsat jlh1f_gds
print jlh0t_tail jlh0t_vds jlh0t_vdsat jlh0t_gds jlh0f_tail jlh0f_vds jlh0f_vdsat jlh0f_gds
print jlh1t_out jlh1f_out jlh0t_out jlh0f_out
print lh1_start lh0_start jlh1t_start jlh1f_start jlh0t_start jlh0f_start
echo @@end
.endc
.end
