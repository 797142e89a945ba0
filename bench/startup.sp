ELBIQ startup: the bias starts from a supply ramp from zero
* Question: does every bias branch reach its steady current when the supply and the PTAT reference ramp up
* together from zero in 10 us, with the clock running?
* Stimulus: vdd and iref ramp from 0 to full in 10 us; the clock (1 MHz, 10 ns edges, through 1 kOhm) and the
* logic's outputs follow the supply as a powered-up SAR in reset would drive them: code 100000, en = 1 (the
* replica and comparator awake, so their branches are judged too), az = 1, step = 0.
* Judge: a second transient of the same circuit starts from its operating point with the supply already up
* (the steady state). Started = 1 when, 70 us after the ramp, the supply current is within 5% of the steady
* one and every terminal, z and buffer net of the four CDBAs and the DAC's four bias nets are within 10 mV of
* their steady levels. A dead follower or mirror moves its net by far more.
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
RAZ az vdd 1k
RST step vss 1k
REN en vdd 1k
CCMP cmp vss 5f
XDUT iin ihp ibp ilp iref clk b0 b1 b2 b3 b4 b5 az step en cmp vdd vss elbiq
.save v(xdut.w1) v(xdut.z1) v(xdut.n1) v(xdut.w2) v(xdut.z2) v(xdut.n2) v(xdut.p3) v(xdut.w3)
+ v(xdut.ib1) v(xdut.ib2) v(xdut.ib3) v(xdut.ib4) v(xdut.vrep) v(xdut.vsc) i(bvdd)

.control
set num_threads=1
* the ramp from zero
tran 100n 80u 0 100n uic
meas tran r_i avg i(bvdd) from=75u to=80u
meas tran r_w1 avg v(xdut.w1) from=75u to=80u
meas tran r_z1 avg v(xdut.z1) from=75u to=80u
meas tran r_n1 avg v(xdut.n1) from=75u to=80u
meas tran r_w2 avg v(xdut.w2) from=75u to=80u
meas tran r_z2 avg v(xdut.z2) from=75u to=80u
meas tran r_n2 avg v(xdut.n2) from=75u to=80u
meas tran r_p3 avg v(xdut.p3) from=75u to=80u
meas tran r_w3 avg v(xdut.w3) from=75u to=80u
meas tran r_b1 avg v(xdut.ib1) from=75u to=80u
meas tran r_b2 avg v(xdut.ib2) from=75u to=80u
meas tran r_b3 avg v(xdut.ib3) from=75u to=80u
meas tran r_b4 avg v(xdut.ib4) from=75u to=80u
meas tran r_rep avg v(xdut.vrep) from=75u to=80u
* the steady state: supply up from the start, from the operating point
alterparam toff=1
reset
tran 100n 20u 0 100n
meas tran s_i avg i(bvdd) from=15u to=20u
meas tran s_w1 avg v(xdut.w1) from=15u to=20u
meas tran s_z1 avg v(xdut.z1) from=15u to=20u
meas tran s_n1 avg v(xdut.n1) from=15u to=20u
meas tran s_w2 avg v(xdut.w2) from=15u to=20u
meas tran s_z2 avg v(xdut.z2) from=15u to=20u
meas tran s_n2 avg v(xdut.n2) from=15u to=20u
meas tran s_p3 avg v(xdut.p3) from=15u to=20u
meas tran s_w3 avg v(xdut.w3) from=15u to=20u
meas tran s_b1 avg v(xdut.ib1) from=15u to=20u
meas tran s_b2 avg v(xdut.ib2) from=15u to=20u
meas tran s_b3 avg v(xdut.ib3) from=15u to=20u
meas tran s_b4 avg v(xdut.ib4) from=15u to=20u
meas tran s_rep avg v(xdut.vrep) from=15u to=20u
let dv = vector(13)
let dv[0] = abs(r_w1 - s_w1)
let dv[1] = abs(r_z1 - s_z1)
let dv[2] = abs(r_n1 - s_n1)
let dv[3] = abs(r_w2 - s_w2)
let dv[4] = abs(r_z2 - s_z2)
let dv[5] = abs(r_n2 - s_n2)
let dv[6] = abs(r_p3 - s_p3)
let dv[7] = abs(r_w3 - s_w3)
let dv[8] = abs(r_b1 - s_b1)
let dv[9] = abs(r_b2 - s_b2)
let dv[10] = abs(r_b3 - s_b3)
let dv[11] = abs(r_b4 - s_b4)
let dv[12] = abs(r_rep - s_rep)
let dv_max_mv = vecmax(dv) * 1000
let di_pct = abs(r_i - s_i) / abs(s_i) * 100
let supply_ramp_ua = abs(r_i) * 1e6
let supply_steady_ua = abs(s_i) * 1e6
echo "supply_ramp_ua = $&supply_ramp_ua"
echo "supply_steady_ua = $&supply_steady_ua"
echo "net_error_max_mv = $&dv_max_mv"
echo "supply_error_pct = $&di_pct"
let bias_started = (dv_max_mv < 10) * (di_pct < 5)
echo "bias_started = $&bias_started"
.endc
.end
