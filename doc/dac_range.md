# DAC range

The architecture's budget line "DAC range" asks for a final code within 4..59 at every corner, for MOS corner
x cap corner x 0 and 70 C, and for 3 sigma of mismatch (design review L1; R9 found ff_hot one code inside
the floor). `make dac-range` is the recorded check. Result: the range is missed. At the nominal corners one
combination of 21 leaves it (ff, bcs, 70 C, which is ff_hot: final code 3), and mismatch spreads the balance
code by 15 to 20 codes (1 sigma), so 16 of the 60 seeds leave it.

## What was run

- Deck: bench/blocks/dac_range.sp, plain ngspice, DC operating points only. The DAC (ip/idac.spice) is fed
  by the PTAT reference as in f0_code.sp (100 nA T/300.15 K behind 100 MOhm || 0.5 pF). Its bits are forced
  through 1 kOhm and en is high. ib1..ib3 each feed a filter cell's ib pin diode (1u/4u NMOS), and ib4 feeds
  the tune cell (ip/tune.spice) with en high and phi1 and phi2 both held high (Csc and the hold unit on the
  reference, as in tune_op.sp). Csc and the hold unit are the array's 2.5 pF cap_cmim units with 30 fF of
  wire each.
- At each code, two operating points are run: the tune cell's own step pin low, then high. The cell's own
  sources and sinks then steer -ib/4 and then +ib/4 into the replica's z node zr. Reff = dV(zr)/dI, where dI
  is the change of the current that the replica's pair steers into zr, read from the devices' own currents.
  Rsc = 1/(f_clk Csc), with f_clk = 1 MHz and Csc the capacitance of the Csc unit at the corner.
- Codes: 0, 8, ..., 56 and 63, then every code of the coarse pair whose Reff brackets Rsc.
- Balance code: ln Reff is interpolated linearly between the two adjacent codes that bracket Rsc. Where no
  code brackets Rsc, ln Reff is fitted against ln(1 + code/64) over the run's codes and extrapolated; the
  table marks those rows. The final code is the search's result: it keeps a bit while Reff > Rsc, so it is
  the floor of the balance code, clamped to 0..63. "In range" means a final code of 4..59.
- The column "with the SC pair's step" gives the same crossing for dV(zr) divided by the SC node's pair
  current, which is what the comparator weighs. It differs from the balance code by at most 0.07 code.
- Corners: scripts/run_block.sh substitutes the kit's sections, supply and temperature (its grid corners MOS_CAP_TEMP and its SEED argument).
  - Grid: MOS tt, ss, ff x cap typ, wcs, bcs x 0 and 70 C. The supply is 0.9 V at tt, 0.85 V at ss and
    1.0 V at ff. The resistor section follows the cap corner; no cell in the deck holds a resistor.
  - The three named corners: tt (27 C, 0.9 V), ss_cold (ss, wcs, 0 C, 0.85 V) and ff_hot (ff, bcs, 70 C,
    1.0 V). ss_cold and ff_hot are the same netlists as the grid's ss_wcs_0 and ff_bcs_70, and they gave
    the same figures.
- Mismatch: the kit's mos_tt_mismatch, mos_ss_mismatch and mos_ff_mismatch sections, with .option seed = 1
  to 20, at tt, ss_cold and ff_hot (60 runs). Every MOSFET of the DAC, the replica, the step pairs and the
  loads draws its own mismatch. The MIM capacitors stay at their corner without mismatch: the kit gives
  1%/sqrt(area in um2), which is 0.025% for the Csc unit.
- `make -j3 dac-range`: 81 ngspice runs, three at a time, 16 minutes in all. Each run took 10 to 71 s of one
  core, median 32 s; the times are in the table and in the make output. scripts/dac_range.py reads every
  run's printed lines and writes dac_range.csv and dac_range.txt. It exits non-zero if a run is missing,
  unfinished or garbled, or if an operating point failed. No operating point failed.
- Beside the figures: the filter's centring code from `bench/blocks/f0_code.sp` (scripts/run_block.sh at
  each named corner, .ac, code forced, calibration parked). The runs took 282, 269 and 255 s and gave 25.35,
  50.88 and 4.97, the same as the datasheet's figures.
- Not covered: the SC node's own parasitics and settling, the comparator and the logic; see "The
  calibration's code against this balance" below.

## Corners

| run | MOS | cap | T (C) | vdd (V) | Csc (pF) | Rsc (kOhm) | Reff code 0 / 63 (kOhm) | balance code | with the SC pair's step | final code | in 4..59 | run time (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_typ_0 | tt | typ | 0 | 0.90 | 2.503 | 399.5 | 525.9 / 297.9 | 24.78 | 24.75 | 24 | yes | 32 |
| tt_typ_70 | tt | typ | 70 | 0.90 | 2.504 | 399.4 | 493.7 / 281.7 | 18.60 | 18.58 | 18 | yes | 22 |
| tt_wcs_0 | tt | wcs | 0 | 0.90 | 2.753 | 363.3 | 525.9 / 297.9 | 35.59 | 35.55 | 35 | yes | 31 |
| tt_wcs_70 | tt | wcs | 70 | 0.90 | 2.754 | 363.2 | 493.7 / 281.7 | 28.75 | 28.72 | 28 | yes | 35 |
| tt_bcs_0 | tt | bcs | 0 | 0.90 | 2.254 | 443.7 | 525.9 / 297.9 | 14.28 | 14.25 | 14 | yes | 43 |
| tt_bcs_70 | tt | bcs | 70 | 0.90 | 2.254 | 443.6 | 493.7 / 281.7 | 8.75 | 8.74 | 8 | yes | 41 |
| ss_typ_0 | ss | typ | 0 | 0.85 | 2.503 | 399.5 | 577.3 / 324.2 | 34.74 | 34.72 | 34 | yes | 57 |
| ss_typ_70 | ss | typ | 70 | 0.85 | 2.504 | 399.4 | 533.2 / 302.3 | 26.42 | 26.38 | 26 | yes | 35 |
| ss_wcs_0 | ss | wcs | 0 | 0.85 | 2.753 | 363.3 | 577.3 / 324.2 | 46.67 | 46.64 | 46 | yes | 48 |
| ss_wcs_70 | ss | wcs | 70 | 0.85 | 2.754 | 363.2 | 533.2 / 302.3 | 37.47 | 37.42 | 37 | yes | 31 |
| ss_bcs_0 | ss | bcs | 0 | 0.85 | 2.254 | 443.7 | 577.3 / 324.2 | 23.14 | 23.12 | 23 | yes | 45 |
| ss_bcs_70 | ss | bcs | 70 | 0.85 | 2.254 | 443.6 | 533.2 / 302.3 | 15.68 | 15.65 | 15 | yes | 30 |
| ff_typ_0 | ff | typ | 0 | 1.00 | 2.503 | 399.5 | 469.7 / 268.8 | 13.79 | 13.78 | 13 | yes | 26 |
| ff_typ_70 | ff | typ | 70 | 1.00 | 2.504 | 399.4 | 464.2 / 261.7 | 12.16 | 12.23 | 12 | yes | 25 |
| ff_wcs_0 | ff | wcs | 0 | 1.00 | 2.753 | 363.3 | 469.7 / 268.8 | 23.35 | 23.34 | 23 | yes | 28 |
| ff_wcs_70 | ff | wcs | 70 | 1.00 | 2.754 | 363.2 | 464.2 / 261.7 | 21.20 | 21.27 | 21 | yes | 23 |
| ff_bcs_0 | ff | bcs | 0 | 1.00 | 2.254 | 443.7 | 469.7 / 268.8 | 4.52 | 4.51 | 4 | yes | 27 |
| ff_bcs_70 | ff | bcs | 70 | 1.00 | 2.254 | 443.6 | 464.2 / 261.7 | 3.41 | 3.48 | 3 | **no** | 22 |
| tt | tt | typ | 27 | 0.90 | 2.503 | 399.4 | 513.6 / 291.9 | 22.47 | 22.44 | 22 | yes | 37 |
| ss_cold | ss | wcs | 0 | 0.85 | 2.753 | 363.3 | 577.3 / 324.2 | 46.67 | 46.64 | 46 | yes | 55 |
| ff_hot | ff | bcs | 70 | 1.00 | 2.254 | 443.6 | 464.2 / 261.7 | 3.41 | 3.48 | 3 | **no** | 29 |

Reading the table:
- The cap corner moves Rsc by -9% (wcs) and +11% (bcs). That is 9.9 to 10.8 codes at tt, 10.7 to 11.9 at
  ss and 8.8 to 9.6 at ff.
- From 0 to 70 C the code falls by 6.2 (tt, typ), 8.3 (ss, typ) and 1.6 (ff, typ). The PTAT reference does
  not cancel Reff's temperature drift at tt and ss.
- Typical sits at 22.47, not at the plan's 27: the replica reaches Rsc at 5.2% less current than code 27
  gives ((1 + 27/64)/(1 + 22.47/64)). The DAC's Ibase stands 7.9% above the ideal PTAT sink (datasheet, the
  DAC's table), which has the same sign and size.
- The step the tune cell steers is 0.51 (ss_cold) to 0.59 (ff_hot) of ib4 at code 32, not ib/2: the SC
  pair's and the replica's steps are equal, and the cell's bias ratio (design review R6) sets both. Reff uses the measured current, so the step's size does
  not enter the balance code.

## Mismatch (20 seeds each)

| corner | nominal | mean | sigma | min | max | mean - 3 sigma | mean + 3 sigma | seeds outside 4..59 (final code) |
|---|---|---|---|---|---|---|---|---|
| tt | 22.47 | 22.71 | 15.18 | 4.88 | 61.50 | -22.8 | 68.2 | 1 of 20: seed 2 (61) |
| ss_cold | 46.67 | 44.29 | 18.28 | 20.67 | 87.90 | -10.6 | 99.1 | 3 of 20: seeds 2, 9, 17 (63, 63, 63) |
| ff_hot | 3.41 | 7.68 | 19.96 | -11.34 | 75.46 | -52.2 | 67.6 | 12 of 20: seeds 1, 3, 4, 5, 7, 8, 13, 14, 15, 19 (0), 11 (3), 2 (63) |

- Balance codes below 0 and above 63 are extrapolated, as described under "What was run".
- As a spread of the current at balance, sigma of ln(1 + code/64) is 0.162 (tt), 0.158 (ss_cold) and 0.236
  (ff_hot). The distribution is skewed upward: seeds 2, 17 and 9 give the highest codes at every corner, and
  seed 8 the lowest. The DAC's own mismatch is about 0.2% (datasheet). This spread is the replica CDBA's
  Reff mismatch, the open failure "cdba: resistance mismatch between cells far above the tracking budget"
  (design review R5, V3).
- The mismatch also moves the replica's operating point. At tt and code 32, the z level ranges from 0.23 to
  0.50 V over the seeds (0.34 V nominal). The highest Reff (seed 2, +42%) sits at the highest z level.

## The calibration's code against this balance

| corner | DC balance (this target) | filter's centring code (.ac) | cal run's final code |
|---|---|---|---|
| tt | 22.47 | 25.35 | 28 |
| ss_cold | 46.67 | 50.88 | 52 |
| ff_hot | 3.41 | 4.97 | 9 |

The cal runs are the whole-circuit runs that the sign-off pending list records in its systematic_f0 row.

- The whole-circuit calibration lands 5.3 to 5.6 codes above the first-order balance at all three corners:
  its final codes are 6 above this target's (22, 46, 3). That is 4.8 to 8.3% more current: the loop settles where the replica sits about 5% below 1/(f_clk Csc).
- This bench cannot see that gap. Its sources lie in the SC node or the held comparison:
  - Csc's wiring and switch junctions: the 30 fF of wire alone is 1.2% of Csc.
  - settling, the held levels and charge injection.
- The filter's centring code sits 1.6 to 4.2 codes above the balance.
- The cal runs' codes (9 to 52) are inside 4..59 at the named corners. The balance and the centring code
  show how little room is left once the systematic f0 error (design review R2) moves the calibration
  towards the centring code: ff_hot's centring code 4.97 gives a final code of 4.

## Which combinations leave 4..59

- Nominal: ff, bcs, 70 C (= ff_hot) gives a balance of 3.41 and a final code of 3. ff, bcs, 0 C sits on the
  floor (4.52, final code 4). Every other combination is inside, the highest being ss, wcs, 0 C (46.67,
  final code 46).
- Mismatch: 16 of the 60 seeds: 1 at tt, 3 at ss_cold, 12 at ff_hot. The 3 sigma spread (about ±45 to ±60
  codes) is far wider than the DAC.

## Analysis: what would bring every corner inside 4..59

The DAC's law is I = Ibase (1 + code/64). A final code of 4..59 needs a balance between 4 and 60, that is a
current window of (1 + 60/64)/(1 + 4/64) = 1.824. Scaling Ibase by k moves every balance code x to
64((1 + x/64)/k - 1). All ip/ files are unchanged; the figures below are arithmetic from the tables above.

- Corners without mismatch, by the DC balance:
  - The grid spans 1 + x/64 = 1.053 (ff_hot) to 1.729 (ss_cold), a ratio of 1.642, so the DAC's span is wide
    enough and only the centre is off.
  - Any k in (0.893, 0.991] puts every combination inside. The centred choice k = 0.941 (Ibase 5.9% lower)
    moves ff_hot to 7.7 and ss_cold to 53.7, with 5.4% of current margin at each end.
  - Most of that 5.9% is the DAC's present Ibase offset above the plan (+5.2% at typical).
- By the filter's centring codes (4.97 to 50.88, ratio 1.666), where the calibration should land once R2's
  systematic error is removed: k in (0.927, 1.014], centred at k = 0.969 (Ibase 3.1% lower), giving 7.2 to
  54.5 with 4.6% at each end.
- By the cal runs' codes as they stand (9 to 52): no shift is needed. An Ibase cut of 5.9% would put
  ss_cold's calibrated code at 59.3, on the ceiling. Choose the Ibase shift only after the calibration's
  systematic offset (R2) is settled, against the code the calibration then reaches.
- With mismatch as the cells are now:
  - The corners' ratio of 1.642, widened by 3 sigma at each end (ss_cold 0.158 and ff_hot 0.236 in ln
    current), needs a window of 5.35.
  - No Ibase shift can give that. A 6-bit DAC would need a span about 2.9 times wider: an exponential law of
    3.0% a code over 56 codes. That is three times the present step per code, and the search's truncation
    (design review L2) grows with it.
  - The range can be met only by the matching fix (design review R5, V3). At the budget's matching (Reff 0.8%
    per cell, DAC 0.2%; sigma about 0.82% in current), 3 sigma at each end widens 1.642 to 1.725. That fits
    the window of 1.824 with the centred shift above (k = 0.941), leaving 2.8% at each end.

With the copy cell (ip/cdba.spice since its third matching attempt) and ib4 two LSB units above ib1..ib3, only
the three named corners were run again (make dac-range-tt dac-range-ss_cold dac-range-ff_hot, 25 December):
balance codes 21.60 / 39.44 / 6.44, all inside 4..59; the whole calibrations land 5.4, 3.6 and 5.6 codes above
them (codes 27, 43, 12). The grid and the seeds above are the first cut's and have not been run again.
