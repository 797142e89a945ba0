ELBIQ cal: the whole circuit calibrates with its SAR, then rings down after a small input step
* Question: after reset release, does the SAR (rtl/elbiq_sar.sv in d_cosim) find the code that centres the
* band-pass on 20 kHz at Q = 2, within 200 us, and what does the circuit draw afterwards with the clock running?
* Surroundings (clock, reset, PTAT reference, source and loads, the SAR in d_cosim): bench/elbiq_tb.inc.
* Input: a 40 nA current step into iin at 242 us (100 ns edge), through the 0.2 pF source of elbiq_tb.inc.
* Figures: cal_time_us (done rising minus reset release), code (the held code after done), power_uw (mean
* supply power from 180 us to 236 us: after done, clock running, replica and comparator parked), and, by the
* post script, f0_khz and q from the band-pass ring-down: a damped sine on a fitted final level, from the
* first extreme to 352 us, gives w_d and the decay rate sigma; f0 = sqrt(w_d^2 + sigma^2) / 2 pi,
* Q = 2 pi f0 / 2 sigma (design review O4). The final level is fitted because the band-pass output settles
* about 1 nA off its pre-step level (a small DC gain through the z outputs' finite conductance). The step
* comes 77 us (2.4 time constants of the band-pass envelope) after done (about 165 us), so that the filter has
* settled from the search's last trials: a sample with a slow, high-Q filter rings on long after done.
* Also printed, one line a bit (not a row): the held residue each decision saw and cmp (design review R1).
* Not covered: noise (devices are silent in transient), drift after calibration (design review L3).
.include $ROOT/ip/tune.spice
.include $ROOT/ip/comp.spice
.include $ROOT/ip/elbiq.spice

.include $ROOT/bench/elbiq_tb.inc
.model sar_model d_cosim simulation="$ROOT/build/cosim/elbiq_sar_cosim.so"
* input: a 40 nA step into iin at 242 us with a 100 ns edge
IIN vss iin pwl(0 0 242u 0 242.1u 40n)

.save v(done) v(oor) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) i(vbp) i(vdd) v(vdd) v(xdut.vrep) v(xdut.vsc) v(cmp)
* 1 TOhm from every node: the held nodes (vrep, vsc with their switches open) have no DC path, and the
* operating point at ss_cold failed on them ("singular matrix: check node xdut.vrep"); 0.2 uV a microsecond
* of droop on a 2 pF hold
.option rshunt=1e12
.tran 100n 352u 0 100n

.control
set num_threads=1
* the operating point and the first 2 us with [spice]'s truncation-error factor 7 (ss_cold's transient
* operating point fails with 14); from 2 us on 14, about 13% fewer Newton iterations with the same
* figures at the three corners (doc/profile.md, recommendation 3)
stop when time > 2u
run
delete all
option xtrtol=14 trtol=14
resume
meas tran tdone when v(done)=0.4 rise=1
let cal_time_us = (tdone - 5.5e-6) * 1e6
echo "cal_time_us = $&cal_time_us"
meas tran vb0 find v(b0) at=270u
meas tran vb1 find v(b1) at=270u
meas tran vb2 find v(b2) at=270u
meas tran vb3 find v(b3) at=270u
meas tran vb4 find v(b4) at=270u
meas tran vb5 find v(b5) at=270u
meas tran vsup avg v(vdd) from=180u to=236u
let half = vsup / 2
let code = (vb0 gt half) + 2*(vb1 gt half) + 4*(vb2 gt half) + 8*(vb3 gt half) + 16*(vb4 gt half) + 32*(vb5 gt half)
echo "code = $&code"
meas tran voor find v(oor) at=270u
let oor = voor gt half
echo "oor = $&oor"
meas tran isup avg i(vdd) from=180u to=236u
let power_uw = -isup * vsup * 1e6
echo "power_uw = $&power_uw"
* each decision: the held change of vrep - vsc from az's fall (10 ns after the edge that starts HIGH, the
* comparator's inputs held) to just before DECIDE's strobe at clk's fall, and cmp as the SAR reads it, just
* before the edge that ends DECIDE; the counts are rtl/elbiq_sar.sv's, from its first edge after reset
* release (6 us): SETTLE 52, then a bit of LOW 9, HIGH 8 and DECIDE 1 cycles
let tclk = 1e-6
let tedge1 = 6e-6
let nsettle = 52
let nlow = 9
let nhigh = 8
let ndecide = 1
let thigh0 = tedge1 + (nsettle + nlow - 1)*tclk
let tbit = (nlow + nhigh + ndecide)*tclk
let k = 0
while k < 6
  let ta = thigh0 + 10e-9 + tbit*k
  let ts = thigh0 + (nhigh + 0.45)*tclk + tbit*k
  let tr = thigh0 + (nhigh + 1)*tclk - 10e-9 + tbit*k
  meas tran ra find v(xdut.vrep) at=$&ta
  meas tran sa find v(xdut.vsc) at=$&ta
  meas tran rs find v(xdut.vrep) at=$&ts
  meas tran ss find v(xdut.vsc) at=$&ts
  meas tran vc find v(cmp) at=$&tr
  let xuv = ((rs - ra) - (ss - sa))*1e6
  let c = vc gt half
  let bitno = 5 - k
  echo "decision bit $&bitno held x_uv $&xuv cmp $&c"
  let k = k + 1
end
wrdata cal_bp.txt i(vbp)
.endc
.end
