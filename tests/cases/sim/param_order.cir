* Parameter order case
.param level=0.3
VA a 0 {level}
RA a 0 1k
.control
op
let va = v(a)
echo @@measurements
print va
echo @@end
.endc
.end
