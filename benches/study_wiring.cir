* Pin capacitance of one buffer netlist for the device study
* study_buffer.spice (the bias replicas) and study_cell.spice (the schematic
* or the extracted CML_BUF_1) are written beside the deck by
* swingport/study.py. Inputs and outputs are driven in differential mode, so
* each figure is the capacitance of one side with its complement moving
* the other way, as in a chain.
.param dv=0.4 j=0.05 wf=0.5 frequency=100meg
.include study_buffer.spice
.include study_cell.spice

VDD vdd 0 {vdd}
VREF vref 0 {vdd-dv}

* Ideal bias
IREP vdd ntop {j*wf*1e-3}
XREP ntop vbn vdd 0 STUDY_STACK
BVBN vbn 0 V = 0.75 + 0.75*tanh(200*(v(ntop) - v(vref)))
XHALF ptop vbp vbn vdd 0 STUDY_HALF
BVBP vbp 0 V = 0.35 + 0.85*tanh(200*(v(ptop) - v(vref)))

* The buffer with A high, its inputs and outputs probed
VA a 0 dc {vdd} ac 0.5
VAN a_n 0 dc {vdd-dv} ac 0.5 180
XDUT a a_n y y_n vbn vbp vdd 0 CML_BUF_1
IY 0 y dc 0 ac 0
IYN 0 y_n dc 0 ac 0 180

.csparam frequency={frequency}

.control
let omega = 2 * pi * frequency
ac lin 1 $&frequency $&frequency
let c_a = imag(-i(va)) / (0.5 * omega)
let c_a_n = imag(i(van)) / (0.5 * omega)

* Drive the outputs instead
alter @va[acmag]=0
alter @van[acmag]=0
alter @iy[acmag]=0.5
alter @iyn[acmag]=0.5
ac lin 1 $&frequency $&frequency
let c_y = imag(0.5 / v(y)) / omega
let c_y_n = imag(-0.5 / v(y_n)) / omega
let c_a = ac1.c_a
let c_a_n = ac1.c_a_n
echo @@measurements
print c_a c_a_n c_y c_y_n
echo @@end
.endc
.end
