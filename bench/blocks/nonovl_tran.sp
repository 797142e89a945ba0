nonovl_tran: phase gaps, latch strobe position and power of the phase generator at 1 MHz
* Question: from a 1 MHz clock (50% duty, 10 ns edges, through 1 kOhm), en high, are phi1 and phi2
* non-overlapping with a gap of a few ns on both edges, does the latch strobe start after phi2 and end
* before phi1 rises, and is the power within 0.5 uW?
* Loads: 100 fF on each output, the top of the 30..100 fF of switch gates each output drives (the worst
* case for edges and power).
* Measures (the clock period from 3.5 to 4.5 us, after three start-up periods): gaps at vdd/2 crossings, phi2 -> phi1 at the
* clock's rising edge (gap_rise_ns) and phi1 -> phi2 at its falling edge (gap_fall_ns); the same gaps
* at 10% of vdd (gap10_*: the time with both switches fully off); latch_lead_ns from phi2's rise to the
* latch's rise, latch_tail_ns from the latch's fall to phi2's fall (the latch falls with phi2, through
* its own buffer: about -1 ns; it must end before phi1 rises, one gap after phi2 falls), latch_width_ns;
* power_uw: the block's supply over 2.5..4.5 us (two periods), loads included (the input's charge comes from the
* bench's clock source and is not counted). Not covered: mismatch, supply noise.
.param vdd=0.9
.temp 27
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $ROOT/ip/nonovl.spice

VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clks vss PULSE(0 {vdd} 0.5u 10n 10n 490n 1u)
RCLK clks clk 1k
XNO clk vdd phi1 phi2 latch vdd vss nonovl
CL1 phi1 vss 100f
CL2 phi2 vss 100f
CL3 latch vss 100f

.options reltol=1e-4 method=gear
.control
set num_threads=1
save v(clk) v(phi1) v(phi2) v(latch) i(vdd) v(vdd)
tran 0.2n 4.6u 0 1n
meas tran vsup find v(vdd) at=1u
let vh = vsup/2
let vl = vsup/10
* clock rises at 3.5 us (source), falls at 4.0 us
meas tran t_p2f when v(phi2)=$&vh fall=1 td=3.4u
meas tran t_p1r when v(phi1)=$&vh rise=1 td=3.4u
meas tran t_p1f when v(phi1)=$&vh fall=1 td=3.9u
meas tran t_p2r when v(phi2)=$&vh rise=1 td=3.9u
meas tran t10_p2f when v(phi2)=$&vl fall=1 td=3.4u
meas tran t10_p1r when v(phi1)=$&vl rise=1 td=3.4u
meas tran t10_p1f when v(phi1)=$&vl fall=1 td=3.9u
meas tran t10_p2r when v(phi2)=$&vl rise=1 td=3.9u
meas tran t_lr when v(latch)=$&vh rise=1 td=3.9u
meas tran t_lf when v(latch)=$&vh fall=1 td=3.9u
meas tran t_p2f2 when v(phi2)=$&vh fall=1 td=4.4u
meas tran t_l10r when v(latch)=$&vl rise=1 td=3.9u
meas tran t_l10f when v(latch)=$&vl fall=1 td=3.9u
let gap_rise_ns = (t_p1r - t_p2f)*1e9
let gap_fall_ns = (t_p2r - t_p1f)*1e9
let gap10_rise_ns = (t10_p1r - t10_p2f)*1e9
let gap10_fall_ns = (t10_p2r - t10_p1f)*1e9
let latch_lead_ns = (t_lr - t_p2r)*1e9
let latch_tail_ns = (t_p2f2 - t_lf)*1e9
let latch_width_ns = (t_lf - t_lr)*1e9
let phi2_width_ns = (t_p2f2 - t_p2r)*1e9
meas tran iavg avg i(vdd) from=2.5u to=4.5u
let power_uw = -iavg*vsup*1e6
print gap_rise_ns gap_fall_ns gap10_rise_ns gap10_fall_ns
print latch_lead_ns latch_tail_ns latch_width_ns phi2_width_ns
print power_uw
.endc
.end
