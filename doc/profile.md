# Whole-circuit cal deck: where the time goes, and what each cheap remedy does

This note is for the CI-time line of the budgets (design review R8 and V5). It answers three questions.
Where does a whole-circuit cal run spend its time? Which cheap remedies shorten it? What does each remedy do
to the printed figures?

## What was run

Remedies were tried at tt (0.9 V, 27 C, no mismatch), and four runs checked them at the extreme corners. Each run used one ngspice thread, with at most two runs at a time on
the 8-core machine. Other jobs shared the machine.

- `signoff sim signoff/elbiq.toml cal --corner tt --samples 0`, once, on the tree as it stood at 22:59 UTC on
  24 December. Since then the tree has changed: the clock is in its own include file with the same waveform,
  the decision times are computed from the SAR's counts and are unchanged, and CW_CSC is now 4 fF. This run
  gave code 28, f0_khz 20.293, q 1.856, cal_time_us 129.509 and power_uw 19.958. It took 22 min 57 s of wall
  clock, with 22 min 46 s of user time.
- Copies of the deck that signoff generated for that run, with `rusage all` after `run`. Each copy changes one
  thing. Full copies run to 322 us and go through the ring-down post script. Short copies run to 46 us: reset,
  settling and the MSB's decision, with the decision's held residue printed.
- The same deck at ss_cold and ff_hot, with one remedy applied: chgtol 1e-13 at both corners, and xtrtol 14 at
  ff_hot and, from 2 us on, at ss_cold. Two more runs at ss_cold covered only the operating point and the
  first microsecond, with chgtol 3e-14 and with xtrtol 14. The unmodified runs at those corners came from the
  same tree, started at 22:58 UTC, and serve as the reference.

Not run: a thd or thd_half transient (its window is estimated below), and mismatch samples. No bench, cell or
signoff file was changed.

CPU time depends on the machine's load. Over identical work, the load time per Newton iteration ranged from
3.9 to 5.0 ms between runs (the same deck took 298 s in one run and 356 s in another). So each remedy is
judged first by its Newton iteration count, which is deterministic, and its CPU time is shown beside that count.

## The baseline run (tt)

| quantity | value |
|---|---|
| ngspice user time | 1393 s (23.2 min) |
| transient Newton iterations | 283,748 (2,342 more in the operating point) |
| accepted / rejected time points | 69,167 / 13,699 |
| circuit equations | 2,862 |
| load (device evaluation) | 1279 s, 91.8% |
| matrix factor / solve | 50.5 s, 3.6% / 15.2 s, 1.1% |
| truncation-error check | 25.0 s, 1.8% |
| load time per MOSFET per iteration | 5.65 us (798 MOSFETs) |

The figures per clock cycle below come from the time vector of the full run and from the rusage counts of the
short run. A second short run printed its counts at 20 us. Up to that point it is identical to the first, and
the later split comes from those counts. Stopping and resuming ngspice moves the later points slightly:
15,000 against 15,202 accepted to 46 us.

| phase | accepted points a cycle | rejected a cycle | Newton iterations a cycle | CPU a cycle at 4.5 ms/iteration |
|---|---|---|---|---|
| before reset release (0 to 5.5 us) | 104 | | | |
| calibration (20 to 46 us, measured) | 362 | 103 | 1,711 | 7.7 s |
| parked, clock running (135 to 322 us, derived) | 116 | | 324 | 1.5 s |

The parked phase's iterations are what remains of the full run after the first 46 us and 89 more calibration
cycles at the measured rate. Calibration takes about 78% of the run's iterations. Parked time (clock
running, phases stopped, including the ring-down) takes about 21%.

A calibration cycle now costs 1,711 iterations and 362 accepted points. The notes on tools gave 6.45 s a cycle,
with 222 accepted and 85 rejected points.

### Where the points fall in a cycle (calibration, 5.5 to 135 us, full run)

| interval after a clock edge | accepted points a cycle |
|---|---|
| 0 to 10 ns (the 10 ns ramp, 10 PWL corners) | 170 |
| 10 to 15 ns | 36 |
| 15 to 100 ns | 145 |
| 100 to 500 ns | 11 |

So 57% of the points fall in the 15 ns after an edge, and 97% in the first 100 ns. The two edges cost about the
same: 107 points after the rising edge and 99 after the falling edge, within 15 ns. When the circuit is
parked, 86% of its 116 points a cycle still fall in the 15 ns after an edge. Nothing switches then except
nonovl's first gate input and the clock's adc_bridge. ngspice cuts the step to a tenth of the corner spacing
(0.1 ns) at every PWL corner of the clock, so those points are set by the clock source's 20 corners a cycle.
Only 1,618 steps in the whole run (2.3% of the points) are held at the 100 ns maximum step.

## Devices by block

The count uses the netlist that signoff generated. Each cap_cmim adds a 55 mOhm resistor and a node, but no
MOSFET.

| instance | block | MOSFETs | cap_cmim |
|---|---|---|---|
| XTUNE | tune | 223 | 9 |
| XA1, XA2, XA3 | cdba, 104 each | 312 | 9 |
| XDAC | idac | 109 | |
| XCMP | comp (preamp 37, strongarm 31, arming 4) | 72 | 2 |
| XPH | nonovl | 46 | |
| XDB0..XDB5, XDAZ, XDST, XDEN | drv, 4 each | 36 | |
| XCAP | caparray (26 of its 48 units are dummies, vss to vss) | | 48 |
| total | | 798 | 68 |

Inside tune:

| group | MOSFETs |
|---|---|
| replica as CDBA1 (cdba_bias 22, two followers 34, copy 31, buffer 17) | 104 |
| dummy terminal (one follower) | 17 |
| step sinks, two stacks of 24 units 4u/10u | 48 |
| second rank (delay chain 8, AND 4, drivers 2, switches 4) | 18 |
| step sources 8, step diode 6 + 2, SC reference 2 | 18 |
| logic inversions 6, steering 4, SC switches 4, first-rank switches 4 | 18 |
| total | 223 |

Device evaluation takes 92% of the time, and OSDI devices are not bypassed. So the cost of a block is close to
its share of the MOSFETs: the three filter CDBAs 39%, tune 28%, idac 14%, comp 9%, nonovl 6% and the
buffers 4.5%.

## Remedies tried at tt, one at a time

Full runs go to 322 us, short runs to 46 us. The residues are the six held residues x_uv, from bit 5 to bit 0,
that the deck prints for each decision. The baseline's bit-2 residue is 1.8 uV. The tt code therefore sits on
a decision boundary: any change of more than about 2 uV in that residue can move the code by one LSB without
anything being wrong.

| remedy | run | Newton iterations | accepted / rejected | CPU s | code, f0_khz, q | residues x_uv (uV) |
|---|---|---|---|---|---|---|
| none | full | 283,748 | 69,167 / 13,699 | 1393 | 28, 20.293, 1.856 | -789, 1817.3, 490.8, 1.8, -235.4, -51.5 |
| step sinks: each stack as one 4u/240u device | full | 283,442 | 69,195 / 13,587 | 1250 | 28, 20.293, 1.856 | -1511.7, 2326.7, 878.7, 48.5, -382.1, -185.3 |
| chgtol = 1e-13 (default 1e-14) | full | 181,483 (-36%) | 45,882 / 4,871 | 937 (-33%) | 28, 20.293, 1.856 | -769.9, 1825.4, 497.7, 8.7, -228.6, -43.7 |
| xtrtol = 14 (trtol 14) | full | 245,473 (-13.5%) | 60,152 / 9,920 | 1217 (-13%) | 28, 20.293, 1.856 | -778.5, 1825.3, 493.1, 5.9, -233.2, -48.1 |
| max step 500 ns (.tran 100n 322u 0 500n) | full, stopped at 93 us | 305,168 to 93 us | 31,975 / 9,167 | 788 | none | -678.7, 1941.3, 586.9 (three bits before the stop) |
| none | short | 70,881 | 15,202 / 4,182 | 307 | | -789 |
| chgtol = 1e-13 | short | 41,293 (-42%) | 8,611 / 1,524 | 220 | | -769.9 |
| xtrtol = 14 | short | 59,528 (-16%) | 12,450 / 3,103 | 332 | | -778.5 |
| clock corners every 2 ns instead of 1 ns | short | 67,204 (-5%) | 13,431 / 4,462 | 347 | | -789.3 |

At the other corners, each remedy was added to a copy of the deck that signoff generated for the reference
run at that corner:

| remedy | corner | result |
|---|---|---|
| chgtol = 1e-13 | ss_cold | the operating point fails: gmin and source stepping fail, as they also do without the change, and then the transient operating point, which works without the change, fails too ("Timestep too small; initial timepoint: trouble with node clk", NaN on clk). The run is void. |
| chgtol = 3e-14 | ss_cold (operating point and 1 us only) | the same failure of the transient operating point |
| xtrtol = 14 | ss_cold (operating point and 1 us only) | the same failure of the transient operating point |
| chgtol = 1e-13 | ff_hot | runs the operating point, then stops with "Timestep too small" at 80.513 us, 13 ns into a falling edge. Before the stop, bits 5 to 3 decided as without the change (residues -7133, -1271.1, 442.8 against -7151.8, -1285.8, 440.3). |
| xtrtol = 14 | ff_hot | runs through: code 9, f0 20.781 kHz, q 1.8088, the same as without the change. Residues -7124.2, -1276.4, 439.5, -671.6, -129.2, 55.3 against -7151.8, -1285.8, 440.3, -673.6, -128.4, 56.4. Accepted points 62,156 against 71,078 (-12.5%); 262,889 iterations; 1326 s. |
| xtrtol = 14 from 2 us on (ngspice's stop at 2 us, then option xtrtol=14 trtol=14, then resume) | ss_cold | the operating point passes, with the default factor, and the run goes through: code 52, f0 19.985 kHz, q 1.8594, the same as without the change. Residues 3420.7, 334.5, -484.1, 123.5, -180.6, -23.5 against 3404.1, 325, -486.3, 122.3, -183.3, -26.4. Accepted points 59,306 against 68,861 (-13.9%); 238,238 iterations; 1217 s. ngspice computes the operating point twice and writes "doAnalyses: Too many iterations without convergence / run simulation interrupted" to stderr at the stop, then resumes. |

What each remedy does:

- **Step sinks as one device each.** The sinks lose 46 of the 798 MOSFETs and 184 of the 2,862 equations. The
  iterations are unchanged, so this form would save about 6% of the load time, all of it in device
  evaluation. The code, f0 and q stay the same, but every held residue moves, by up to 0.72 mV (bit 5: -789
  to -1512 uV). The model files set no lmax, and the mismatch (Pelgrom in W·L) is the same for both forms. So a
  single 240 um device should draw nearly the stack's DC current, though no operating point compared the two.
  In a transient they differ. The likely cause: the stack's 23 inner nodes carry the channel's distributed
  charge each time the steering swings sn1 and sn2 between the held node and vdd, and a single quasi-static
  device has no such nodes. The calibration's step is then a different waveform. This is not a model-equivalent form for this use.
- **chgtol = 1e-13.** At tt it saves 36% of the iterations and 33% of the CPU. It removes points in the 15 to
  100 ns after an edge (145 down to 58 a cycle), points on the ramps (170 down to 113), and 64% of the
  rejections. The figures stay the same: code 28, f0 20.293 kHz, q 1.856. The residues all shift the same way,
  by +7 to +19 uV, against a 1.8 uV bit-2 margin at tt. It fails at both extreme corners: ss_cold's
  operating point, and a stop at ff_hot.
- **xtrtol = 14.** At tt it saves 13.5% of the iterations (points after edges 206 down to 174 a cycle, and
  rejections down 28%). The figures stay the same, and the residues move by +2 to +10 uV. As a plain option
  it also breaks ss_cold's transient operating point. In the SAR decks ngspice sets trtol from xtrtol, so
  trtol = 14 alone does nothing.
- **Max step 500 ns.** This setting is slower, not faster. Up to 93 us it took 305,168 iterations, more than
  the whole baseline run, at 7.4 iterations a point against 3.4. Three held residues moved by +96 to +124 uV.
  The run then stopped with "Timestep too small" at 93.000 us, the breakpoint that starts a rising edge, as
  the notes on tools (section ngspice) describe. Long steps between edges make ngspice enter each edge with a large step.
- **Clock corners every 2 ns.** This is not a remedy on the list. It was run short, to measure the clock
  source's share: 5% fewer iterations, 12% fewer accepted points, 7% more rejected points, and the same MSB
  residue. In parked cycles the share would be larger, since the clock's corners set about 100 of the 116
  points. It was not run on other corners. R4's finding stands: a change of the clock moves the stops, and one
  clean run proves nothing.
- **reltol / abstol.** Not run. The notes on tools (section ngspice) record that reltol 1e-3 with vntol 1e-7 halves the points but
  leaves 0.4 mV of tolerance on held levels. The comparator resolves 0.2 mV.

## The thd deck

The tone starts at 140 us, at a zero crossing, after done (about 135 us at tt). The run ends at 640 us, so the
tone lasts 500 us, ten periods. The post script analyses the last 4 periods, 440 to 640 us. Its window
therefore opens 300 us after the tone starts: 9.4 envelope time constants at f0 = 20 kHz and Q = 2
(tau = Q/(pi f0) = 31.8 us), and 7.8 at the slowest filter the rows allow (19 kHz, Q = 2.3, tau = 38.5 us).

A linear band-pass biquad has no harmonics. The tone's start-up transient decays at the natural frequency,
about 0.97 f0, and leaks into the harmonic bins of a 4-period rectangular window. So the project's own thd()
(scripts/elbiq_measure.py), run on the exact response of a linear biquad to the same tone, reads the bias that
the window's start adds. This was computed by arithmetic; no circuit was run:

| window opens after the tone starts | 20 kHz, Q 2 | 20.293 kHz, Q 1.856 (tt) | 19 kHz, Q 2.3 | 21 kHz, Q 1.7 |
|---|---|---|---|---|
| 140 us (run ends at 480 us) | -61 dB | -65 dB | -60 dB | -71 dB |
| 200 us (540 us) | -80 dB | -87 dB | -69 dB | -97 dB |
| 220 us (560 us) | -83 dB | -89 dB | -79 dB | -103 dB |
| 240 us (580 us) | -90 dB | -95 dB | -82 dB | -105 dB |
| 300 us (640 us, as now) | -106 dB | -115 dB | -98 dB | -130 dB |

The bias can add coherently to a true harmonic. To move a reading at the -40 dB limit by no more than 0.1 dB,
the bias must stay 38 dB below the limit, at -78 dB or lower, in the slowest case. A window that opens 220 us
after the tone (5.7 tau at 19 kHz and Q 2.3) meets this. The run can then end at 560 us instead of 640 us,
with the window at 360 to 560 us. The band-pass output's own ringing after done, about 0.5 nA at 150 us in the
cal run, has decayed by the same factor by 360 us. It is then below 0.001 nA, against a tone of about 36 nA
peak at the output.

What this saves is an estimate. At the parked rate of the cal run, 80 us is about 26,000 iterations, or about
2 min of CPU per thd run, out of 25 to 35. The tone may raise the parked rate.

### One run for both tones

The thd deck now calibrates once and plays both tones: a quarter of the follower bias from 170 us, then
half of it from 570 us, a zero crossing eight periods on. The first window stays at 360 to 560 us, and the
second is 790 to 990 us. Doubling the peak at a zero crossing adds a quarter tone that starts at 570 us.
Its start-up transient is the one in the table above, 6 dB lower against the half tone's fundamental. So the
second window, which opens 220 us after the step, carries a bias of at most -85 dB in the slowest case. By
790 us the first tone's own start-up has had 620 us to decay. This was computed by arithmetic from the
table, then once on a linear biquad's exact response to the two-step tone (SciPy's lsim into the project's
thd(), a one-off computation, no circuit): -89.1, -85.3 and -109.2 dB in the second window at 20 kHz Q 2,
19 kHz Q 2.3 and 21 kHz Q 1.7.

Run: `signoff sim signoff/elbiq.toml thd --corner C --samples 0` at tt, ss_cold and ff_hot, side by side
on 26 December, with nothing else on the machine (schematic, caparray extracted). Each took 27.5, 27.5 and
29.2 minutes of wall time to its record; all three had reached done (165 us) within 25 minutes, so the
parked 825 us with the tone took the remaining 3 to 5 minutes.

| corner | code | thd_db, one run | thd_half_db, one run | thd_half_db, its own run (25 December) |
|---|---|---|---|---|
| tt | 27 | -43.77 | -37.56 | -37.59 |
| ss_cold | 43 | -46.62 | -40.72 | -40.70 |
| ff_hot | 12 | -40.83 | -34.68 | -34.70 |

The quarter tone reads the same as before to the printed digit. The half tone is within 0.03 dB of its own
run. One calibration fewer a corner saves three whole-circuit runs in CI.

## Recommendations

1. **thd and thd_half: end the run at 560 us.** The window then opens 220 us after the tone starts, 5.7 tau
   in the slowest case, and the start-up bias is -79 dB there: at most 0.1 dB on a reading at the limit.
   Estimated saving: about 2 min of CPU per run, from the parked rate of the cal run. This was not measured
   on a thd run. In both decks, line 25 `.tran 100n 640u 0 100n` becomes `.tran 100n 560u 0 100n`, and
   line 10's `(440 to 640 us, after 300 us = 9 time constants of the` becomes
   `(360 to 560 us, after 220 us = 7 time constants of the`. The post script's arguments stay the same,
   since it reads the last 4 periods of the record.
2. **No tolerance change in [spice] options.** Each one tried broke ss_cold's operating point: chgtol 3e-14,
   chgtol 1e-13 and xtrtol 14. chgtol 1e-13 also stopped ff_hot at an edge. The tt savings (36% and 13.5%)
   cannot be taken as written.
3. **A candidate, not yet adopted: truncation-error factor 14 after the first 2 us.** At tt this saves
   13.5% of the iterations. ff_hot and ss_cold show 12.5% and 13.9% fewer accepted points. Every printed
   figure stays the same at all three corners, and the residues move by 1 to 28 uV. The operating point and
   the first 2 us keep the present factor of 7, since ss_cold's transient operating point fails with 14. The
   form was run once at each corner. It was not run on mismatch seeds or on a thd deck, and not through
   `signoff sim`. Two things must be checked before it is taken. First, whether signoff reads the
   interrupted-run message at the stop as an ngspice error that voids the run. Second, whether every run of
   the sign-off set (23 cal, 6 thd) runs through, since a tolerance change moves the stops (design review
   R4). The edit: in bench/cal.sp after line 29, and in bench/thd.sp and bench/thd_half.sp after line 28
   (`set num_threads=1`), the line `run` becomes
   `stop when time > 2u`, `run`, `delete all`, `option xtrtol=14 trtol=14`, `resume`, one a line, with a
   comment that says why. The [spice] options stay as they are.
4. **Keep the step-sink stacks and the 100 ns maximum step.** The single-device form changes the held
   residues by up to 0.72 mV. The longer maximum step is slower and stopped the run.
5. **What is left for the CI-time line.** A calibration cycle costs 1,711 Newton iterations over 798 MOSFETs:
   7.7 s at this machine's load, 6.6 s at the lightest load seen. The line's 4 s needs about 45% less. No
   cheap remedy tried gives that and runs at every corner. In the measurements, the larger costs sit
   elsewhere:
   - the clock source's PWL corners, which set most of the 170 ramp points a cycle and about 100 of the 116
     points of each parked cycle;
   - the parked phase, 21% of a cal run and more of a thd run, where the clock runs with R4's corners but
     only nonovl's first gate sees it;
   - the filter's three CDBAs, 39% of the devices during the calibration.

   Any change to the clock source must be checked for stops at every corner and seed (design review R4).

## Applied after the profile

- thd and thd_half end at 560 us, the window at 360 to 560 us (recommendation 1). Run: signoff sim thd and
  thd_half at each corner (datasheet, Results).
- cal: the parked phase shortened by 40 cycles (the step at 172 us, the run to 282 us), then undone. It gave
  the same figures at the three corners, but mismatch sample 2 (code 31, a slow filter with Q near 2.8) still
  rang from the search's last trials when the step came 37 us after done, and its ring-down was no damped
  sine (the fit left 5.6% of the swing): no value. With the step at 212 us, 77 us after done, the same sample
  reads 14.131 kHz, Q 2.78. With two corners an edge the 40 parked cycles cost little, so the step stays at
  212 us and the run ends at 322 us. Runs: signoff sim cal at each corner and over the 20 samples; sample 2's
  deck with the step at 212 us.
- The truncation-error factor 14 from 2 us on (recommendation 3), in the cal, thd and thd_half decks: the
  operating point and the first 2 us keep [spice]'s 7.
- The clock's edges after done with two corners each (bench/clk_1mhz.inc, written by scripts/clk_inc.py):
  up to 140 us each edge keeps its corner every 1 ns (design review R4); from 141 us, after done at 135 us,
  each 10 ns edge has only its two ends instead of eleven corners. The waveform is the same; only ngspice's
  breakpoints differ, and in the parked phase nothing switches on the clock but nonovl's first gate. It is
  one PWL source, as before. A first form, the fine PWL followed by a pulse source in series (a node more),
  ran the three corners with the same figures and 19 of the 20 samples through, but sample 6's operating
  point failed (gmin and source stepping, then the transient operating point: "trouble with node iin").
  With one source, source stepping finds it (that sample's deck with the old clock, operating point and
  2 us; then signoff sim cal over samples 1 to 6 with the committed clock).

With all four, on 25 December, up to 11 runs side by side on the 8 cores (block-bench runs among them).
The first set ran with the two-source clock, the second with the one source that is committed; the cal
runs of both had the step at 172 us and ended at 282 us, the last rows are the committed cal deck:

| run | clock | user time | against | figures |
|---|---|---|---|---|
| cal, tt | two sources | 822 s | 1393 s (the baseline above) | code 27, 20.115 kHz, Q 1.8562, 19.78 uW: the same as before |
| cal, ss_cold | two sources | 817 s | | code 51, 19.845 kHz, Q 1.8595, 18.62 uW: the same |
| cal, ff_hot | two sources | 871 s | | code 8, 20.542 kHz, Q 1.8082, 23.18 uW: the same |
| cal, tt and 20 samples (-j 6) | two sources | 746 s a run on average | | nominal as above; sample 6 stopped in its operating point, sample 2 gave no ring-down fit |
| thd, tt / ss_cold / ff_hot | two sources | 890 / 919 / 978 s | | codes 27, 51, 8; -52.37, -51.14, -46.70 dB |
| thd_half, tt / ss_cold / ff_hot | two sources | 889 / 917 / 919 s | | codes 27, 51, 8; -47.50, -46.01, -41.14 dB |
| cal, ss_cold | one source | 765 s | | code 51, 19.845 kHz, Q 1.8596, 18.62 uW |
| cal, ff_hot | one source | 806 s | | code 8, 20.541 kHz, Q 1.8082, 23.18 uW |
| cal, tt and samples 1 to 6 (-j 7) | one source | | | nominal code 27, 20.114 kHz, Q 1.8562; samples 1 to 5 as with two sources, sample 6 now goes through (code 25, 16.295 kHz) |
| thd, ff_hot | one source | 887 s | | code 8, -46.70 dB |
| cal to 322 us, tt | one source | 678 s (three runs on the machine) | | code 27, 20.114 kHz, Q 1.856, 19.78 uW |
| cal to 322 us, ss_cold | one source | 674 s | | code 51, 19.845 kHz, Q 1.8597, 18.62 uW |
| cal to 322 us, ff_hot | one source | 713 s | | code 8, 20.541 kHz, Q 1.8082, 23.18 uW |

The thd decks were not run with the old clock and tolerances at 560 us, so their saving has no measured
baseline here; the parked phase, 420 of their 560 us, is where the two-corner edges act.

The cal run at tt now costs 11 to 14 minutes of one core, with 3 to 11 runs on the machine, against the
line's 10, so ci_time stays on the pending list. The .ci/run of the tree with the step at 172 us took 3445 s
(57 minutes) on 8 cores.

## Tried on the copy cell and not taken

- chgtol 1e-13 from 2 us on, beside xtrtol 14, in the cal, thd and thd_half decks (signoff sim cal thd
  thd_half -j 8 on a copy, 25 December, stopped after its first wave). The eight cal runs of that wave ran
  through in about 14.5 minutes of wall time each, with three niced block runs on the machine, but the
  comparator decided against its printed residue in five of them: tt bit 1 at +114.6 uV with cmp 0 (code 25
  against 27), ff_hot bit 1 at -418.7 uV with cmp 1 (code 14 against 12), samples 2 to 5 by 0.16 to 1.42 mV
  (Design failures, section "ci time: chgtol 1e-13 from 2 us on decides wrong"). The default charge tolerance stays.
