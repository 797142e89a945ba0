# ELBIQ

ELBIQ is analog IP for a wearable bioimpedance chip on IHP SG13G2: a self-tuning, bulk-driven current-mode
band-pass biquad that selects a 20 kHz excitation tone at Q = 2 within 30 uW, from 0.85 to 1.0 V and 0 to
70 C. Its resistors are the input resistances of bulk-driven current followers inside three ZC-CC-CDBAs
(after "Ultra-Low Voltage Low Power Bulk Driven Z Copy-Current Controlled-Current Differencing Buffered
Amplifier", Abo Dabbous and Alsibai, sections II and III). They drift with process and temperature, so at
reset a 6-bit successive-approximation search sets their bias current until a replica CDBA's resistance
equals a 2.5 pF switched-capacitor resistor at the 1 MHz clock: f0 then follows the clock times a capacitor
ratio.

## Block diagram

```
 iin ──┬──► n1 ┌───────┐ z1 ── C1 (16 units) ── vss                          zc1 ──► ihp (high-pass)
       │       │ CDBA1 │ w1 ──┬──► p1   (Rp1: damping)
       │       └───────┘      └──► p2 ┌───────┐ z2 ── C2 (4 units) ── vss    zc2 ──► ibp (band-pass)
       │                              │ CDBA2 │ w2 ──► n3 ┌───────┐
       │                              └───────┘           │ CDBA3 │ zc3 ──► ilp (low-pass)
       └───────────────────────────────────────────── z3 ─┘───────┘
 iref (PTAT) ──► idac ──► ib1 ib2 ib3 (filter, one LSB unit more)    ib4 ──► tune (replica CDBA wired as CDBA1)
 clk ──► nonovl ──► phi1 phi2 latch ──► tune: Csc toggle, hold unit, track-and-holds on vrep and vsc
 vrep, vsc ──► comp (preamp with input offset storage ──► StrongARM ──► SR latch) ──► cmp
 rtl/elbiq_sar.sv: clk rst_n cmp ──► code[5:0] az step en done oor  (drv buffers into the macro)
```

## Results

First cut, every block as transistors (schematic: hand-written SPICE with junction areas and estimated
wire loads; nothing is drawn yet). Each figure names the run that made it. What is not met or not built is
listed in signoff/pending, with its reason.

| row (specification) | limit | tt | ss_cold | ff_hot | run | source |
|---|---|---|---|---|---|---|
| centre frequency after calibration | 19 to 21 kHz | 20.70 kHz (code 29) | no figure (run stops) | no figure (run stops) | signoff sim cal --corner tt; the other corners in .ci/run | schematic |
| Q | 1.7 to 2.3 | 1.86 | no figure (run stops) | no figure (run stops) | the same cal runs | schematic |
| calibration time | at most 200 us | 187.5 us | no figure (run stops) | no figure (run stops) | the same cal runs | schematic |
| power after calibration, clock running | at most 30 uW at tt | 20.26 uW | (tt only) | (tt only) | the same cal run at tt | schematic |
| band-pass THD at Ibias/4 | at most -40 dB | -52.0 dB (code 29) | no figure (run stops) | no figure (run stops) | thd in .ci/run; at Ibias/2 (stretch) -47.1 dB at tt | schematic |
| buffer phase margin | at least 50 deg | 54.4 | 53.7 | 60.4 | signoff sim stab | schematic |
| other loops' phase margin (followers, preamp storing, replica z-w-p-z) | at least 50 deg | 57.9 | 50.9 | 56.3 | signoff sim stab | schematic |
| start-up from a supply ramp | 1 | 1 | 1 | 1 | signoff sim startup | schematic |
| centre frequency over 20 mismatch samples | 19 to 21 kHz | unmet: 7 samples finished, 14.3 to 26.2 kHz (Q 0.89 to 1.87); 13 runs stopped. The CDBA's resistance differs by 15 to 19% (1 sigma) between cells | (tt only) | (tt only) | cal in .ci/run; bench/blocks/cdba_mc.sp | schematic |
| z offset, 3 sigma (stretch) | 5% | 0.28% nominal; 227% (3 sigma of 30 samples, .ci/run) | 11.2% nominal | -13.5% nominal | signoff sim offset | schematic |

The whole-circuit runs are the weak point of this first cut: each takes about 20 minutes, and at ss_cold,
ff_hot and in several mismatch samples ngspice stops with "Timestep too small" a few ns after a clock edge,
so those runs give no figure (doc/failures.md; the same deck with no XSPICE device stops the same way).
f0 and Q come from the band-pass ring-down after a 40 nA input step, by a damped sine fitted on a fitted
final level (scripts/elbiq_measure.py).

## Using it

- Ports of the macro (ip/elbiq.spice): `iin ihp ibp ilp iref clk b0..b5 az step en cmp vdd vss`. iin is a
  current into node n1; the outputs are currents sunk from their nodes (hold them between about 0.3 V and
  vdd - 0.3 V). iref takes a PTAT current of 100 nA at 300 K. The logic is rtl/elbiq_sar.sv; its code, az,
  step and en drive the macro, its cmp input comes from it. Calibration ends 188 clock cycles after reset
  release (done rises); oor flags a code of 0 or 63.
- The source at iin may add at most 0.2 pF to node n1: n1 lies inside the biquad's loop, and more capacitance
  there moves Q (doc/datasheet.md).

## Tools this project needs

ngspice 45 with d_cosim, Verilator (through ngspice's vlnggen), Icarus Verilog, Python 3 with NumPy and pytest,
the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the project's sign-off command. signoff judges the
specification's rows on the project's benches; its last line is the verdict, and only SIGNOFF PASS is
signed off (SIGNOFF OPEN means that all that failed is on the pending list, signoff/pending).

## Commands

On a fresh machine each of these does all of its set-up (Debian packages by name) and builds from source:

- `make main`: calibrates the whole circuit at the typical corner (the cal bench, with the SAR in d_cosim)
  and prints its figures: cal_time_us, code, f0_khz, q, power_uw.
- `make check`: the tests (the project's measurements against known answers, the SAR against an ideal
  comparator in Icarus), then `signoff run` on every configuration in signoff/, then the pending list. CI
  (`.ci/run`) runs this.
- `make bench B=stab CORNER=ss_cold`: one bench at one corner while designing.
- `make plots`: the datasheet's ring-down plot from a cal run at tt (needs Matplotlib, which set-up installs).
- `scripts/run_block.sh bench/blocks/cdba_vi.sp RUNDIR [tt|ss_cold|ff_hot]`: a block bench in plain ngspice.

## Where things are

| path | what |
|---|---|
| ip/ | the blocks, one subcircuit a file: cdba, idac, tune, preamp, strongarm, comp, nonovl, drv, caparray, elbiq |
| rtl/ | the SAR and sequencer (SystemVerilog) |
| bench/ | the benches of the specification's rows (cal, thd, thd_half, stab, startup, offset), the d_cosim wrapper, block benches under bench/blocks |
| scripts/ | the project's measurements (ring-down, THD, phase margin), set-up, the block-bench runner |
| signoff/ | the sign-off configuration, the locked limits (a copy), the pending list |
| tests/ | known-answer tests of the measurements, the SAR's Icarus bench, test decks in tests/cases |
| doc/ | review tables (review.md, design_review.rst), design failures, datasheet and its plots (img/), the CDBA matching analysis (cdba_matching.md) |
