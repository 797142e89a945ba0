caparray: do the drawn C1/C2, C1/Csc and hold/Csc stay at the schematic's 4, 16 and 1 with their wiring?
* PORT DRIVES
* one copy of the array for each port driven, the other ports held at ac ground through the same
* 1 k source resistance; each port's capacitance is read from its current and its own voltage
vb1 b1 0 dc {vdd/2} ac 1
r1 b1 p1 1k
xa1 p1 q1 q1 q1 0 caparray
vq1 g1 0 dc {vdd/2}
rq1 g1 q1 1k

vb2 b2 0 dc {vdd/2} ac 1
r2 b2 p2 1k
xa2 q2 p2 q2 q2 0 caparray
vq2 g2 0 dc {vdd/2}
rq2 g2 q2 1k

vb3 b3 0 dc {vdd/2} ac 1
r3 b3 p3 1k
xa3 q3 q3 p3 q3 0 caparray
vq3 g3 0 dc {vdd/2}
rq3 g3 q3 1k

vb4 b4 0 dc {vdd/2} ac 1
r4 b4 p4 1k
xa4 q4 q4 q4 p4 0 caparray
vq4 g4 0 dc {vdd/2}
rq4 g4 q4 1k

.control
set num_threads=1
ac lin 1 20k 20k
* every port's whole capacitance: to vss and to the other ports
let c1_pf = 1e12*imag((v(b1)-v(p1))/1k/v(p1))/(2*pi*20e3)
let c2_pf = 1e12*imag((v(b2)-v(p2))/1k/v(p2))/(2*pi*20e3)
let csc_pf = 1e12*imag((v(b3)-v(p3))/1k/v(p3))/(2*pi*20e3)
let chold_pf = 1e12*imag((v(b4)-v(p4))/1k/v(p4))/(2*pi*20e3)
let c1_c2_ratio = c1_pf/c2_pf
let c1_csc_ratio = c1_pf/csc_pf
let hold_csc_ratio = chold_pf/csc_pf
print c1_pf
print c2_pf
print csc_pf
print chold_pf
print c1_c2_ratio
print c1_csc_ratio
print hold_csc_ratio
.endc
.end
