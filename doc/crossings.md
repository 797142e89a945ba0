# Crossings

The specification names three corners, and each pairs a MOS corner with its own passives, supply and
temperature: tt (MOS tt, res and cap typ, 0.9 V, 27 C), ss_cold (ss, wcs, 0.85 V, 0 C) and ff_hot (ff, bcs,
1.0 V, 70 C). A chip can also be slow in one respect and fast in another. Design review R7 asks that each
block still works at corners that cross the named ones. `make crossings` is the recorded check. It runs each
block's shortest bench once at each crossing and at the named corner nearest to it. It is not part of CI.

Result: the crossings add two cases to a listed miss, the comparator bench's wrong decisions (ss_bcs_0_0.85
and ff_wcs_70_1.0). They also add one new case: at ss_cold and ss_bcs_0_0.85 the operating point of the tune
and comparator benches fails, and their transients start from a transient operating point. cdba, idac,
nonovl and the filter at forced codes reach what their datasheet sections ask at every crossing. At ff 70 C
and 0.85 V the replica's equal-step code on the DAC's own currents is 8.2, so ff_hot's DAC-range miss
(1.6, below 4) does not occur at the lower supply.

## The crossings

| run | MOS | res, cap | T (C) | vdd (V) | what it crosses | nearest named corner |
|---|---|---|---|---|---|---|
| ss_cold | ss | wcs | 0 | 0.85 | slow and cold at 0.85 V (a named corner itself) | |
| ss_bcs_0_0.85 | ss | bcs | 0 | 0.85 | slow transistors, fast passives | ss_cold |
| ff_hot | ff | bcs | 70 | 1.0 | (named) | |
| ff_bcs_70_0.85 | ff | bcs | 70 | 0.85 | fast and hot at the lowest supply | ff_hot |
| ff_wcs_70_1.0 | ff | wcs | 70 | 1.0 | fast transistors, slow passives | ff_hot |

scripts/run_block.sh runs each bench at a grid point MOS_CAP_TEMP_VDD: the kit's mos_ss or mos_ff section,
cap_ and res_ of the named corner, the temperature and the supply. Without _VDD the supply follows the MOS
corner, as the dac-range and f0-code targets use it. The script checks that the deck copy holds the corner's
supply and temperature lines. tt is not run here: every crossing lies nearer to ss_cold or ff_hot.

## What is run

| block | bench | why this one | ngspice cpu a run (s) |
|---|---|---|---|
| cdba | bench/blocks/cdba_vi.sp | terminal resistance, copy gain, HD2, power and parking at the corner: is the cell still a resistor and a copier | 20 to 22 |
| idac | bench/blocks/idac_dc.sp | currents at codes 0, 27, 63, tracking, settling, start-up, compliance | 8 to 11 |
| nonovl | bench/blocks/nonovl_tran.sp | phase gaps, strobe position, power | 2 to 3 |
| tune | bench/blocks/tune_step.sp | held replica and SC steps at codes 0, 32, 63 and their equal-step code | 265 to 303 |
| comp | bench/blocks/comp_tran.sp | four decisions at a residue of 0.1 mV on the tune cell's own held levels | 396 to 438 |
| filter | bench/blocks/f0_code.sp | f0 and Q of ibp/iin by .ac at forced codes, and the code that centres 20 kHz (scripts/f0_code.py) | 158 to 184 |

- No bench took more than 10 minutes of one core, so none is left out. For cdba we chose cdba_vi over
  cdba_ac (loop gains and lags, 7 s at tt), which these runs did not cover.
- Each run is plain ngspice with one thread (every deck's control block sets num_threads=1) in its own folder,
  build/crossings/BENCH/CORNER. That folder holds the deck copy, its log, run.out, exit_status and seconds
  (wall, user and system). The target runs its runs through a sub-make with -j3, so no more than three run
  at a time, whatever -j it was given. There are no random sources.
- scripts/crossings.py reads every run's `name = value` lines into build/crossings/crossings.csv (one row a
  figure: bench, corner, figure, value, status, wall and cpu seconds) and prints each bench's key figures, corners
  across, into crossings.txt. For f0_code it takes f0 and Q at codes 0 and 63 and the centring code from
  scripts/f0_code.py. It exits non-zero when a run has no log or exit status, ngspice exited non-zero, a
  figure line is garbled (no number, nan), a key figure is missing, a code of f0_code failed, or the log
  shows a failed run: "simulation(s) aborted", "Timestep too small", "Error" or a transient operating point
  ("Transient op"; a failed operating point is no proof of equilibrium). A failed run's figures are kept in
  the CSV with the reason as their status, marked * in the text table. tests/test_crossings.py tests it.

Command: `make crossings`, run on 2026-12-25 from 01:32 to 01:58 UTC, 30 runs in 26 minutes of wall time
on a machine shared with eight other simulations. The tree was commit bb8e812, with that day's uncommitted
changes in the working tree. Of those, bench/clk_1mhz.inc (the PWL clock, included by comp_tran.sp) reaches
these benches. ip/ was unchanged. The summary was then run again with the version of scripts/crossings.py
recorded here, which keeps a failed run's figures beside its reason. Its exit status is 1, for the three
transient-operating-point runs below. Every figure is schematic (the capacitor array as ip/caparray.spice,
not extracted) and free of mismatch.

## Results

Each crossing stands beside its nearest named corner. A * marks a run whose transient started from a
transient operating point (see the cases below). cdba_vi, idac_dc and nonovl_tran hold no resistor or
capacitor of the kit, so at ss_bcs_0_0.85 and ff_wcs_70_1.0 they are the same netlists as at ss_cold and
ff_hot, and they gave the same figures. For these three blocks, only ff_bcs_70_0.85 is new.

### cdba (bench/blocks/cdba_vi.sp)

| figure | ss_cold | ss_bcs_0_0.85 | ff_hot | ff_bcs_70_0.85 | ff_wcs_70_1.0 | must reach |
|---|---|---|---|---|---|---|
| V_X0 (V) | 0.413 | 0.413 | 0.291 | 0.283 | 0.291 | |
| Reff at ib = 100 / 143 / 200 nA (kOhm) | 542.7 / 407.4 / 312.2 | same | 541.1 / 405.7 / 311.4 | 583.0 / 433.2 / 330.2 | same as ff_hot | |
| ib where Reff = 398 kOhm (nA) | 147.3 | 147.3 | 146.5 | 158.8 | 146.5 | 110 to 190 |
| copy gain p to z | 0.983 | 0.983 | 0.976 | 0.975 | 0.976 | |
| terminal HD2 at ib/4, ib/2 (%) | 0.08, 0.16 | same | 0.15, 0.30 | 0.16, 0.32 | same as ff_hot | at most 0.5 |
| power at 143 nA (uW) | 5.10 | 5.10 | 7.43 | 5.91 | 7.43 | 6 at tt |
| parked current (nA) | 0.004 | 0.004 | 3.78 | 3.60 | 3.78 | under 10 |

ib at 398 kOhm comes from the three Reff figures, interpolated linearly in ln Reff against ln ib. At ff 70 C
the supply moves Reff: from 1.0 to 0.85 V, Reff at 143 nA rises by 6.8%. This is within what the cell must
reach, but the section's "the bias does not depend on vdd" does not hold for Reff at that corner.

### idac (bench/blocks/idac_dc.sp)

| figure | ss_cold | ss_bcs_0_0.85 | ff_hot | ff_bcs_70_0.85 | ff_wcs_70_1.0 | must reach |
|---|---|---|---|---|---|---|
| ib1 / ib4 at code 27 (nA) | 137.1 / 135.6 | same | 182.3 / 180.3 | 177.1 / 175.2 | same as ff_hot | |
| ib4 at codes 0, 63 (nA) | 95.8, 189.2 | same | 127.1, 251.6 | 123.5, 244.5 | same as ff_hot | |
| ib1/ib4 against (65 + code)/(64 + code), codes 0, 27, 63 | within 0.001% | same | within 0.005% | within 0.004% | same as ff_hot | 0.5% (1 sigma; systematic part here) |
| compliance, pin at 0.5 V: ib1 code 63, ib4 code 0 (%) | -0.05, -0.03 | same | -0.11, -0.13 | -0.16, -0.18 | same as ff_hot | holds at 0.5 V |
| 1% settling, slowest of four steps (us) | 0.18 | 0.18 | 0.13 | 0.13 | 0.13 | 3 |
| start-up after a 10 us ramp (us) | 33.3 | 33.3 | 30.6 | 30.3 | 30.6 | |
| DAC's own power (uW) | 0.93 | 0.93 | 1.44 | 1.20 | 1.44 | 3 at tt |
| ib4 parked, code 27 (nA) | 0.023 | 0.023 | 0.009 | 0.007 | 0.009 | |

At ff 70 C, Ibase falls by 2.8% from 1.0 to 0.85 V (127.1 to 123.5 nA at code 0).

### nonovl (bench/blocks/nonovl_tran.sp)

| figure | ss_cold | ss_bcs_0_0.85 | ff_hot | ff_bcs_70_0.85 | ff_wcs_70_1.0 | must reach |
|---|---|---|---|---|---|---|
| gap at clk's rise, at clk's fall (ns) | 3.65, 13.63 | same | 1.62, 8.79 | 2.16, 10.96 | same as ff_hot | above 0 |
| strobe: start, width, end before phi1 (ns) | 3.49, 13.17, 1.12 | same | 0.91, 8.31, 0.73 | 1.26, 10.45, 0.86 | same as ff_hot | end at least 0 |
| power (uW) | 0.26 | 0.26 | 0.46 | 0.31 | 0.46 | 0.5 |

### tune (bench/blocks/tune_step.sp)

| figure | ss_cold * | ss_bcs_0_0.85 * | ff_hot | ff_bcs_70_0.85 | ff_wcs_70_1.0 | must reach |
|---|---|---|---|---|---|---|
| held steps rep / sc, code 0 (mV) | 17.28 / 13.14 | 18.93 / 16.22 | 25.72 / 24.14 | 25.03 / 22.80 | 23.39 / 19.43 | |
| code 32 (mV) | 21.48 / 19.19 | 22.51 / 22.99 | 28.95 / 33.08 | 28.46 / 31.42 | 27.57 / 27.39 | |
| code 63 (mV) | 23.84 / 24.50 | 24.48 / 29.03 | 30.82 / 41.00 | 30.39 / 39.04 | 29.96 / 34.33 | |
| equal-step code on the bench's law Ibase (1 + code/64) | 56.29 | 27.41 | 8.92 | 13.93 | 33.23 | |
| the same on the DAC's own currents | 50.73 | 23.04 | 1.60 | 8.19 | 23.58 | 4..59 |
| the filter's centring code (f0_code, below) | 50.88 | 26.15 | 4.97 | 11.85 | 23.55 | |

"On the DAC's own currents" maps the bench's current Ibase (1 + code/64) to the idac code that gives the same
ib4. The idac law here is the straight line through ib4 at codes 0 and 63 from idac_dc.sp at the same corner,
as in the datasheet's tune section. The equal-step code lies below the filter's centring code by 0.2 code at
ss_cold, 3.1 at ss_bcs_0_0.85, 3.4 at ff_hot, 3.7 at ff_bcs_70_0.85 and 0.0 at ff_wcs_70_1.0. The datasheet
gives 1.45 for tt (typ). The gap follows the capacitor corner (about 0 at wcs, 1.5 at typ, 3 to 4 at bcs),
not the MOS corner. These runs do not collect the retention figures (the cycle-by-cycle lines).

### comp (bench/blocks/comp_tran.sp)

| figure | ss_cold * | ss_bcs_0_0.85 | ff_hot | ff_bcs_70_0.85 | ff_wcs_70_1.0 | must reach |
|---|---|---|---|---|---|---|
| the cell's own held difference, bits 0 to 3 (uV) | 1845, 2212, 2014, 1957 | 9646, 804, 88, 29 | -4942, -3382, -3222, -3207 | -3909, -2295, -2135, -2119 | 58, 470, 496, 497 | |
| decisions at residues +, -, -, + 0.1 mV (cmp; right is 1 0 0 1) | 0 0 0 0 | 0 1 0 1 | 1 1 1 1 | 1 0 0 1 | 1 1 1 1 | |
| wrong decisions | 2 | 2 | 2 | 0 | 2 | 0 |
| az fall after clk's rise, strobe after clk's fall (ns) | 6.01, 3.43 | 6.01, 3.43 | 6.01, 0.86 | 6.01, 1.19 | 6.01, 0.86 | |

### Filter at forced codes (bench/blocks/f0_code.sp, scripts/f0_code.py)

| figure | ss_cold | ss_bcs_0_0.85 | ff_hot | ff_bcs_70_0.85 | ff_wcs_70_1.0 | must reach |
|---|---|---|---|---|---|---|
| f0 at code 0, 63 (kHz) | 12.31, 21.70 | 15.02, 26.48 | 18.77, 32.96 | 17.27, 30.67 | 15.38, 27.00 | 20 kHz inside |
| code that centres 20 kHz | 50.88 | 26.15 | 4.97 | 11.85 | 23.55 | 4..59 (DAC range) |
| Q at that code | 1.857 | 1.884 | 1.817 | 1.804 | 1.808 | 1.7 to 2.3 |
| f0 step a code (%) | 0.71 | 0.92 | 1.25 | 1.14 | 0.95 | |

ss_cold and ff_hot give the datasheet's centring codes (50.88, 4.97) again. With ss_bcs_0 the dac-range grid
puts the replica's DC balance at 23.14, and with ff_wcs_70 at 21.20, the same netlists as two of these
crossings. Both lie 2.4 to 3.0 codes below the centring codes here. At the named corners the gap is 1.6 to 4.2 codes
(doc/dac_range.md against the datasheet's centring codes).

## Where a block stops working or misses

- comp at ss_bcs_0_0.85 and ff_wcs_70_1.0: 2 of 4 decisions wrong at 0.1 mV (errors = 2), against 0 wrong.
  This is a listed miss (pending: comp_bench_corners, which names ss_cold and ff_hot only); its line should
  name these two crossings as well. The crossings weaken the cause the line suggests. At ff_wcs_70_1.0 code
  32 lies near the equal-step code (33.2 on the bench's law), and the held differences the bench cancels
  are 0.06 to 0.50 mV, yet cmp reads 1 at all four decisions. It reads 1 1 1 1 at ff_hot too, and 0 0 0 0
  at ss_cold. The output follows the corner, not the residue's sign: at those corners a residual offset of
  more than 0.1 mV is left after the storage. At ff_bcs_70_0.85 all four decisions are right.
- tune_step at ss_cold and at ss_bcs_0_0.85, and comp_tran at ss_cold: the operating point fails (gmin
  stepping and source stepping both fail), and ngspice starts the transient from a transient operating
  point ("Note: Transient op started" in the logs). The figures above come from that start, so they are no
  proof of equilibrium. The datasheet's ss_cold figure for tune_step (equal-step code 56.29) is the same
  number, as it would be from the same start. comp_tran at ss_bcs_0_0.85 found its operating point (dynamic
  gmin). This is a row to add: it is design review R7's "no second operating state", and it is not listed;
  the pending line "crossings" names only f0_code's rshunt. The tune cell alone, bench/blocks/tune_op.sp
  (phases held high), found its operating point at both corners by gmin stepping in a plain run (not part
  of the target). So the failing start comes with the phase generator and the switching in the benches.
- tune's equal step inside 4..59 on the DAC's own currents: met at every crossing (23.0, 8.2, 23.6). ff_hot
  stays at 1.6, the listed miss (pending: dac_range; design review R9). At 0.85 V the same ff 70 C corner
  lands at 8.2.
- cdba, idac, nonovl and the filter at forced codes: nothing missed at any crossing. The margins closest to
  their limits: at ff_bcs_70_0.85, ib where Reff = 398 kOhm is 158.8 nA (limit 190), terminal HD2 at ib/2
  is 0.32% (0.5), and the DAC's compliance is -0.18% at 0.5 V. nonovl's power is 0.46 uW at ff_hot and
  ff_wcs_70_1.0 (0.5).
- Not covered by these runs: the saturation margin of each device (the other half of R7's check; no block
  bench prints it), cdba_ac's loop gains and lags, mismatch, and the whole calibration at the crossings (the
  cal bench runs at the named corners only).

Since then (first cut of the CDBA replaced by the copy cell; not a rerun of the target): tune_step.sp and
comp_tran.sp carry `.options rshunt=1e12` (1 TOhm from every node; the held nodes had no DC path with their
switches open). At ss_cold, run alone with scripts/run_block.sh, tune_step's operating point is found by
source stepping and comp_tran's by dynamic gmin stepping; comp_tran still decides 2 of 4 wrong there (cmp 0
0 0 0). The block figures of the cdba rows above are the first cut's; the copy cell's, at the named corners,
are in the datasheet (cdba, Reached). `make crossings` has not been run again.
