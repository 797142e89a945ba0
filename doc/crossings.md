# Crossings

The specification names three corners, and each pairs a MOS corner with its own passives, supply and
temperature: tt (MOS tt, res and cap typ, 0.9 V, 27 C), ss_cold (ss, wcs, 0.85 V, 0 C) and ff_hot (ff, bcs,
1.0 V, 70 C). A chip can also be slow in one respect and fast in another. Design review R7 asks that each
block still works at corners that cross the named ones. `make crossings` is the recorded check. It runs each
block's shortest bench once at each crossing and at the named corner nearest to it. It is not part of CI.

Result, on the copy cell (ip/cdba.spice since its third matching attempt): every run finds its operating
point (the 1 TOhm shunt on the held nodes; no run starts from a transient operating point, where the first
cut's tune and comparator benches did at ss_cold and ss_bcs_0_0.85). At every crossing, the figures these
runs print meet their datasheet sections' limits: for idac, nonovl, the filter at forced codes and the tune
cell, and for cdba its resistance, copy gain, HD2, power and parking (cdba_vi). The filter's centring code
lies in 8.98..44.00 and the tune cell's equal-step code on the DAC's own currents in 6.2..47.9, both inside
4..59. No loop of the CDBA was run at the crossings (cdba_ac was not), so its buffer and follower margins
have no figure here. The comparator bench still decides wrong at four of the five corners (2, 2, 0, 2 and 1
of 4), a listed miss (pending: comp_bench_corners).

The drawn CDBA's buffer fails the 50-degree margin at ss_bcs_0_0.85 (below: Where a block stops working or
misses).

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
| cdba | bench/blocks/cdba_vi.sp | terminal resistance, copy gain, HD2, power and parking at the corner: is the cell still a resistor and a copier | 41 to 44 |
| idac | bench/blocks/idac_dc.sp | currents at codes 0, 27, 63, tracking, settling, start-up, compliance | 13 to 24 |
| nonovl | bench/blocks/nonovl_tran.sp | phase gaps, strobe position, power | 3 to 4 |
| tune | bench/blocks/tune_step.sp | held replica and SC steps at codes 0, 32, 63 and their equal-step code, after the SAR's 52 settle cycles | 542 to 628 |
| comp | bench/blocks/comp_tran.sp | four decisions at a residue of 0.1 mV on the tune cell's own held levels | 538 to 633 |
| filter | bench/blocks/f0_code.sp | f0 and Q of ibp/iin by .ac at forced codes, and the code that centres 20 kHz (scripts/f0_code.py) | 255 to 371 |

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

Command: `make crossings`, run on 2026-12-25 from 15:13 to about 15:53 UTC on the tree of commit 7d5d5dc
(the copy cell), 30 runs, with up to eight other simulations on the machine. bench/blocks/tune_step.sp then
took the SAR's 52 settle cycles in place of the first cut's 22 (its en at 1 us, the trial code at 53 us,
the held levels at 62.45 and 70.45 us), and its five runs were made again with the make target's own
per-run goals (`make -j5 crossings-tune_step@CORNER`, 15:58 to 16:12 UTC); the summary
(scripts/crossings.py) was run on all 30 and exits 0. Every figure is schematic (the capacitor array as
ip/caparray.spice, not extracted) and free of mismatch. The first cut's results are in this document's
history.

## Results

Each crossing stands beside its nearest named corner. cdba_vi, idac_dc and nonovl_tran hold no resistor or
capacitor of the kit, so at ss_bcs_0_0.85 and ff_wcs_70_1.0 they are the same netlists as at ss_cold and
ff_hot, and they gave the same figures. For these three blocks, only ff_bcs_70_0.85 is new.

### cdba (bench/blocks/cdba_vi.sp)

| figure | ss_cold | ss_bcs_0_0.85 | ff_hot | ff_bcs_70_0.85 | ff_wcs_70_1.0 | must reach |
|---|---|---|---|---|---|---|
| V_X0 (V) | 0.414 | 0.414 | 0.281 | 0.276 | 0.281 | |
| Reff at ib = 100 / 143 / 200 nA (kOhm) | 511.3 / 383.4 / 296.2 | same | 578.5 / 427.0 / 323.7 | 598.6 / 439.0 / 331.4 | same as ff_hot | |
| ib where Reff = 398 kOhm (nA) | 136.5 | 136.5 | 155.7 | 160.7 | 155.7 | 110 to 190 |
| copy gain p to z | 0.982 | 0.982 | 1.010 | 1.010 | 1.010 | |
| terminal HD2 at ib/4, ib/2 (%) | 0.09, 0.19 | same | 0.18, 0.36 | 0.18, 0.37 | same as ff_hot | at most 0.5 |
| power at 143 nA (uW) | 6.39 | 6.39 | 7.95 | 6.57 | 7.95 | 6 at tt |
| parked current (nA) | 0.005 | 0.005 | 3.83 | 3.62 | 3.83 | under 10 |

ib at 398 kOhm comes from the two Reff figures that bracket it, interpolated linearly in ln Reff against ln
ib. At ff 70 C the supply moves Reff: from 1.0 to 0.85 V, Reff at 143 nA rises by 2.8%.

### idac (bench/blocks/idac_dc.sp)

| figure | ss_cold | ss_bcs_0_0.85 | ff_hot | ff_bcs_70_0.85 | ff_wcs_70_1.0 | must reach |
|---|---|---|---|---|---|---|
| ib1 / ib4 at code 27 (nA) | 135.6 / 138.6 | same | 180.3 / 184.3 | 175.2 / 179.0 | same as ff_hot | |
| ib1/ib4 against (64 + code)/(66 + code), codes 0, 27, 63 | within 0.001% | same | within 0.003% | within 0.002% | same as ff_hot | 0.5% (1 sigma; systematic part here) |
| compliance, pin at 0.5 V: ib1 code 63, ib4 code 0 (%) | -0.05, -0.03 | same | -0.11, -0.12 | -0.15, -0.18 | same as ff_hot | holds at 0.5 V |
| 1% settling, slowest of four steps (us) | 1.17 | 1.17 | 1.24 | 1.29 | 1.24 | 3 |
| start-up after a 10 us ramp (us) | 33.4 | 33.4 | 30.7 | 30.4 | 30.7 | |
| DAC's own power (uW) | 0.93 | 0.93 | 1.45 | 1.20 | 1.45 | 3 at tt |
| ib4 parked, code 27 (nA) | 0.030 | 0.030 | 0.022 | 0.020 | 0.022 | |

The slowest step, code 63 to 0, settles in 1.2 to 1.3 us against 0.18 us on the first cut: the pins now load
the copy cell's 4u/100u ib diode (idac_dc.sp).

### nonovl (bench/blocks/nonovl_tran.sp)

| figure | ss_cold | ss_bcs_0_0.85 | ff_hot | ff_bcs_70_0.85 | ff_wcs_70_1.0 | must reach |
|---|---|---|---|---|---|---|
| gap at clk's rise, at clk's fall (ns) | 3.65, 13.63 | same | 1.62, 8.79 | 2.16, 10.96 | same as ff_hot | above 0 |
| strobe: start, width, end before phi1 (ns) | 3.49, 13.17, 1.12 | same | 0.91, 8.31, 0.73 | 1.26, 10.45, 0.86 | same as ff_hot | end at least 0 |
| power (uW) | 0.26 | 0.26 | 0.46 | 0.31 | 0.46 | 0.5 |

### tune (bench/blocks/tune_step.sp)

| figure | ss_cold | ss_bcs_0_0.85 | ff_hot | ff_bcs_70_0.85 | ff_wcs_70_1.0 | must reach |
|---|---|---|---|---|---|---|
| held steps rep / sc, code 0 (mV) | 13.29 / 9.69 | 14.92 / 12.83 | 18.88 / 17.09 | 18.71 / 16.71 | 16.89 / 12.93 | |
| code 32 (mV) | 19.26 / 17.53 | 20.55 / 21.22 | 25.39 / 27.50 | 25.26 / 27.08 | 23.91 / 22.69 | |
| code 63 (mV) | 23.14 / 23.77 | 24.02 / 27.99 | 29.61 / 36.10 | 29.50 / 35.62 | 28.70 / 30.63 | |
| equal-step code on the bench's law Ibase (1 + code/64) | 55.38 | 25.44 | 16.14 | 18.31 | 44.75 | |
| the same on the DAC's own currents | 47.9 | 19.4 | 6.2 | 10.4 | 32.0 | 4..59 |
| the filter's centring code (f0_code, below) | 44.00 | 20.73 | 8.98 | 12.66 | 28.05 | |

"On the DAC's own currents" maps the bench's current, 100 nA T/300.15 (1 + code/64), to the idac code that
gives the same ib4, with ib4 = u (66 + code) and u from idac_dc's ib4 at code 27 at the same corner (1.490,
1.982 and 1.925 nA; arithmetic from the two tables). At tt (scripts/run_block.sh, the same deck) the
equal-step code is 35.28 on the bench's law and 26.3 on the DAC's currents, against the filter's centring
code 25.29 and the whole calibration's 27. The equal-step code lies 3.9 and 4.0 codes above the centring
code at ss_cold and ff_wcs_70_1.0, and 1.3, 2.8 and 2.3 codes below it at ss_bcs_0_0.85, ff_hot and
ff_bcs_70_0.85. The whole calibrations at the named corners land at 43 (ss_cold) and 12 (ff_hot) with their
own timing and the macro's 4 fF of wire on csc, against this bench's 30 fF. These runs do not collect the
retention figures (the cycle-by-cycle lines).

### comp (bench/blocks/comp_tran.sp)

| figure | ss_cold | ss_bcs_0_0.85 | ff_hot | ff_bcs_70_0.85 | ff_wcs_70_1.0 | must reach |
|---|---|---|---|---|---|---|
| the cell's own held difference, bits 0 to 3 (uV) | 8151, 2465, 1669, 1547 | 1632, -278, -428, -437 | -1638, -1663, -1656, -1654 | -1615, -1396, -1366, -1361 | 2960, 1467, 1300, 1283 | |
| decisions at residues +, -, -, + 0.1 mV (cmp; right is 1 0 0 1) | 0 0 0 0 | 1 0 0 1 | 1 1 1 1 | 1 1 1 1 | 0 0 0 1 | |
| wrong decisions | 2 | 0 | 2 | 2 | 1 | 0 |
| az fall after clk's rise, strobe after clk's fall (ns) | 6.01, 3.43 | 6.01, 3.43 | 6.01, 0.86 | 6.01, 1.19 | 6.01, 0.86 | |

This bench keeps the first cut's timing: bit 0's LOW ends at 22 us, 21 us after en, where the SAR's first
LOW now ends 61 us after en; at ss_cold bit 0's held difference is 8.2 mV against 1.5 to 2.5 mV for the
later bits.

### Filter at forced codes (bench/blocks/f0_code.sp, scripts/f0_code.py)

| figure | ss_cold | ss_bcs_0_0.85 | ff_hot | ff_bcs_70_0.85 | ff_wcs_70_1.0 | must reach |
|---|---|---|---|---|---|---|
| f0 at code 0, 63 (kHz) | 12.93, 22.77 | 15.78, 27.79 | 17.81, 31.85 | 17.03, 30.62 | 14.59, 26.09 | 20 kHz inside |
| code that centres 20 kHz | 44.00 | 20.73 | 8.98 | 12.66 | 28.05 | 4..59 (DAC range) |
| Q at that code | 2.083 | 2.121 | 2.137 | 2.134 | 2.101 | 1.7 to 2.3 |
| f0 step a code (%) | 0.75 | 0.99 | 1.21 | 1.15 | 0.92 | |

ss_cold and ff_hot give the datasheet's centring codes (44.00, 8.98) again. The dac-range grid puts the
replica's DC balance at 17.09 for ss, bcs, 0 C and 24.93 for ff, wcs, 70 C (DAC range, Corners), 3.6 and 3.1
codes below the centring codes of the two crossings with those netlists.

## Where a block stops working or misses

- comp at ss_cold, ff_hot, ff_bcs_70_0.85 (2 of 4 wrong each) and ff_wcs_70_1.0 (1 of 4): a listed miss
  (pending: comp_bench_corners). cmp follows the corner rather than the residue's sign (0 0 0 0 at ss_cold,
  1 1 1 1 at ff_hot and ff_bcs_70_0.85), so a residual offset above 0.1 mV is left after the storage in this
  bench; the bench also keeps the first cut's timing (21 us from en to the end of bit 0's LOW, against the
  SAR's 61). ss_bcs_0_0.85
  decides 4 of 4 right. In the whole calibration at the named corners no decision is wrong beyond 0.1 mV
  (the cal runs of 25 December). Cause not found.
- tune's equal step inside 4..59 on the DAC's own currents: met at every crossing and named corner (6.2 to
  47.9), with the SAR's 52 settle cycles. On the first cut's 22 cycles (the 30 runs of the target before
  the bench was brought to 52) ss_cold gave no equal step inside 0..63 on the bench's law (the replica's
  step above the SC step at code 63, 25.64 against 25.22 mV): the replica's ib node had not settled.
- cdba's buffer, drawn, at ss_bcs_0_0.85 (MOS ss, res, cap and hbt bcs, 0.85 V, 0 C): fails the 50-degree
  margin into its next stage. With the cell's extracted netlist in the three filter cells at the code that
  centres 20 kHz there, CDBA2's buffer (into CDBA3's n) and CDBA1's (into p of CDBA1 and CDBA2), each broken
  at its feedback input, read below 50 degrees; the schematic meets it there. That run was made outside the
  project's benches: bench/stab.sp takes the schematic at the named corners only, and no project bench runs
  this case (pending: buffer_pm_ss_bcs).
- Every operating point is found: no run starts from a transient operating point.
- idac, nonovl, the filter at forced codes and cdba's figures in cdba_vi: nothing missed at any crossing.
  The margins closest to
  their limits: ib where Reff = 398 kOhm is 160.7 nA at ff_bcs_70_0.85 (limit 190), terminal HD2 at ib/2
  0.37% there (0.5), the DAC's compliance -0.18% at 0.5 V, nonovl's power 0.46 uW at ff_hot and
  ff_wcs_70_1.0 (0.5). The cell's power, 6.4 to 8.0 uW, stands above the 6 uW its section asks at tt (a
  miss at tt itself: datasheet, cdba).
- Not covered by these runs: the saturation margin of each device (the other half of R7's check; no block
  bench prints it), cdba_ac's loop gains and lags, the buffer margins of the drawn cell, mismatch, and the
  whole calibration at the crossings (the cal bench runs at the named corners only).
