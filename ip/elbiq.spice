* elbiq: the ELBIQ macro. A self-tuning current-mode band-pass biquad (ZC-CC-CDBA) selecting 20 kHz at Q = 2.
* Three identical CDBAs with C1 = 40 pF and C2 = 10 pF (caparray) make the biquad; their input resistances
* Rp = Rn set w0 = 1/(R sqrt(C1 C2)) and are tuned by the 6-bit current DAC. At reset the SAR (outside this
* macro, rtl/elbiq_sar.sv) searches the code at which the replica CDBA's resistance (tune) equals the
* 2.5 pF switched-capacitor resistor at the 1 MHz clock, read by the comparator (comp).
* Signal flow (architecture, signal flow): iin and z3 sum into n1, which is the port iin itself (design review
* O1); z1 on C1, w1 drives p1
* and p2; z2 on C2, w2 drives n3. Outputs: ihp = zc1 (high-pass), ibp = zc2 (band-pass), ilp = zc3 (low-pass),
* each a current sunk from its node (keep the node between about 0.3 V and vdd - 0.3 V).
* Input iin: a current into n1 from a source of at most 0.2 pF (second review case 2; datasheet).
* Logic inputs b0..b5, az, step, en come from the SAR and are buffered here (drv); cmp goes to the SAR.
* The filter's CDBAs are always on; en wakes the replica, its step, the comparator and the DAC's ib4.
* Ports: iin ihp ibp ilp iref clk b0 b1 b2 b3 b4 b5 az step en cmp vdd vss
* Needs (parents, included by the benches): tune.spice, comp.spice; leaves: cdba idac preamp strongarm
* nonovl drv caparray.
.subckt elbiq iin ihp ibp ilp iref clk b0 b1 b2 b3 b4 b5 az step en cmp vdd vss
* --- logic buffers: real edges from the SAR's outputs into the analog blocks
XDB0 b0 bb0 vdd vss drv
XDB1 b1 bb1 vdd vss drv
XDB2 b2 bb2 vdd vss drv
XDB3 b3 bb3 vdd vss drv
XDB4 b4 bb4 vdd vss drv
XDB5 b5 bb5 vdd vss drv
XDAZ az azb vdd vss drv
XDST step stepb vdd vss drv
XDEN en enb vdd vss drv
* --- bias: the DAC; ib1..ib3 (filter) carry one LSB unit more than ib4 (replica) (design review L2)
XDAC iref bb0 bb1 bb2 bb3 bb4 bb5 ib1 ib2 ib3 ib4 enb vdd vss idac
* --- the biquad
XA1 w1 iin z1 ihp w1 ib1 vdd vdd vss cdba
XA2 w1 n2 z2 ibp w2 ib2 vdd vdd vss cdba
XA3 p3 w2 iin ilp w3 ib3 vdd vdd vss cdba
XCAP z1 z2 csc chold vss caparray
* --- calibration: replica and SC resistor, phases, comparator
XPH clk enb phi1 phi2 latch vdd vss nonovl
XTUNE ib4 phi1 phi2 stepb csc chold vrep vsc enb vdd vss tune
XCMP vrep vsc azb latch enb cmp vdd vss comp
* --- estimated wire loads (until drawn): the array sits beside the CDBAs; z1, z2, csc and chold run
* about 150 um to it (0.2 fF/um), the terminal nets about 50 um, the bias nets about 100 um.
CW_Z1 z1 vss 30f
CW_Z2 z2 vss 30f
CW_CSC csc vss 30f
CW_CHOLD chold vss 30f
CW_N1 iin vss 15f
CW_W1 w1 vss 20f
CW_W2 w2 vss 15f
CW_IB1 ib1 vss 20f
CW_IB2 ib2 vss 20f
CW_IB3 ib3 vss 20f
CW_IB4 ib4 vss 20f
CW_VREP vrep vss 10f
CW_VSC vsc vss 10f
.ends elbiq
