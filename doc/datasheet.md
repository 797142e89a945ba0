# ELBIQ datasheet (first cut)

Figures are from the schematic (hand-written SPICE of ip/ with junction areas and estimated wire loads);
no block is drawn yet. Each figure names the run that made it. The binding figures and their status are in
the README's table; what is not met is in signoff/pending.

## Interface

| pin | direction | what |
|---|---|---|
| iin | current in | filter input into node n1; DC level about 0.3 to 0.4 V (the terminal's quiescent level, V_X0) |
| ibp, ihp, ilp | current out | band-pass, high-pass, low-pass outputs: currents sunk from the node; hold it between about 0.3 V and vdd - 0.3 V |
| iref | current in | PTAT reference, sunk from the pin by the user: 100 nA x T / 300.15 K |
| clk | logic in | 1 MHz calibration clock; f0 is proportional to it |
| b0..b5, az, step, en | logic in | from the SAR (rtl/elbiq_sar.sv) |
| cmp | logic out | comparator decision to the SAR |
| vdd, vss | supply | 0.85 to 1.0 V |

## Conditions of use

- Source capacitance at iin: at most 0.2 pF. n1 is inside the biquad's loop (z3 is summed there beside iin),
  so capacitance on it adds a lag to the loop: a pole at 400 kHz (1 pF on 398 kOhm) raises Q to about 2.4.
  The cal bench drives iin through 0.2 pF.
- Input amplitude: the THD row is specified at a peak input of a quarter of the follower bias (about 36 nA at
  the typical code).
- After calibration the code is held; the clock keeps running. f0 then drifts with temperature (design review
  L3: about -0.3 to -0.7 %/K at fixed current); recalibrate after a change of temperature.

## Main curve

![band-pass ring-down after calibration at tt](img/ringdown_tt.png)

The band-pass output current after a 40 nA input step, 76 us after calibration ended (code 29), at tt,
0.9 V, 27 C; schematic. f0 = 20.70 kHz and Q = 1.86 from a damped sine fitted on a fitted final level; the
output settles about 1.4 nA off its pre-step level (a small DC gain through the z outputs' finite
conductance). Made by `make plots` (scripts/plot_ringdown.py on the cal run at tt, signoff sim cal
--corner tt); the PNG is generated and committed with its generator.

## Figures

See the README's results table for the specification's rows and the runs that made them. Block figures
(schematic, block benches under bench/blocks, run by scripts/run_block.sh at tt | ss_cold | ff_hot):

| block | figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| cdba | effective resistance (Rp + 2 Rw)/copy gain at ib = 143 nA | 399.6 kOhm | 407.4 kOhm | 405.7 kOhm |
| cdba | terminal HD2 at ib/4, ib/2 | 0.12, 0.24 % | 0.08, 0.16 % | 0.15, 0.30 % |
| cdba | lags p to z, n to z, buffer | 5.0, 4.2, 3.6 MHz | 5.1, 3.7, 3.6 MHz | 4.8, 4.8, 3.4 MHz |
| cdba | power at ib = 143 nA; parked | 5.99 uW; 0.1 nA | 5.09 uW; 0.004 nA | 7.43 uW; 3.8 nA |
| idac | ib1 / ib4 at code 27 | 154.6 / 152.9 nA | 137.1 / 135.6 nA | 182.3 / 180.3 nA |
| idac | own power | 1.10 uW | 0.93 uW | 1.44 uW |
| comp | resolution (no wrong decision at 0.2 mV) | 0.2 mV | 0.2 mV | 0.2 mV |
| comp | az loop gain; power on; parked | 308; 5.7 uW; 0.7 nA | 356; 3.4 uW; 0.1 nA | 249; 11.1 uW; 14.6 nA |
| nonovl | gaps (vdd/2); power at 1 MHz, 100 fF loads | 2.4, 2.5 ns; 0.33 uW | not run | not run |
