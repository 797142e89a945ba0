ELBIQ thd: band-pass THD at f0 after calibration, peak input a quarter and then half of the follower bias
* Question: with the filter calibrated by its own search, how far below the tone are the harmonics of the
* band-pass output for a 20 kHz input tone whose peak is a quarter of the follower bias, and half of it?
* The search: the SAR (rtl/elbiq_sar.sv) in d_cosim runs the calibration through the replica and the
* comparator, as in the cal bench; this deck reads no other bench's result (design review B3).
* Surroundings (clock, reset, PTAT reference, source and loads): bench/elbiq_tb.inc. The clock keeps running.
* Tone: starts at 170 us (after done at about 165 us) at a zero crossing; its peak is 0.25 times the
* follower bias of the input terminal, the current of one of the two tail units of CDBA1's n follower
* (xdut.xa1.xfn.xmt1, half of the tail), read at 168.3 us when the code is held (design review R6). At
* 570 us, a zero crossing eight periods on, the peak doubles to 0.5 times that bias. The code read from the
* SAR's outputs is printed beside it.
* Figures (post script), harmonics 2 to 9 of the band-pass current against the fundamental, each over 4
* periods: thd_db over 360 to 560 us, thd_half_db over 790 to 990 us. Each window opens at least 190 us
* (6 time constants of the band-pass envelope) after its tone starts or steps; the step is a tone of a
* quarter started at 570 us, whose transient stands 6 dB lower against the half tone (doc/profile.md).
* Not covered: noise, the tone at frequencies other than 20 kHz.
.include $ROOT/ip/tune.spice
.include $ROOT/ip/comp.spice
.include $ROOT/ip/elbiq.spice
.include $ROOT/bench/elbiq_tb.inc
.model sar_model d_cosim simulation="$ROOT/build/cosim/elbiq_sar_cosim.so"
* the quarter tone's peak in amperes is the voltage of vamp, set at 168.3 us by the control block; twice
* that from 570 us on
VAMP vamp 0 dc 0
BIIN vss iin I = v(vamp) * sin(2*pi*20k*(time-170u)) * (u(time-170u) + u(time-570u))

.save v(done) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) i(vbp) v(vdd)
* 1 TOhm from every node: the held nodes (vrep, vsc with their switches open) have no DC path, and the
* operating point at ss_cold failed on them ("singular matrix: check node xdut.vrep"); 0.2 uV a microsecond
* of droop on a 2 pF hold
.option rshunt=1e12
.tran 100n 990u 0 100n

.control
set num_threads=1
* the operating point and the first 2 us with [spice]'s truncation-error factor 7 (ss_cold's transient
* operating point fails with 14); from 2 us on 14, about 13% fewer Newton iterations with the same
* figures at the three corners (doc/profile.md, recommendation 3)
stop when time > 2u
run
delete all
option xtrtol=14 trtol=14
stop when time > 168.3u
resume
* the follower bias at the held code: one tail unit's drain current, half the tail
let follower_bias_na = @n.xdut.xa1.xfn.xmt1.nsg13_lv_pmos[ids] * 1e9
let tone_peak_na = 0.25 * follower_bias_na
echo "follower_bias_na = $&follower_bias_na"
echo "tone_peak_na = $&tone_peak_na"
let tone_half_peak_na = 2 * tone_peak_na
echo "tone_half_peak_na = $&tone_half_peak_na"
let vamp_a = tone_peak_na * 1e-9
alter vamp dc = $&vamp_a
delete all
resume
meas tran vb0 find v(b0) at=168u
meas tran vb1 find v(b1) at=168u
meas tran vb2 find v(b2) at=168u
meas tran vb3 find v(b3) at=168u
meas tran vb4 find v(b4) at=168u
meas tran vb5 find v(b5) at=168u
meas tran vsup avg v(vdd) from=140u to=168u
let half = vsup / 2
let code = (vb0 gt half) + 2*(vb1 gt half) + 4*(vb2 gt half) + 8*(vb3 gt half) + 16*(vb4 gt half) + 32*(vb5 gt half)
echo "code = $&code"
meas tran tdone when v(done)=0.4 rise=1
wrdata thd_bp.txt i(vbp)
.endc
.end
