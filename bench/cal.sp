ELBIQ cal: the whole circuit calibrates with its SAR, then rings down after a small input step
* Question: after reset release, does the SAR (rtl/elbiq_sar.sv in d_cosim) find the code that centres the
* band-pass on 20 kHz at Q = 2, within 200 us, and what does the circuit draw afterwards with the clock running?
* Surroundings (clock, reset, PTAT reference, source and loads, the SAR in d_cosim): bench/elbiq_tb.inc.
* Input: a 40 nA current step into iin at 270 us (100 ns edge), through the 0.2 pF source of elbiq_tb.inc.
* Figures: cal_time_us (done rising minus reset release), code (the held code after done), power_uw (mean
* supply power from 205 us to 265 us: after done, clock running, replica and comparator parked), and, by the
* post script, f0_khz and q from the band-pass ring-down: a damped sine on a fitted final level, from the
* first extreme to 380 us, gives w_d and the decay rate sigma; f0 = sqrt(w_d^2 + sigma^2) / 2 pi,
* Q = 2 pi f0 / 2 sigma (design review O4). The final level is fitted because the band-pass output settles
* about 1 nA off its pre-step level (a small DC gain through the z outputs' finite conductance). The step
* comes 76 us (2.4 time constants of the band-pass envelope) after done, so that the filter has settled
* from the search's last trials.
* Not covered: noise (devices are silent in transient), drift after calibration (design review L3).
.include $ROOT/ip/tune.spice
.include $ROOT/ip/comp.spice
.include $ROOT/ip/elbiq.spice

.include $ROOT/bench/elbiq_tb.inc
.model sar_model d_cosim simulation="$ROOT/build/cosim/elbiq_sar_cosim.so"
* input: a 40 nA step into iin at 270 us with a 100 ns edge
IIN vss iin pwl(0 0 270u 0 270.1u 40n)

.save v(done) v(oor) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) i(vbp) i(vdd) v(vdd)
.tran 100n 380u 0 100n

.control
set num_threads=1
run
meas tran tdone when v(done)=0.4 rise=1
let cal_time_us = (tdone - 5.5e-6) * 1e6
echo "cal_time_us = $&cal_time_us"
meas tran vb0 find v(b0) at=300u
meas tran vb1 find v(b1) at=300u
meas tran vb2 find v(b2) at=300u
meas tran vb3 find v(b3) at=300u
meas tran vb4 find v(b4) at=300u
meas tran vb5 find v(b5) at=300u
meas tran vsup avg v(vdd) from=205u to=265u
let half = vsup / 2
let code = (vb0 gt half) + 2*(vb1 gt half) + 4*(vb2 gt half) + 8*(vb3 gt half) + 16*(vb4 gt half) + 32*(vb5 gt half)
echo "code = $&code"
meas tran voor find v(oor) at=300u
let oor = voor gt half
echo "oor = $&oor"
meas tran isup avg i(vdd) from=205u to=265u
let power_uw = -isup * vsup * 1e6
echo "power_uw = $&power_uw"
wrdata cal_bp.txt i(vbp)
.endc
.end
