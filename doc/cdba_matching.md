# CDBA matching: analysis

What was run for the analysis: nothing. The kit's mismatch figures were read from its model files; the group
shares are the measured ones of the first cut (cdba_mc at tt, 30 pairs, one group's mismatch on at a time).
Every other figure below is hand arithmetic, marked as an estimate. The cell built on its conclusion, and
its measured figures, are at the end.

## The kit's mismatch figures (lv devices, mos_*_mismatch sections)

| device | sigma(dVT) | sigma(dbeta/beta) | dW, dL (1 sigma) |
|---|---|---|---|
| sg13_lv_nmos | 3.9 mV·um / sqrt(W·L) | 0.5%·um / sqrt(W·L) | 4 nm, 2 nm |
| sg13_lv_pmos | 2.2 mV·um / sqrt(W·L) | 0.33%·um / sqrt(W·L) | 4 nm, 2 nm |

A unit's current sigma is (gm/Id)·sigma(dVT), with the beta term added in RSS. That term is small here. In weak
inversion at 143 nA, gm/Id is about 22 to 28 /V. The fit below uses 25 /V.

## The groups on Reff's path, estimated against measured

Reff = (Rp + 2Rw)/copy gain. In the replica wiring, Rp is 1/(3·I_tail/2·alpha), and the copy gain is the ratio
of the z copies to the shunt currents.

| group | devices (W·L) | per-device sigma(I), est. | ratio sigma per cell, est. | between two cells, est. | measured share (two cells) |
|---|---|---|---|---|---|
| ib to follower tail | N diode 1u x 4u to N 1u x 4u (4 um2); P diode 2u x 4u to 2 P units (8 um2) | N 4.9%, P 1.9% | N sqrt2·4.9 = 6.9, P 1.9·sqrt(1.5) = 2.4: 7.3% | 10.3% | 7.2% |
| followers' diodes to push-pull shunt | N unit 1.4u x 0.7u (0.98 um2), P unit 2.8u x 0.7u (1.96 um2); sink 3 Ib from db; source 3 Ia via da -> N -> P diode -> 3 P | N 9.8%, P 3.9% | sink 11.3%, source 14.6%; terminal gm is their mean: 9.2% | 13.0% | 11.8% |
| z copies (shunt against copy, same diode) | 3 units against 3 units | as above | N 8.0%, P 3.2%, mean 4.3% | 6.1% | 6.8% |
| tails, pair, buffer | | | | | 1.0, 0.6, 0.7% |
| all, RSS | | | | 17.6% (est.) | 15.5% (groups), 15% (all on) |

The tail row fits the measured share if the ib chain is read as one figure per cell: the bench gives each cell
its own ideal source, so only the cell's own ratio counts. The two signal-path rows fit within 10 to 30%. The
estimate is high because gm/Id sits nearer 22 /V than 25 /V at the diodes' level. The arithmetic explains the
measurement: the whole 15% comes from the mirrors' VT mismatch. The bulk-driven pair itself adds 0.6%, because
alpha = (n-1)/(n·Ut) does not depend on its VT.

The target is 1.15% between cells (0.8% per cell) in all. That means about 0.6% (two cells) for each of the
three groups: 12x below the tail row, 20x below the diode row and 11x below the copy row.

## Why sizing or inversion level cannot close it (estimate)

At a fixed pole f_p = gm/(2·pi·C_gg) with C_gg proportional to W·L, the area is W·L ∝ gm/f_p. Then
sigma(I)² ∝ (gm/Id)²·A_VT²/(W·L) ∝ (gm/Id)·f_p/Id.

For a 20x reduction in sigma at the same pole, (gm/Id)/Id must fall by 400. Strong inversion at 0.85 V ss 0 C
allows at most about 5 /V, with Vov near 0.4 V against about 0.5 V of headroom. That is a factor of 5. The
other 80x would have to be branch current: hundreds of uW against 6 uW a cell. Architecture, Budgets,
line Q (V2) found the same ceiling by simulation: about 4% per cell.

## Poles and power at the calibrated current (estimate, not run)

- The NMOS diode node db carries 1 diode and 3 shunt units plus 3 z and 3 zc copy units: 10 units of 0.98 um2.
  Each adds about 10 to 12 fF of gate, overlap and junction. With gm = Id/(n·Ut) = 143 nA/(1.35·25.9 mV)
  = 4.1 uS, the pole is about 4.1 uS/(2·pi·110 fF) = 6 MHz.
- The PMOS diode pd (1 + 3 + 3 + 3 units of 1.96 um2) sits near the same frequency. The chain da -> pd adds a
  second lag on the source half.
- These are the lags that V2 scales: A times the area gives A times the lag.
- Power, measured in the present cell's header: 39 ib nominal, 6.66 uA at 143 nA, 5.99 uW at tt. There is
  no room to buy matching with branch current.

## Which structural change the numbers favour

1. **Fewer mirror ratios on Reff's path, with the ib-to-tail chain made large.** The tail chain is off the
   signal path and can be large and slow. With NMOS bias devices of about 100 um2 in moderate or strong
   inversion (gm/Id about 10 /V), each device's sigma is about 0.4%. The tail row would go from 7.2% to about
   0.6% (two cells). This costs area, and no lag.

   The other two rows (11.8% and 6.8%) come from unit mirrors with ratios 1:3 (diode to shunt) and 3:3 (shunt
   to copy). They vanish only if the terminal's current is the pair's own drain current, carried through
   cascodes to z with no diode in between. One inversion is still needed for n: n's current reaches z through
   one mirror. The replica calibrates through p, but the filter uses n3. That one mirror needs its own
   treatment: a large PMOS mirror in the bias-independent part, or degeneration (see 2).

   Consequence: with copy gain 1 instead of 3, Rp = 1/(I·alpha). Reaching 398 kOhm needs about 3 ib per side
   (about 430 nA). The shunt's 3 ib per side are removed, so the total branch current stays near 39 ib. This
   is the change the numbers favour. It is not yet designed. The open question is how the class-AB
   odd-symmetric terminal (C1) is kept when the pair's drains carry the terminal current: a floating-battery
   AB sink from the high-impedance node, as the Design notes list.
2. **Degeneration by poly resistors.** The error falls to sigma(VT)/(I·R) once gm·R >> 1. Getting 0.4% from a
   1 mV device (16 um2 NMOS) needs I·R near 0.25 V. At 143 nA that is 1.75 MOhm per branch, about 1300
   squares of rhigh. That fits only in the bias chain, and only where 0.25 V of headroom exists at 0.85 V
   ss 0 C (the NMOS diode side: no). On the signal path the degeneration resistor adds a pole with the gate
   capacitance. It is not the first choice.
3. **Lower bulk gm per current with more current per branch.** By the sigma² ∝ (gm/Id)·f_p/Id relation, this
   helps only as fast as the current rises. It fails the 6 uW row first.
4. **Per-cell trim (fallback), with its cost in the calibration.** The trim range must cover ±3 sigma of
   about 8 to 9% per cell (±27%), in steps of 1.4% or less (quantisation sigma 0.4%): about 6 bits per cell,
   for ib1, ib2 and ib3. At about 18 cycles a bit, that is about 320 more cycles beside the present 130. That
   gives about 450 us against the 200 us row. The replica would also need switches onto each filter cell's
   terminals (charge injection, more devices). The trim fails the calibration-time row unless the bits
   settle in far fewer cycles.

Conclusion: option 1 (the terminal current from the pair's drains, a large bias chain).

## The cell built on it (ip/cdba.spice)

Option 1 was built in a form that keeps the class-AB followers as they were: the followers set the terminals'
impedance only, and z and zc each take G (V(p) - V(n)) from a bulk-driven pair of their own with the bulks
on the terminals, so the diode-to-shunt and shunt-to-copy ratios leave Reff's path; the one ratio left is
the folded side's 4u/4u PMOS mirror, which carries half the signal. The ib chain to the copy tails is of
4u/100u NMOS (400 um2) and 2u/20u PMOS (40 um2) devices. Measured (bench/blocks/cdba_mc.sp, 30 pairs, seed
20261223): the sigma of Reff_A/Reff_B is 1.34% at tt, against 1.15% for the architecture's budget and 15% for
the first cut. The cost: 6.98 uW a cell at tt (50 ib) against 6 uW, about 12 pF on the ib pin's node (a
+12% ib step settles to 0.1% in 33 us), and the n-to-z lag at 2.7 MHz. The runs and the remaining terms are
in the datasheet (cdba, Reached) and in Design failures (cdba: resistance mismatch).

