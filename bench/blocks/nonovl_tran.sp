nonovl_tran: phase gaps, strobe position and power of the phase generator at 1 MHz
* Question: from a 1 MHz clock (50% duty, 10 ns edges, through 1 kOhm), en high, are phi1 (clk low) and
* phi2 (clk high) non-overlapping on both edges, does the strobe rise at clk's fall and end no later than
* phi1's rise, and is the power within 0.5 uW?
* Loads: 100 fF on each phase, 20 fF on the strobe (the StrongARM's gating gate and wire).
* Measures (clock rises at 3.5 us, falls at 4.0 us at the source): gap_rise_ns from phi1's fall to phi2's
* rise, gap_fall_ns from phi2's fall to phi1's rise (vdd/2 crossings; gap10_* at 10% of vdd);
* strobe_start_ns from clk's fall (vdd/2 at the pin) to the strobe's rise, strobe_width_ns, strobe_end_ns
* from the strobe's fall to phi1's rise (>= 0: the strobe is over before the tracks open);
* power_uw over 2.5..4.5 us, loads included. Not covered: mismatch, supply noise.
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
CL3 latch vss 20f

.options reltol=1e-4 method=gear
.control
set num_threads=1
save v(clk) v(phi1) v(phi2) v(latch) i(vdd) v(vdd)
tran 0.2n 4.6u 0 1n
meas tran vsup find v(vdd) at=1u
let vh = vsup/2
let vl = vsup/10
meas tran t_p1f when v(phi1)=$&vh fall=1 td=3.4u
meas tran t_p2r when v(phi2)=$&vh rise=1 td=3.4u
meas tran t_p2f when v(phi2)=$&vh fall=1 td=3.9u
meas tran t_p1r when v(phi1)=$&vh rise=1 td=3.9u
meas tran t10_p1f when v(phi1)=$&vl fall=1 td=3.4u
meas tran t10_p2r when v(phi2)=$&vl rise=1 td=3.4u
meas tran t10_p2f when v(phi2)=$&vl fall=1 td=3.9u
meas tran t10_p1r when v(phi1)=$&vl rise=1 td=3.9u
meas tran t_ckf when v(clk)=$&vh fall=1 td=3.9u
meas tran t_lr when v(latch)=$&vh rise=1 td=3.9u
meas tran t_lf when v(latch)=$&vh fall=1 td=3.9u
let gap_rise_ns = (t_p2r - t_p1f)*1e9
let gap_fall_ns = (t_p1r - t_p2f)*1e9
let gap10_rise_ns = (t10_p2r - t10_p1f)*1e9
let gap10_fall_ns = (t10_p1r - t10_p2f)*1e9
let strobe_start_ns = (t_lr - t_ckf)*1e9
let strobe_width_ns = (t_lf - t_lr)*1e9
let strobe_end_ns = (t_p1r - t_lf)*1e9
meas tran iavg avg i(vdd) from=2.5u to=4.5u
let power_uw = -iavg*vsup*1e6
print gap_rise_ns gap_fall_ns gap10_rise_ns gap10_fall_ns
print strobe_start_ns strobe_width_ns strobe_end_ns
print power_uw
.endc
.end
