* rppd resistance at 10 mV
.param l=16.1u w=0.5u

VDD top 0 0.01
XR top 0 0 rppd w={w} l={l} m=1 b=0

.control
op
let resistance = 0.01 / (-i(vdd))
echo @@measurements
print resistance
echo @@end
.endc
.end
