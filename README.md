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
 iref (PTAT) ──► idac ──► ib1 ib2 ib3 (filter)    ib4 (two LSB units more) ──► tune (replica CDBA wired as CDBA1)
 clk ──► nonovl ──► phi1 phi2 latch ──► tune: Csc toggle, hold unit, track-and-holds on vrep and vsc
 vrep, vsc ──► comp (preamp with input offset storage ──► StrongARM ──► SR latch) ──► cmp
 rtl/elbiq_sar.sv: clk rst_n cmp ──► code[5:0] az step en done oor  (drv buffers into the macro)
```

## Results

Every block as transistors: schematic (hand-written SPICE with junction areas and estimated wire loads), with
the capacitor array drawn and its extracted netlist in every bench. The CDBA is drawn too, DRC and LVS clean
with its own rows on its extracted netlist; the whole-circuit benches still simulate its schematic
(signoff/pending, layout_cdba). Each figure names the run that made it.
What is not met or not built is listed in signoff/pending, with its reason; the full table over corners and
mismatch is signoff's own, printed by .ci/run.

| row (specification) | limit | tt | ss_cold | ff_hot | run | source |
|---|---|---|---|---|---|---|
| centre frequency after calibration | 19 to 21 kHz | 19.996 kHz (code 27) | 19.571 kHz (code 43) | 20.358 kHz (code 12) | signoff sim signoff/elbiq.toml cal thd thd_half -j 8, 25 December | schematic, caparray extracted |
| Q | 1.7 to 2.3 | 2.088 | 2.069 | 2.111 | the same run | schematic, caparray extracted |
| calibration time | at most 200 us | 159.5 us | 159.5 us | 159.5 us | the same run | schematic, caparray extracted |
| power after calibration, clock running | at most 30 uW at tt | 22.68 uW | 21.56 uW | 25.64 uW | the same run | schematic, caparray extracted |
| band-pass THD, tone peak a quarter of the follower bias | at most -40 dB | -43.77 dB | -46.62 dB | -40.83 dB | signoff sim thd --corner C, 26 December | schematic, caparray extracted |
| band-pass THD, tone peak a half of the follower bias (stretch) | at most -40 dB | -37.56 dB | -40.72 dB | -34.68 dB | the same thd run (its second tone) | schematic, caparray extracted |
| buffer phase margin | at least 50 deg | 57.0 | 60.9 | 61.6 | signoff sim stab --corner C | schematic |
| other loops' phase margin (followers, preamp storing, replica z-w-p-z) | at least 50 deg | 57.9 | 50.9 | 56.3 | signoff sim stab --corner C | schematic |
| f0 over the 20 mismatch samples | each 19 to 21 kHz | 17 of 20 inside, 18.42 to 21.28 kHz (sigma 3.3%) | | | the same run | schematic, caparray extracted |
| start-up: every bias and signal net of the filter within 10 mV of steady 280 us after a 10 us ramp | started | 1 (0.05 mV) | 1 (0.41 mV) | 1 (0.01 mV) | signoff sim startup --corner C, 25 December | schematic, caparray extracted |
| systematic f0 error (architecture's budget) | +-1% | -0.02% | -2.1% | +1.8% | the cal runs against 20 kHz | schematic, caparray extracted |
| capacitor array: DRC, LVS, C1/C2, C1/Csc | clean; 3.96..4.04; 15.84..16.16 | clean, 48 devices match; 3.9885..3.9906; 15.90..15.92 (all corners) | | | signoff run signoff/caparray.toml | extracted |
| CDBA: DRC, LVS; Reff at 110 / 190 nA straddles the SC resistor's 399 kOhm | clean; above / below 399.4 kOhm | clean, 136 MOSFETs and 3 MIMs match, 13165 um2; 496.4 / 318.1 kOhm | 477.7 / 308.8 kOhm | 539.4 / 339.0 kOhm | signoff run signoff/cdba.toml | extracted (the whole-circuit benches still simulate the CDBA's schematic) |

The z offset (a stretch row) and the rest are run by .ci/run at every corner and sample; their
figures are in its report (build/signoff/elbiq/) and, where unmet, in signoff/pending. The whole-circuit runs
go through at every corner with the clock written as PWL along its edges during the calibration (design
review R4) and with two corners an edge after done, each about 15 to 20 minutes of one core with the copy cell
(doc/profile.md). f0 and Q come from the band-pass ring-down after a 40 nA input step, by a damped sine
fitted on a fitted final level (scripts/elbiq_measure.py). doc/datasheet.md has the calibration's timing,
its decisions at each corner, the curves and the blocks.

## Using it

- Ports of the macro (ip/elbiq.spice): `iin ihp ibp ilp iref clk b0..b5 az step en cmp vdd vss`. iin is a
  current into node n1; the outputs are currents sunk from their nodes (hold them between about 0.3 V and
  vdd - 0.3 V). iref takes a PTAT current of 100 nA at 300 K. The logic is rtl/elbiq_sar.sv; its code, az,
  step and en drive the macro, its cmp input comes from it. Calibration ends 160 clock cycles after reset
  release (done rises); oor flags a code of 0 or 63. f0 then drifts with supply and temperature; recalibrate
  after a change of either.
- The source at iin may add at most 0.2 pF to node n1: n1 lies inside the biquad's loop, and more capacitance
  there moves Q (doc/datasheet.md).

## Tools this project needs

ngspice 45 with d_cosim, Verilator (through ngspice's vlnggen), Icarus Verilog, KLayout with the kit's PCells,
Magic and Netgen (through signoff), Python 3 with NumPy and pytest,
the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the project's sign-off command. signoff judges the
specification's rows on the project's benches; its last line is the verdict, and only SIGNOFF PASS is
signed off (SIGNOFF OPEN means that all that failed is on the pending list, signoff/pending).

## Commands

On a fresh machine each of these does all of its set-up (Debian packages by name) and builds from source:

- `make main`: calibrates the whole circuit at the typical corner (the cal bench, with the SAR in d_cosim),
  shows a line for each trial code of the search as the simulation reaches it, and prints the figures:
  cal_time_us, code, f0_khz, q, power_uw.
- `make check`: the tests (the project's measurements against known answers, the SAR against an ideal
  comparator in Icarus), then `signoff run` on every configuration in signoff/, then the pending list. CI
  (`.ci/run`) runs this; it prints its own time: 5863 s on 8 cores on 26 December (a clean clone, empty HOME; 26
  whole-circuit runs, the thd run with both tones among them), past the 75 minutes CI aims at (pending
  list, ci_time).
- `make bench B=stab CORNER=ss_cold`: one bench at one corner while designing.
- `make plots`: the datasheet's ring-down plot from a cal run at tt (needs Matplotlib, which set-up installs).
- `make decisions`: the cal run at each corner and every decision's held residue against cmp (doc/img/decisions.png).
- `make f0-code`: f0 and Q against the forced code by .ac at each corner, and the code that centres 20 kHz.
- `make dac-range`: the replica's DC balance code over MOS x cap corner x 0 and 70 C and 20 seeds at each corner, against 4..59 (doc/dac_range.md).
- `make crossings`: each block's shortest bench at ss_cold, ff_hot and the corners that cross them (ss with res and cap bcs, ff with wcs, ff 70 C at 0.85 V), three runs at a time, into build/crossings/crossings.csv (doc/crossings.md).
- `make layout`, `make layout-png`: the capacitor array and the CDBA drawn with the kit's PCells (build/layout/caparray.gds, cdba.gds) and their pictures.
- `scripts/run_block.sh bench/blocks/cdba_vi.sp RUNDIR [tt|ss_cold|ff_hot|MOS_CAP_TEMP[_VDD]]`: a block bench in plain ngspice.

## Where things are

| path | what |
|---|---|
| ip/ | the blocks, one subcircuit a file: cdba, idac, tune, preamp, strongarm, comp, nonovl, drv, caparray, elbiq |
| rtl/ | the SAR and sequencer (SystemVerilog) |
| bench/ | the benches of the specification's rows (cal, thd, stab, startup, offset), the d_cosim wrapper, block benches under bench/blocks |
| scripts/ | the project's measurements (ring-down, THD, phase margin, decisions), plots, set-up, the block-bench runner, the benches' clock (clk_inc.py writes bench/clk_1mhz.inc: `make clk-inc`) |
| signoff/ | the sign-off configuration, the locked limits (a copy), the pending list |
| tests/ | known-answer tests of the measurements, the SAR's Icarus bench, test decks in tests/cases |
| doc/ | the review table (design_review.rst), design failures, datasheet and its plots (img/), the CDBA matching analysis (cdba_matching.md), the DAC range (dac_range.md), the blocks at crossed corners (crossings.md), the cal deck's profile (profile.md) |
| layout/ | the klayout.db scripts that draw the capacitor array and the CDBA |
