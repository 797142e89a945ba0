ELBIQ startup: the bias starts from a supply ramp from zero
* Question: does every bias branch reach its steady current when the supply and the PTAT reference ramp up
* together from zero in 10 us, with the clock running?
* Stimulus: vdd and iref ramp from 0 to full in 10 us; the clock (1 MHz, 10 ns edges, through 1 kOhm) and the
* logic's outputs follow the supply as a powered-up SAR in reset drives them: code 100000, en = 0, az = 0,
* step = 0. The filter's CDBAs and the DAC's ib1..ib3 run from power-up; the replica, the comparator and the
* phases wake at reset release, which the cal bench starts from (its first 32 cycles).
* Judge: a second transient of the same circuit starts from its operating point with the supply already up
* (the steady state). Started = 1 when, 280 us after the ramp (the mean over 290 to 300 us), every terminal,
* z and buffer net of the filter's three CDBAs, their internal bias nets (the ib pin and diode, the copy
* tails' gate pt, the fold sinks' gate nf, the pairs' gate vgc, PMOS bias line, vref, cascode gates,
* switched supply) and the DAC's bias nets are within 10 mV of their steady levels: a dead branch moves its
* net by far more. The wait is the filter's: the z nodes start at 0 V, so the band-pass rings after the
* ramp with some 300 mV on its signal nets at ss_cold, at its uncalibrated f0 (about 17 kHz, an envelope
* time constant near 37 us), and is within 2 mV of its steady levels only from about 250 us on. The supply currents of both runs are printed, not judged: the operating point leaves the
* comparator's SR latch (parked, a digital state) at its metastable point, which draws about 2.6 uA of
* crowbar current in the steady run and none after the ramp.
* Not covered: ramps slower than 10 us; a start-up state that the operating point also finds (the operating
* point is taken as the steady state).
.include $ROOT/ip/tune.spice
.include $ROOT/ip/comp.spice
.include $ROOT/ip/elbiq.spice
.param tramp=10u toff=0
BVDD vdd 0 V = {vdd} * min((time+{toff})/{tramp}, 1)
VSS vss 0 0
* clock: the bench's 1 MHz square wave scaled by the supply as it ramps
VCLK clku 0 pulse(0 1 1u 10n 10n 490n 1u)
BCLK clks 0 V = v(clku) * v(vdd)
RCLK clks clk 1k
BIREF iref vss I = 100n*(temper+273.15)/300.15 * min((time+{toff})/{tramp}, 1)
RIREF iref vss 100Meg
CIREF iref vss 0.5p
BCM vcm 0 V = v(vdd)/2
RSRC iin vcm 1G
CSRC iin vss 0.2p
RBP ibp vcm 10k
RHP ihp vcm 10k
RLP ilp vcm 10k
* logic outputs (reset state) through 1 kOhm
RB0 b0 vss 1k
RB1 b1 vss 1k
RB2 b2 vss 1k
RB3 b3 vss 1k
RB4 b4 vss 1k
RB5 b5 vdd 1k
RAZ az vss 1k
RST step vss 1k
REN en vss 1k
CCMP cmp vss 5f
XDUT iin ihp ibp ilp iref clk b0 b1 b2 b3 b4 b5 az step en cmp vdd vss elbiq
.save i(bvdd) v(xdut.w1) v(xdut.z1) v(iin) v(xdut.w2) v(xdut.z2) v(xdut.n2) v(xdut.p3) v(xdut.w3)
+ v(xdut.ib1) v(xdut.ib2) v(xdut.ib3) v(xdut.xdac.g) v(xdut.xa1.nb) v(xdut.xa1.pb) v(xdut.xa1.vref)
+ v(xdut.xa1.nc) v(xdut.xa1.pc) v(xdut.xa1.nx) v(xdut.xa1.vg) v(xdut.xa1.vddi) v(xdut.xa2.nb)
+ v(xdut.xa2.pb) v(xdut.xa2.vref) v(xdut.xa2.nc) v(xdut.xa2.pc) v(xdut.xa2.nx) v(xdut.xa2.vg)
+ v(xdut.xa2.vddi) v(xdut.xa3.nb) v(xdut.xa3.pb) v(xdut.xa3.vref) v(xdut.xa3.nc) v(xdut.xa3.pc)
+ v(xdut.xa3.nx) v(xdut.xa3.vg) v(xdut.xa3.vddi)
+ v(xdut.xa1.xbi.ni) v(xdut.xa1.pt) v(xdut.xa1.nf) v(xdut.xa1.xcp.vgc) v(xdut.xa2.xbi.ni) v(xdut.xa2.pt)
+ v(xdut.xa2.nf) v(xdut.xa2.xcp.vgc) v(xdut.xa3.xbi.ni) v(xdut.xa3.pt) v(xdut.xa3.nf) v(xdut.xa3.xcp.vgc)

* 1 TOhm from every node: the comparator's held inputs have no DC path with their switches open, which
* left the steady run's operating point to the transient fallback
.option rshunt=1e12
.control
set num_threads=1
* the ramp from zero
tran 100n 300u 0 100n uic
meas tran r_i avg i(bvdd) from=290u to=300u
meas tran r0 avg v(xdut.w1) from=290u to=300u
meas tran r1 avg v(xdut.z1) from=290u to=300u
meas tran r2 avg v(iin) from=290u to=300u
meas tran r3 avg v(xdut.w2) from=290u to=300u
meas tran r4 avg v(xdut.z2) from=290u to=300u
meas tran r5 avg v(xdut.n2) from=290u to=300u
meas tran r6 avg v(xdut.p3) from=290u to=300u
meas tran r7 avg v(xdut.w3) from=290u to=300u
meas tran r8 avg v(xdut.ib1) from=290u to=300u
meas tran r9 avg v(xdut.ib2) from=290u to=300u
meas tran r10 avg v(xdut.ib3) from=290u to=300u
meas tran r11 avg v(xdut.xdac.g) from=290u to=300u
meas tran r12 avg v(xdut.xa1.nb) from=290u to=300u
meas tran r13 avg v(xdut.xa1.pb) from=290u to=300u
meas tran r14 avg v(xdut.xa1.vref) from=290u to=300u
meas tran r15 avg v(xdut.xa1.nc) from=290u to=300u
meas tran r16 avg v(xdut.xa1.pc) from=290u to=300u
meas tran r17 avg v(xdut.xa1.nx) from=290u to=300u
meas tran r18 avg v(xdut.xa1.vg) from=290u to=300u
meas tran r19 avg v(xdut.xa1.vddi) from=290u to=300u
meas tran r20 avg v(xdut.xa2.nb) from=290u to=300u
meas tran r21 avg v(xdut.xa2.pb) from=290u to=300u
meas tran r22 avg v(xdut.xa2.vref) from=290u to=300u
meas tran r23 avg v(xdut.xa2.nc) from=290u to=300u
meas tran r24 avg v(xdut.xa2.pc) from=290u to=300u
meas tran r25 avg v(xdut.xa2.nx) from=290u to=300u
meas tran r26 avg v(xdut.xa2.vg) from=290u to=300u
meas tran r27 avg v(xdut.xa2.vddi) from=290u to=300u
meas tran r28 avg v(xdut.xa3.nb) from=290u to=300u
meas tran r29 avg v(xdut.xa3.pb) from=290u to=300u
meas tran r30 avg v(xdut.xa3.vref) from=290u to=300u
meas tran r31 avg v(xdut.xa3.nc) from=290u to=300u
meas tran r32 avg v(xdut.xa3.pc) from=290u to=300u
meas tran r33 avg v(xdut.xa3.nx) from=290u to=300u
meas tran r34 avg v(xdut.xa3.vg) from=290u to=300u
meas tran r35 avg v(xdut.xa3.vddi) from=290u to=300u
meas tran r36 avg v(xdut.xa1.xbi.ni) from=290u to=300u
meas tran r37 avg v(xdut.xa1.pt) from=290u to=300u
meas tran r38 avg v(xdut.xa1.nf) from=290u to=300u
meas tran r39 avg v(xdut.xa1.xcp.vgc) from=290u to=300u
meas tran r40 avg v(xdut.xa2.xbi.ni) from=290u to=300u
meas tran r41 avg v(xdut.xa2.pt) from=290u to=300u
meas tran r42 avg v(xdut.xa2.nf) from=290u to=300u
meas tran r43 avg v(xdut.xa2.xcp.vgc) from=290u to=300u
meas tran r44 avg v(xdut.xa3.xbi.ni) from=290u to=300u
meas tran r45 avg v(xdut.xa3.pt) from=290u to=300u
meas tran r46 avg v(xdut.xa3.nf) from=290u to=300u
meas tran r47 avg v(xdut.xa3.xcp.vgc) from=290u to=300u
* the steady state: supply up from the start, from the operating point
alterparam toff=1
reset
tran 100n 60u 0 100n
meas tran s_i avg i(bvdd) from=55u to=60u
meas tran s0 avg v(xdut.w1) from=55u to=60u
meas tran s1 avg v(xdut.z1) from=55u to=60u
meas tran s2 avg v(iin) from=55u to=60u
meas tran s3 avg v(xdut.w2) from=55u to=60u
meas tran s4 avg v(xdut.z2) from=55u to=60u
meas tran s5 avg v(xdut.n2) from=55u to=60u
meas tran s6 avg v(xdut.p3) from=55u to=60u
meas tran s7 avg v(xdut.w3) from=55u to=60u
meas tran s8 avg v(xdut.ib1) from=55u to=60u
meas tran s9 avg v(xdut.ib2) from=55u to=60u
meas tran s10 avg v(xdut.ib3) from=55u to=60u
meas tran s11 avg v(xdut.xdac.g) from=55u to=60u
meas tran s12 avg v(xdut.xa1.nb) from=55u to=60u
meas tran s13 avg v(xdut.xa1.pb) from=55u to=60u
meas tran s14 avg v(xdut.xa1.vref) from=55u to=60u
meas tran s15 avg v(xdut.xa1.nc) from=55u to=60u
meas tran s16 avg v(xdut.xa1.pc) from=55u to=60u
meas tran s17 avg v(xdut.xa1.nx) from=55u to=60u
meas tran s18 avg v(xdut.xa1.vg) from=55u to=60u
meas tran s19 avg v(xdut.xa1.vddi) from=55u to=60u
meas tran s20 avg v(xdut.xa2.nb) from=55u to=60u
meas tran s21 avg v(xdut.xa2.pb) from=55u to=60u
meas tran s22 avg v(xdut.xa2.vref) from=55u to=60u
meas tran s23 avg v(xdut.xa2.nc) from=55u to=60u
meas tran s24 avg v(xdut.xa2.pc) from=55u to=60u
meas tran s25 avg v(xdut.xa2.nx) from=55u to=60u
meas tran s26 avg v(xdut.xa2.vg) from=55u to=60u
meas tran s27 avg v(xdut.xa2.vddi) from=55u to=60u
meas tran s28 avg v(xdut.xa3.nb) from=55u to=60u
meas tran s29 avg v(xdut.xa3.pb) from=55u to=60u
meas tran s30 avg v(xdut.xa3.vref) from=55u to=60u
meas tran s31 avg v(xdut.xa3.nc) from=55u to=60u
meas tran s32 avg v(xdut.xa3.pc) from=55u to=60u
meas tran s33 avg v(xdut.xa3.nx) from=55u to=60u
meas tran s34 avg v(xdut.xa3.vg) from=55u to=60u
meas tran s35 avg v(xdut.xa3.vddi) from=55u to=60u
meas tran s36 avg v(xdut.xa1.xbi.ni) from=55u to=60u
meas tran s37 avg v(xdut.xa1.pt) from=55u to=60u
meas tran s38 avg v(xdut.xa1.nf) from=55u to=60u
meas tran s39 avg v(xdut.xa1.xcp.vgc) from=55u to=60u
meas tran s40 avg v(xdut.xa2.xbi.ni) from=55u to=60u
meas tran s41 avg v(xdut.xa2.pt) from=55u to=60u
meas tran s42 avg v(xdut.xa2.nf) from=55u to=60u
meas tran s43 avg v(xdut.xa2.xcp.vgc) from=55u to=60u
meas tran s44 avg v(xdut.xa3.xbi.ni) from=55u to=60u
meas tran s45 avg v(xdut.xa3.pt) from=55u to=60u
meas tran s46 avg v(xdut.xa3.nf) from=55u to=60u
meas tran s47 avg v(xdut.xa3.xcp.vgc) from=55u to=60u
let dv = vector(48)
let dv[0] = abs(tran1.r0 - s0)
let dv[1] = abs(tran1.r1 - s1)
let dv[2] = abs(tran1.r2 - s2)
let dv[3] = abs(tran1.r3 - s3)
let dv[4] = abs(tran1.r4 - s4)
let dv[5] = abs(tran1.r5 - s5)
let dv[6] = abs(tran1.r6 - s6)
let dv[7] = abs(tran1.r7 - s7)
let dv[8] = abs(tran1.r8 - s8)
let dv[9] = abs(tran1.r9 - s9)
let dv[10] = abs(tran1.r10 - s10)
let dv[11] = abs(tran1.r11 - s11)
let dv[12] = abs(tran1.r12 - s12)
let dv[13] = abs(tran1.r13 - s13)
let dv[14] = abs(tran1.r14 - s14)
let dv[15] = abs(tran1.r15 - s15)
let dv[16] = abs(tran1.r16 - s16)
let dv[17] = abs(tran1.r17 - s17)
let dv[18] = abs(tran1.r18 - s18)
let dv[19] = abs(tran1.r19 - s19)
let dv[20] = abs(tran1.r20 - s20)
let dv[21] = abs(tran1.r21 - s21)
let dv[22] = abs(tran1.r22 - s22)
let dv[23] = abs(tran1.r23 - s23)
let dv[24] = abs(tran1.r24 - s24)
let dv[25] = abs(tran1.r25 - s25)
let dv[26] = abs(tran1.r26 - s26)
let dv[27] = abs(tran1.r27 - s27)
let dv[28] = abs(tran1.r28 - s28)
let dv[29] = abs(tran1.r29 - s29)
let dv[30] = abs(tran1.r30 - s30)
let dv[31] = abs(tran1.r31 - s31)
let dv[32] = abs(tran1.r32 - s32)
let dv[33] = abs(tran1.r33 - s33)
let dv[34] = abs(tran1.r34 - s34)
let dv[35] = abs(tran1.r35 - s35)
let dv[36] = abs(tran1.r36 - s36)
let dv[37] = abs(tran1.r37 - s37)
let dv[38] = abs(tran1.r38 - s38)
let dv[39] = abs(tran1.r39 - s39)
let dv[40] = abs(tran1.r40 - s40)
let dv[41] = abs(tran1.r41 - s41)
let dv[42] = abs(tran1.r42 - s42)
let dv[43] = abs(tran1.r43 - s43)
let dv[44] = abs(tran1.r44 - s44)
let dv[45] = abs(tran1.r45 - s45)
let dv[46] = abs(tran1.r46 - s46)
let dv[47] = abs(tran1.r47 - s47)
let dv_max_mv = vecmax(dv) * 1000
let supply_ramp_ua = abs(tran1.r_i) * 1e6
let supply_steady_ua = abs(s_i) * 1e6
echo "supply_ramp_ua = $&supply_ramp_ua"
echo "supply_steady_ua = $&supply_steady_ua"
echo "net_error_max_mv = $&dv_max_mv"
let bias_started = dv_max_mv lt 10
echo "bias_started = $&bias_started"
.endc
.end
