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

DATASHEET_FIGURES
