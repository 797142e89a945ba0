# DAC range

The architecture's budget line "DAC range" asks for a final code within 4..59 at every corner, for MOS corner
x cap corner x 0 and 70 C, and for 3 sigma of mismatch (design review L1; R9 found ff_hot one code inside
the floor). `make dac-range` is the recorded check. Result, on the copy cell (ip/cdba.spice since its third
matching attempt, ib4 two LSB units above ib1..ib3): all 21 corner combinations are inside, the lowest ff,
bcs, 70 C (which is ff_hot) at final code 6; mismatch spreads the balance code by 1.5 to 1.8 codes (1
sigma), and 3 of the 60 seeds, all at ff_hot, fall to final code 3, one below the range. The first cut
missed at one corner (final code 3) and with 16 of 60 seeds (15 to 20 codes of sigma).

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
- `make -j3 dac-range` (nice 19), 25 December from 14:59 UTC, on the tree of commit 7d5d5dc: 81 ngspice
  runs, three at a time, about 35 minutes in all. The first three runs shared the machine with eight
  whole-circuit runs for their first 16 minutes and took 951 to 955 s; the other 78 took 25 to 60 s of
  wall time each, median 37 s. The times are in the table and in the make output. scripts/dac_range.py reads every
  run's printed lines and writes dac_range.csv and dac_range.txt. It exits non-zero if a run is missing,
  unfinished or garbled, or if an operating point failed. No operating point failed.
- Beside the figures: the filter's centring code from `bench/blocks/f0_code.sp` at each named corner (.ac,
  code forced, calibration parked; `make f0-code`, datasheet, Calibration): 25.29, 44.00 and 8.98.
- Not covered: the SC node's own parasitics and settling, the comparator and the logic; see "The
  calibration's code against this balance" below.

## Corners

| run | MOS | cap | T (C) | vdd (V) | Csc (pF) | Rsc (kOhm) | Reff code 0 / 63 (kOhm) | balance code | with the SC pair's step | final code | in 4..59 | run time (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_typ_0 | tt | typ | 0 | 0.90 | 2.503 | 399.5 | 520.9 / 296.6 | 24.07 | 24.05 | 24 | yes | 955 |
| tt_typ_70 | tt | typ | 70 | 0.90 | 2.504 | 399.4 | 487.4 / 277.5 | 17.28 | 17.27 | 17 | yes | 951 |
| tt_wcs_0 | tt | wcs | 0 | 0.90 | 2.753 | 363.3 | 520.9 / 296.6 | 34.88 | 34.86 | 34 | yes | 955 |
| tt_wcs_70 | tt | wcs | 70 | 0.90 | 2.754 | 363.2 | 487.4 / 277.5 | 27.20 | 27.18 | 27 | yes | 33 |
| tt_bcs_0 | tt | bcs | 0 | 0.90 | 2.254 | 443.7 | 520.9 / 296.6 | 13.57 | 13.55 | 13 | yes | 41 |
| tt_bcs_70 | tt | bcs | 70 | 0.90 | 2.254 | 443.6 | 487.4 / 277.5 | 7.63 | 7.62 | 7 | yes | 34 |
| ss_typ_0 | ss | typ | 0 | 0.85 | 2.503 | 399.5 | 540.7 / 307.9 | 28.09 | 28.07 | 28 | yes | 46 |
| ss_typ_70 | ss | typ | 70 | 0.85 | 2.504 | 399.4 | 503.0 / 288.5 | 20.48 | 20.46 | 20 | yes | 35 |
| ss_wcs_0 | ss | wcs | 0 | 0.85 | 2.753 | 363.3 | 540.7 / 307.9 | 39.44 | 39.42 | 39 | yes | 51 |
| ss_wcs_70 | ss | wcs | 70 | 0.85 | 2.754 | 363.2 | 503.0 / 288.5 | 30.88 | 30.86 | 30 | yes | 41 |
| ss_bcs_0 | ss | bcs | 0 | 0.85 | 2.254 | 443.7 | 540.7 / 307.9 | 17.09 | 17.07 | 17 | yes | 47 |
| ss_bcs_70 | ss | bcs | 70 | 0.85 | 2.254 | 443.6 | 503.0 / 288.5 | 10.40 | 10.38 | 10 | yes | 36 |
| ff_typ_0 | ff | typ | 0 | 1.00 | 2.503 | 399.5 | 496.8 / 283.8 | 19.31 | 19.29 | 19 | yes | 35 |
| ff_typ_70 | ff | typ | 70 | 1.00 | 2.504 | 399.4 | 482.5 / 270.1 | 15.55 | 15.57 | 15 | yes | 26 |
| ff_wcs_0 | ff | wcs | 0 | 1.00 | 2.753 | 363.3 | 496.8 / 283.8 | 29.56 | 29.55 | 29 | yes | 34 |
| ff_wcs_70 | ff | wcs | 70 | 1.00 | 2.754 | 363.2 | 482.5 / 270.1 | 24.93 | 24.95 | 24 | yes | 27 |
| ff_bcs_0 | ff | bcs | 0 | 1.00 | 2.254 | 443.7 | 496.8 / 283.8 | 9.34 | 9.33 | 9 | yes | 33 |
| ff_bcs_70 | ff | bcs | 70 | 1.00 | 2.254 | 443.6 | 482.5 / 270.1 | 6.44 | 6.47 | 6 | yes | 25 |
| tt | tt | typ | 27 | 0.90 | 2.503 | 399.4 | 508.8 / 289.7 | 21.60 | 21.59 | 21 | yes | 37 |
| ss_cold | ss | wcs | 0 | 0.85 | 2.753 | 363.3 | 540.7 / 307.9 | 39.44 | 39.42 | 39 | yes | 51 |
| ff_hot | ff | bcs | 70 | 1.00 | 2.254 | 443.6 | 482.5 / 270.1 | 6.44 | 6.47 | 6 | yes | 27 |

Reading the table:
- The cap corner moves Rsc by -9% (wcs) and +11% (bcs). That is 9.7 to 10.8 codes at tt, 10.1 to 11.4 at
  ss and 9.1 to 10.3 at ff.
- From 0 to 70 C the code falls by 6.8 (tt, typ), 7.6 (ss, typ) and 3.8 (ff, typ). The PTAT reference does
  not cancel Reff's temperature drift.
- Typical sits at 21.60. The lowest combination, ff, bcs, 70 C, sits at 6.44, 2.4 codes (3.6% of current)
  above the floor; the highest, ss, wcs, 0 C, at 39.44, 20 codes below the ceiling. The corners span a
  current ratio of 1.469 ((1 + 39.44/64)/(1 + 6.44/64)) against the DAC's window of 1.824.

## Mismatch (20 seeds each)

| corner | nominal | mean | sigma | min | max | mean - 3 sigma | mean + 3 sigma | seeds outside 4..59 (final code) |
|---|---|---|---|---|---|---|---|---|
| tt | 21.60 | 21.41 | 1.47 | 18.74 | 24.80 | 17.01 | 25.82 | 0 of 20 |
| ss_cold | 39.44 | 39.22 | 1.78 | 35.96 | 43.28 | 33.89 | 44.55 | 0 of 20 |
| ff_hot | 6.44 | 6.24 | 1.84 | 3.68 | 11.45 | 0.70 | 11.77 | 3 of 20: seeds 8, 16, 18 (3, 3, 3) |

- As a spread of the current at balance, sigma of ln(1 + code/64) is 0.017 (tt, ss_cold) and 0.025
  (ff_hot), against 0.16 to 0.24 on the first cut: the copy cell's Reff matching (bench/blocks/cdba_mc.sp,
  1.3 to 2.0% between two cells) with the DAC's own 0.2%.
- The three seeds below the range balance at 3.68 to 3.86: they miss the floor by 0.1 to 0.3 code.

## The calibration's code against this balance

| corner | DC balance (this target) | filter's centring code (.ac) | cal run's final code |
|---|---|---|---|
| tt | 21.60 | 25.29 | 27 |
| ss_cold | 39.44 | 44.00 | 43 |
| ff_hot | 6.44 | 8.98 | 12 |

The cal runs are the whole-circuit runs of signoff sim cal thd thd_half -j 8 of 25 December (datasheet,
Results).

- The whole-circuit calibration lands 5.4 (tt), 3.6 (ss_cold) and 5.6 (ff_hot) codes above the first-order
  balance: the loop settles where the replica sits about 4 to 5% below 1/(f_clk Csc). This bench cannot see
  that gap; its sources lie in the SC node and the held comparison (datasheet, Calibration).
- The filter's centring code sits 2.5 to 4.6 codes above the balance.
- So at ff_hot the calibration's own codes keep about 8 codes above the floor, where this target's balance
  keeps 2.4: the seeds that this target puts at code 3 would calibrate near code 9, if the gap holds over the
  seeds (not run: the whole calibration over seeds at ff_hot).

## Which combinations leave 4..59

- Nominal: none. The lowest is ff, bcs, 70 C (ff_hot) at 6.44, then tt, bcs, 70 C at 7.63 and ff, bcs, 0 C
  at 9.34; the highest is ss, wcs, 0 C (ss_cold) at 39.44.
- Mismatch: 3 of the 60 seeds, all at ff_hot (final code 3).

## Analysis: what would bring every seed inside 4..59

The DAC's law is I = Ibase (1 + code/64). A final code of 4..59 needs a balance between 4 and 60, that is a
current window of (1 + 60/64)/(1 + 4/64) = 1.824. Scaling Ibase by k moves every balance code x to
64((1 + x/64)/k - 1). All ip/ files are unchanged; the figures below are arithmetic from the tables above.

- Corners without mismatch: the grid spans 1.101 (ff_hot) to 1.616 (ss_cold), a ratio of 1.469. Any k in
  [0.834, 1.036] keeps every combination inside; the centred k = 0.930 (Ibase 7% lower) leaves 11% of
  current at each end.
- With 3 sigma of mismatch at each end (ln sigma 0.025 at ff_hot, 0.017 at ss_cold), the span widens to
  1.469 x exp(3 (0.025 + 0.017)) = 1.667, inside the window of 1.824. The centred k then leaves 4.6% at each
  end; the present Ibase (k = 1) leaves -4% at ff_hot's low end, which is the three seeds.
- The calibration lands 3.6 to 5.6 codes above the balance, so an Ibase cut moves its codes the same way:
  at k = 0.93 ss_cold's calibrated code 43 becomes about 51 and ff_hot's 12 about 18. The cut is not made:
  it must be chosen with the systematic f0 error (design review R2, pending systematic_f0), which moves
  the calibrated code at each corner by about a code.
