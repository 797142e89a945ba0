.subckt elbiq iin ihp ibp ilp iref clk b0 b1 b2 b3 b4 b5 az step en cmp vdd vss
* LOGIC BUFFERS
* real edges from the SAR's outputs into the analog blocks
XDB0 b0 bb0 vdd vss drv
XDB1 b1 bb1 vdd vss drv
XDB2 b2 bb2 vdd vss drv
XDB3 b3 bb3 vdd vss drv
XDB4 b4 bb4 vdd vss drv
XDB5 b5 bb5 vdd vss drv
XDAZ az azb vdd vss drv
XDST step stepb vdd vss drv
XDEN en enb vdd vss drv
* BIAS
* ib4 (replica) carries two LSB units more than ib1..ib3 (filter): the correction of the measured
* systematic f0 error, in place of design review L2's one unit the other way (idac.spice, OUTPUT IB4)
XDAC iref bb0 bb1 bb2 bb3 bb4 bb5 ib1 ib2 ib3 ib4 enb vdd vss idac
* BIQUAD
* iin and z3 sum into n1, the port iin itself (design review O1)
XA1 w1 iin z1 ihp w1 ib1 vdd vdd vss cdba
XA2 w1 n2 z2 ibp w2 ib2 vdd vdd vss cdba
XA3 p3 w2 iin ilp w3 ib3 vdd vdd vss cdba
XCAP z1 z2 csc chold vss caparray
* CALIBRATION
XPH clk enb phi1 phi2 latch vdd vss nonovl
XTUNE ib4 phi1 phi2 stepb csc chold vrep vsc enb vdd vss tune
XCMP vrep vsc azb stepb latch enb cmp vdd vss comp
* ESTIMATED WIRE LOADS
* the top level is not drawn: z1, z2 and chold run about 150 um to the array (0.2 fF/um), the terminal
* nets about 50 um, the bias nets about 100 um
CW_Z1 z1 vss 30f
CW_Z2 z2 vss 30f
* the tune cell's SC switches sit at the array's csc port, 20 um: every fF on the switched node adds to
* Csc and raises the calibrated f0 by about 0.03% (tune_seq.sp with 1 and 70 fF)
CW_CSC csc vss 4f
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
