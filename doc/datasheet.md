# ELBIQ datasheet

ELBIQ selects a 20 kHz tone at Q = 2 from a current input: a current-mode band-pass biquad of three
ZC-CC-CDBAs whose resistors are the input resistances of bulk-driven current followers, with C1 = 40 pF and
C2 = 10 pF of MIM. At reset a 6-bit successive-approximation search (rtl/elbiq_sar.sv, 160 clock cycles)
sets the followers' bias current until a replica CDBA's resistance equals a 2.5 pF switched-capacitor
resistor at the 1 MHz clock, so f0 follows the clock and a capacitor ratio. After the search the code is
held, the replica and comparator are parked, and the whole macro draws about 22 to 26 uW.

Each figure names the run that made it and says where it comes from: "schematic" is hand-written SPICE of
ip/ with junction areas and estimated wire loads; "caparray extracted" means the drawn capacitor array's
extracted netlist (capacitance only) in place of its schematic, as signoff/elbiq.toml runs every bench.
The CDBA is drawn as well (its block section); "extracted" beside a CDBA figure means its own extracted
netlist in signoff/cdba.toml's bench, and the whole-circuit benches still take its schematic. What is not met or not built is in signoff/pending.

## Interface

| pin | direction | what |
|---|---|---|
| iin | current in | filter input into node n1; DC level about 0.3 to 0.4 V (the terminal's quiescent level) |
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
- Input amplitude: the THD row is specified at a peak input of a quarter of the follower bias, the current
  of one of the two tail units of the input terminal's follower (half its tail): 164 to 168 nA at the
  calibrated code over the three corners, so a 41 nA peak. The thd deck reads it from that device at the
  held code and sets the tone from it (design review R6).
- After calibration the code is held; the clock keeps running. f0 then drifts with supply and temperature;
  recalibrate after a change of either.

## Calibration

The SAR counts clock cycles: SETTLE 52 (en = 1, az = 1, code 100000; the CDBA's 4u/100u ib chain settles from
its parked state, Design failures), then for each bit from the MSB LOW 9
(az = 1, step low: the preamplifier stores its offset and both low levels), HIGH 8 (az = 0, step high) and
DECIDE 1 (az = 0, step low: the comparator's one strobe of the bit, at the clock's fall); the bit is kept
when cmp = 1 at the edge that ends DECIDE. 52 + 6 x 18 = 160 cycles; done rises 159.5 us after reset
release. Timing within a cycle (architecture, calibration timing):

| event | when |
|---|---|
| first-rank track of the replica's z and the SC node | phi1, while clk is low |
| first rank holds | from phi1's fall, just after clk rises |
| SAR changes az, step, code | at clk's rise (az at the comparator about 6 ns later) |
| second rank (the comparator's inputs) tracks the held first rank | from 28 to 38 ns after clk's rise until phi2 falls at clk's fall |
| strobe (DECIDE only) | 1 to 3.5 ns after clk's fall, 8 to 13 ns wide, over before phi1 rises |
| SAR reads cmp | the next rise of clk |

So the comparator's inputs stand still through every storage and every decision. Each decision's held
residue against cmp is printed by the cal bench and gathered by `make decisions`:

![decisions](img/decisions.png)

In the three calibrations (tt, ss_cold, ff_hot; schematic, caparray extracted) every decision beyond 0.1 mV
agrees with the sign of its held residue; one within it went the other way (tt, bit 0: -9.8 uV, cmp 1, the
comparator's residual offset). The smallest residues decided were 9.8 uV (tt), 49 uV (ss_cold) and 8.5 uV
(ff_hot). Run: the cal runs behind the results table (signoff sim cal thd thd_half -j 8 of 25 December), read
by scripts/elbiq_measure.py decisions and scripts/plot_decisions.py, as `make decisions` does.

## Results

Schematic, with the capacitor array extracted; the runs are `signoff sim signoff/elbiq.toml cal thd
thd_half -j 8` of 25 December on the committed circuit (the cal bench, whole circuit with the SAR in
d_cosim, PWL clock; the same run gave the 20 mismatch samples). The THD rows and the follower bias come from
`signoff sim signoff/elbiq.toml thd` at each corner on 26 December: one calibration, then the tone at a
quarter of the follower's own bias (design review R6) and, from 570 us, at half of it; start-up from
`signoff sim ... startup` at each corner. The
full table over the corners and the mismatch samples is signoff's, from .ci/run.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| f0 after calibration | 19 to 21 kHz | 19.996 kHz (code 27) | 19.571 kHz (code 43) | 20.358 kHz (code 12) |
| Q | 1.7 to 2.3 | 2.088 | 2.069 | 2.111 |
| calibration time | at most 200 us | 159.5 us | 159.5 us | 159.5 us |
| power after calibration | at most 30 uW (tt) | 22.68 uW | 21.56 uW | 25.64 uW |
| band-pass THD, tone peak a quarter of the follower bias | at most -40 dB | -43.77 dB | -46.62 dB | -40.83 dB (signoff sim thd) |
| band-pass THD, tone peak a half of the follower bias (stretch) | at most -40 dB | -37.56 dB | -40.72 dB | -34.68 dB (signoff sim thd) |
| follower bias at the calibrated code (the THD tone's unit) | | 164.3 nA (code 27) | 167.7 nA (code 43) | 165.4 nA (code 12) (signoff sim thd) |
| code that centres 20 kHz (.ac, code forced) | | 25.3 | 44.0 | 9.0 |
| systematic f0 error (f0 of the cal run against 20 kHz) | +-1% (architecture, f0 budget) | -0.02% | -2.1% | +1.8% |
| f0 over the 20 mismatch samples (tt) | each 19 to 21 kHz | 17 of 20 inside, 18.42 to 21.28 kHz (sigma 3.3%) | | |
| start-up: every bias and signal net within 10 mV of steady 280 us after a 10 us ramp | started | 1 (0.05 mV) | 1 (0.41 mV) | 1 (0.01 mV) (signoff sim startup, 25 December) |

### Systematic f0, term by term

The copy cell (ip/cdba.spice since its third matching attempt) changed the replica and the filter alike;
what separates the calibrated f0 from 20 kHz is the search through the tune cell, whose terms were split on
the first cut (below). With the copy cell:

| step | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| filter's centring code (.ac, code forced, schematic array) | 25.29 | 44.00 | 8.98 | make f0-code |
| the replica's DC balance against 1/(f_clk Csc), ib4 two units up | 21.61 | 39.44 | 6.44 | make dac-range (the three named corners) |
| the whole search's final code | 27 | 43 | 12 | the cal runs above |
| f0 against 20 kHz | -0.02% | -2.1% | +1.8% | the cal runs above |

The search lands about 5.4, 3.6 and 5.6 codes above the replica's DC balance: the SC node's switch charge, junctions and
wiring, and the unequal settling of the two held steps. ib4's two extra LSB units carry the mean of that
excess (with the units equal the search's f0 read about +1.6 to +5%; Design failures, cdba third attempt).
Being a fixed current, they move f0 most at the low codes (1.2% a code at ff_hot, 0.75% at ss_cold), which is
the direction of the excess, but not by enough: ff_hot stands 3.9 points above ss_cold against the budget's
2-point window (signoff/pending, systematic_f0).

The first cut's split of the tune cell's terms (25 December; tune_seq.sp with groups of transistor switches
made ideal, one group a run): the SC resistor's four switches, by their junctions and channel charge, +2.3
codes (about +2.1% of f0) at tt and +1.1 (+1.3%) at ff_hot; the two ranks of track-and-holds and the step's
steering under 0.3 code; with ideal SC switches and twice the SAR's cycles a bit, 2.2 codes (2.7%) fewer at
ff_hot and none at tt: after 8 HIGH cycles the replica's held step stood at 80.3% of its 16-cycle value and
the SC node's at 78.6% at ff_hot, against 79.0% and 79.0% at tt. tune_seq at tt with 1, 30 and 70 fF on csc
balanced at about 26.2, 27.1 and 28.2 (0.03% of f0 a fF), so the SC switches sit at the array's csc port (4 fF
of wire). These runs were not repeated with the copy cell.

## Main curves

![band-pass ring-down after calibration at tt](img/ringdown_tt.png)

The band-pass output current after a 40 nA input step, 77 us after calibration ended (code 27), at tt, 0.9 V,
27 C; schematic, caparray extracted. f0 = 20.00 kHz and Q = 2.09 from a damped sine fitted on a fitted final
level. Drawn by scripts/plot_ringdown.py from the tt cal run of the results table, as `make plots` does; the
PNG is generated and committed with its generator.

![f0 against the code](img/f0_code.png)

f0 and Q of the band-pass with the code forced and the calibration parked, by .ac at each corner; the code
that centres 20 kHz is 25.29 (tt), 44.00 (ss_cold), 8.98 (ff_hot), Q 2.11 / 2.08 / 2.14, one code moving f0
by 0.93 / 0.75 / 1.21%; the searches pick 27, 43, 12. Schematic (ip/caparray.spice, not the extracted array). Made by `make f0-code`
(bench/blocks/f0_code.sp, scripts/f0_code.py; ngspice option rshunt 1e12, without which the operating point
at ss_cold fails; Design failures).

![the drawn capacitor array](img/caparray.png)

The capacitor array as drawn by layout/caparray.py (`make layout`, `make layout-png`); the drawn CDBA is in
its block section.

# Blocks

One section a block of ip/: what it does, its ports, what it must reach and what it reached. Block runs are
plain ngspice decks under bench/blocks, run by scripts/run_block.sh at the corner named (tt: 0.9 V 27 C;
ss_cold: 0.85 V 0 C, slow MOS, res and cap wcs; ff_hot: 1.0 V 70 C, fast MOS, res and cap bcs); schematic
unless a row says otherwise.

## cdba

The ZC-CC-CDBA, the filter's active cell. The technique follows "Ultra-Low Voltage Low Power Bulk Driven Z
Copy-Current Controlled-Current Differencing Buffered Amplifier" (Abo Dabbous and Alsibai), Sect. II; the
circuit is our own for SG13G2 at 0.85 to 1.0 V. Since the third matching attempt (Design failures, cdba:
resistance mismatch) z and zc take their current from the terminal voltages through bulk-driven pairs, so
no diode-to-copy mirror ratio is left on the resistance's path.

Two identical current followers, p and n, each present an input resistance Rp = Rn set by the bias current
ib. z and zc both sink G (V(p) - V(n)) = G Rp (I_p - I_n) from their nodes (G Rp, the copy gain, is 0.98 to
1.01); zc is an independent copy with the same sign. w follows V(z) through a bulk-driven differential
flipped-voltage-follower buffer that drives two terminals and 50 fF. Current is positive into p and n.

| port | what |
|---|---|
| p, n | follower terminals; quiescent level V_X0 = vref |
| z, zc | each sinks G (V(p) - V(n)) from its node; both sit at V_X0 |
| w | buffer output, V(z), at V_X0; drives two terminals + 50 fF |
| ib | bias current input, sunk: the DAC sources 100 to 220 nA into a diode-connected NMOS (w = 4 um, l = 100 um) |
| en | high = on; low parks every branch |
| vdd, vss | supply |

### How it works

- Follower (cdba_fol), odd-symmetric (class AB). A bulk-driven PMOS differential pair senses the terminal
  against vref (bulk of MA on the terminal, bulk of MB on vref, gates on vg, tail 2.1 ib). Its two drain
  currents Ia = I(1 - t) and Ib = I(1 + t), with t = tanh(alpha (Vx - vref)/2), drive a push-pull shunt on
  the terminal: an NMOS sink of 3 Ib (a mirror of MB's diode) and a PMOS source of 3 Ia (through one NMOS and
  one PMOS mirror). The terminal current 3 (Ib - Ia) is odd in (Vx - vref): even harmonics cancel to the
  matching of the two halves (C1). Rp = 1/(3 I alpha).
- Copies (cdba_copy: cdba_cgate and two cdba_cpair). Each of z and zc has its own bulk-driven PMOS pair with
  the bulks on p and n (three 4u/1u units a side), a tail of six 2.19u/20u units of the pt diode (6.6 ib), and
  fold sinks of four nf units a side; the folded currents reach the output through NMOS cascodes, one side
  through a 4u/4u PMOS mirror, the one ratio left on the path, which carries half the signal. The pairs' gate
  vgc is an NMOS follower from n, so the pairs' tails ride with the terminals' level and their bulk-source
  bias and alpha stay put when a follower's offset moves the terminals. G = 6.6 ib alpha_c/2, so
  Reff = (Rp + 2 Rw)/(G Rp) follows the pt chain and ib alone.
- Buffer (cdba_buf): a bulk-driven PMOS pair. The FVF side (MC, bulk = feedback) is held at constant current
  by an NMOS flipped-voltage-follower shunt on the tail node; the other side (MD, bulk = input) feeds a
  high-impedance node b; an NMOS common-source output at 6 ib with a PMOS source, and a 6.2u x 6.2u MIM
  Miller capacitor from b to the output (5.5u left the CDBA2 buffer at 49.5 deg in bench/stab.sp at tt).
  The 6 ib output stage keeps Rw small against the terminals' dc currents (the followers' offsets, up to
  about 2 ib), which move Rw in a class-A stage.
- Bias (cdba_bias): the ib pin's diode XMD0 and its copies XMD1 (into the pt diode) and XMB1 (into the pb
  diode), all 4u/100u: 0.2 mV of threshold sigma, gm/Id about 12 /V; pt and nf units 40 and 32 um2 in
  moderate inversion; pb is a copy of the ib diode at its own length, so the followers' bias is ib at every
  corner and the copy gain G Rp holds over process and temperature (0.982 / 0.990 / 1.010 at ss_cold / tt /
  ff_hot). vg, the follower pairs' gate bias, sits about nUt ln 4 above vss; it lifts V_X0 so that the
  cascodes keep their headroom at ff 70 C while the PMOS side keeps its own at 0.85 V ss 0 C.
- Parking: with en low the supply header opens (vddi floats), the ib pin's switch opens, the NMOS bias and
  cascode gates (ni, nb, nf, nc) go to vss and the PMOS ones (pt, pb, pc) to vddi. Every leakage path of the
  cell then ends at one off PMOS.
- Junction areas: ad = as = W x 0.34 um, pd = ps = 2 (W + 0.34 um), the kit's minimum diffusion. The
  drawn cell's wiring (1.24 pF in all, 27 to 51 fF on p, n, z, zc and w) is in its extracted netlist
  (layout/cdba.py; signoff/cdba.toml); the whole-circuit benches still simulate the schematic.
- The kit's MOS model has no well diode: the bulk-driven devices' wells on p, n, z, w and vref (a few fF
  each, estimated) add to those nodes but are not simulated.

### Sub-blocks

cdba is these instances joined; each loop can be broken between two ports, so a stability bench rebuilds
the cell with one loop open; the tune cell's replica takes cdba_cgate and one cdba_cpair (it needs no zc).

| sub-block | ports | what |
|---|---|---|
| cdba_fol | x xs da db pd vref vg pb nc pc vdd vss | x: terminal (shunt drains); xs: bulk of the sensing device MA (joined to x in cdba: the follower loop breaks between xs and x); da, db: the pair's NMOS diodes; pd: PMOS diode carrying Ia; vref: reference bulk; vg: the pair's gate bias; pb: PMOS bias gate (one ib); nc, pc: NMOS and PMOS cascode gates |
| cdba_buf | inp fbn out nb pb ng vdd vss | inp: input (z); fbn: feedback input (joined to out in cdba: the buffer loop breaks between out and fbn); out: w; nb, pb: NMOS and PMOS bias gates (one ib); ng: gate bias of the input pair |
| cdba_bias | ib en nb pb vref nc pc nx vg pt nf vddi vdd vss | the cell's switched supply vddi (every other sub-block runs from it: their vdd port is vddi in cdba); the ib pin's switch and 4u/100u diode; pt: the copy tails' PMOS gate; nf: the fold sinks' NMOS gate; nb, pb: bias gates (one ib); vref; cascode gates nc, pc and nx; vg |
| cdba_copy | z zc p n pt nf nc pc vdd vss | the pairs' gate follower and the z and zc pairs |
| cdba_cgate | n vgc nf vdd vss | vgc, an NMOS follower from n on one nf unit |
| cdba_cpair | out p n vg pt nf nc pc vdd vss | one bulk-driven copy pair, folded into out |

### Must reach

- Effective resistance (Rp + 2 Rw)/copy gain = 398 kOhm near ib = 143 nA at tt, monotonic in ib, and
  reached inside 110 to 190 nA at every corner.
- Each terminal's own V-I second harmonic at most 0.5% at a peak current of ib/4 (and ib/2).
- Every lag at least 3 MHz; buffer and follower loops at least 50 degrees; z-node loss at most 5%.
- At most 6 uW at tt, 0.9 V; works at 0.85 V ss 0 C and 1.0 V ff 70 C; en low parks every branch (under
  10 nA).
- Reff matched between cells: the architecture's f0 budget (Budgets) asks about 0.8% per cell (1.15%
  between two cells).
- Untrimmed z offset (stretch row): at most 5% of the follower bias at 3 sigma.

### Reached

Schematic, no wire loads, unless a row says extracted; no mismatch except in cdba_mc and offset.

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| Reff at ib = 143 nA | 397.1 kOhm | 383.4 kOhm | 427.0 kOhm | bench/blocks/cdba_vi.sp |
| Reff at 100 / 200 nA | 530.1 / 303.7 kOhm | 511.3 / 296.2 kOhm | 578.5 / 323.7 kOhm | bench/blocks/cdba_vi.sp |
| Rp, Rw, copy gain G Rp | 383.6 k, 4.8 k, 0.990 | 368.5 k, 4.0 k, 0.982 | 413.2 k, 9.1 k, 1.010 | bench/blocks/cdba_vi.sp |
| terminal HD2 at ib/4, ib/2 | 0.13, 0.26% | 0.09, 0.19% | 0.18, 0.36% | bench/blocks/cdba_vi.sp |
| lags terminal, p to z, n to z, buffer | 5.2, 3.6, 2.8, 3.1 MHz | 4.7, 3.8, 2.7, 3.1 MHz | 5.3, 3.3, 2.7, 3.0 MHz | bench/blocks/cdba_ac.sp |
| follower loops, terminal open | 63.4, 58.6 deg | 64.9, 60.8 deg | 62.9, 57.4 deg | bench/blocks/cdba_ac.sp |
| buffer loop into two terminals + 50 fF | 60.2 deg | 60.9 deg | 61.2 deg | bench/blocks/cdba_ac.sp |
| z-node loss | 0.85% | 0.78% | 1.08% | bench/blocks/cdba_ac.sp |
| power at ib = 143 nA | 6.98 uW (7.75 uA) | 6.38 uW | 7.95 uW | bench/blocks/cdba_vi.sp |
| parked current | 0.1 nA | 0.005 nA | 3.8 nA | bench/blocks/cdba_vi.sp |
| V_X0 | 0.355 V | 0.414 V | 0.281 V | bench/blocks/cdba_vi.sp |
| Reff between two cells, sigma of the ratio (30 pairs, seed 20261223) | 1.34% | 1.32% | 2.00% | bench/blocks/cdba_mc.sp |
| untrimmed z offset, 3 sigma (30 samples) | 173% of ib | not run | not run | bench/offset.sp (signoff sim offset, tt) |
| Reff at 110 / 190 nA in the replica's wiring, extracted (the SC resistor: 399 kOhm) | 496.4 / 318.1 kOhm | 477.7 / 308.8 kOhm | 539.4 / 339.0 kOhm | bench/cdba_reff.sp (signoff run signoff/cdba.toml) |
| drawn area | 13165 um2 (121.6 x 108.3 um), DRC clean, LVS matched (136 MOSFETs, 3 MIMs) | | | signoff run signoff/cdba.toml |

- The band-pass THD at a quarter of Ibias fell from -52.4 to -45.1 dB at tt with the copy cell (-42.6 dB at
  ff_hot) and at a half from -47.5 to -38.9 dB, both with the tone from the ideal law Ibias = 100 nA T/300.15
  (1 + code/64); the copy pairs' own tanh on the terminal voltages is the suspect; not split. With the tone
  from the follower's own bias (164 to 168 nA, 10 to 22% above the law's current at the calibrated codes;
  design review R6) the figures are -43.77 / -46.62 / -40.83 dB at a quarter (the row met, 0.8 dB to spare
  at ff_hot) and -37.56 / -40.72 / -34.68 dB at a half (signoff sim thd at each corner, 26 December).
- Misses: the n-to-z lag (2.7 MHz against 3) and the buffer lag at ss_cold and ff_hot (3.0 to 3.1 MHz) sit
  under the 3 MHz line; the sum of f0/f_k, the figure the Q budget takes, is about 0.03 (estimate from these
  lags), and the calibrated Q reads 2.07 to 2.11 against 1.86 before (the lags add phase in the loop). 6.98 uW
  against 6 uW at tt: 50 ib in all (bias 8.4, followers 12.2, copies 18.7, buffer 11). The z offset is
  smaller than the first cut's (about 70% sigma, 227% at 3 sigma) but far from 5%: the followers' offsets
  (their 0.98 um2 NMOS units, now 3.9 um2) reach z through G.
- Settling after an ib step: +12% of ib (143 to 160 nA) brings z's copy current to 1% in 24 us and to 0.1%
  in 33 us at tt (a plain run of cdba_bias with two copy pairs): the 4u/100u devices put about 12 pF on the
  pin node. The replica's trial steps in the calibration see it; tune_seq.sp with the trial codes stepped
  from 8 or from 40 to 24 reads the same held difference (within 20 uV, 0.2 code) as with the code held.
- Mismatch: 1.34 / 1.32 / 2.00% between two cells against 1.15%; the terms left are listed in Design
  failures (cdba: resistance mismatch, second attempt).

![cdba layout](img/cdba.png)

The drawn cell (layout/cdba.py, `make layout-png`): rows by sub-block, the matched groups of the
resistance's path as interdigitated or common-centroid units, one n-well a bulk net.

Status: drawn (layout/cdba.py), DRC and LVS clean; the whole circuit simulates its schematic. Drawn, its
buffer fails the 50-degree margin at ss with bcs passives, 0.85 V, 0 C (Crossings note; pending list,
buffer_pm_ss_bcs).

## idac

The bias current DAC of the filter and the replica. A PTAT reference current sunk from iref sets the base
current Ibase = I(iref) (1:1). Six binary bits, b5 (MSB) to b0, add code/64 of Ibase in units of Ibase/64
(1.56 nA at 27 C):

- ib4 = Ibase (1 + (code + 2)/64): the replica CDBA's bias, two LSB units more (the correction of the
  calibration's measured systematic f0 error; Calibration); en = 0 turns it off (replica parked).
- ib1 to ib3 = Ibase (1 + code/64): the three filter CDBAs' bias, always on.

| port | what |
|---|---|
| iref | PTAT reference current, sunk from the pin |
| b0 to b5 | code bits, logic levels 0 / vdd from the drv buffers (local inverters make the complements) |
| ib1, ib2, ib3 | filter CDBAs' bias currents, sourced into their ib pins |
| ib4 | replica CDBA's bias current |
| en | high = ib4 on; low parks ib4 |
| vdd, vss | supply |

### How it works

- Reference: a small PMOS diode takes I(iref) at the pin; a 4x copy feeds an NMOS mirror that sinks
  4 I(iref) from the gate line's diode (256 unit fingers). The line, loaded by about 60 pF of unit gates, is
  then driven by four times the gm of a 1:1 diode (time constant about 5 us instead of 15 us).
- Outputs: every output is a copy of that line made of unit fingers (w = 0.5 um, l = 30 um, Ibase/64 each):
  a 64-finger base, an always-on 1-finger unit (a dummy to vss on ib4) and bit k with 2^k fingers.
- Steering: each bit is steered by a PMOS pair either into its output's sum node or into vss, so the unit
  drains stay near 0.3 to 0.5 V in both states and a code step does not kick the shared gate line. The sum
  node reaches the pin through one series PMOS: held on for ib1 to ib3, a steering pair (pin or vss) on ib4
  controlled by en, so the four paths are alike.
- The errors of the pin diode and the NMOS mirror are common to all four outputs: they move Ibase (removed by
  calibration), not the tracking.
- Start-up: there is no self-biased loop, but after a fast supply ramp the line sits near vdd (its gates
  couple to the n-well), and 400 nA would need about 45 us to pull 60 pF down. A sense device (32 units)
  against 1/16 of the NMOS mirror's current drives an inverter and a kick device that pulls the line down
  until the line passes half its current, then lets go (pA).
- Matching: a ratio scheme, each bit of each output one multi-finger device of unit fingers (the kit's
  mismatch scales with the device's total area, 1/sqrt(w l)); 64 units of 15 um2 give ib1/ib4 a sigma near
  0.25% at code 0 (weak to moderate inversion; the kit's sigma(Vt) is 2.2 mV um for the lv PMOS).

### Must reach

- ib1 to ib3 against ib4 tracking within 0.5% (1 sigma).
- 1% settling within 3 us after a code step.
- Output compliance with the ib pin at 0.16 to 0.5 V at every corner (0.85 V ss 0 C to 1.0 V ff 70 C).
- The DAC's own branches (reference diode, dumped bit currents, bit inverters) within 3 uW at tt; the
  currents delivered into the CDBAs count in the CDBAs' budget.

### Reached

Schematic.

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| ib1/ib4 against (64 + code)/(66 + code), codes 0, 27, 63 | within 0.001% | within 0.001% | within 0.003% | bench/blocks/idac_dc.sp |
| ib1 / ib4 at code 27 | 152.9 / 156.2 nA | 135.6 / 138.6 nA | 180.3 / 184.3 nA | bench/blocks/idac_dc.sp |
| 1% settling of the output current after a code step, into the 4u/100u pin diode | 0.06 to 1.24 us over the three corners (63 to 0 the slowest) | | | bench/blocks/idac_dc.sp |
| start-up to 1% after a 10 us supply ramp | 31 to 34 us over the three corners | | | bench/blocks/idac_dc.sp |
| compliance, pin to 0.5 V | within 0.13% over the three corners | | | bench/blocks/idac_dc.sp |
| DAC's own power | 1.10 uW | 0.93 uW | 1.44 uW | bench/blocks/idac_dc.sp |
| Ibase against the ideal PTAT sink | +7.9% | | +11.2% | bench/blocks/idac_dc.sp |
| sigma of ib1..ib3/ib4, code 0 and 27 | 0.22%, 0.19% | not run | not run | a plain run with the kit's mos_tt_mismatch, 25 instances a code, 75 ratios, seed 11 (not a committed bench) |

- Ibase's offset: the reference's own 100 MOhm draws v(iref)/100 MOhm (+4.2%) and MN1 sits at a higher drain
  voltage than MN0 (about +3.5%). It is common to all outputs, so calibration absorbs it, but it shifts the
  final code.
- Not run: noise, supply rejection, the full-range DNL over mismatch.

Status: first working version, schematic.

## tune

The replica-referenced calibration cell (architecture: tune; design review O2, O5, R3, V3, V4). For one
current step dI it sets side by side the voltage step across a replica of the filter's resistance and
across a switched-capacitor resistor Rsc = 1/(f_clk Csc) = 400 kOhm, and holds both for the comparator.

- Replica: cdba's own sub-blocks (cdba_bias, two cdba_fol, cdba_cgate, one cdba_cpair for z, cdba_buf)
  joined as cdba joins them, wired as the filter's CDBA1 (w on its own p), with one more follower on w as p2 loads w1: the step into
  its z reads (Rp + 2 Rw)/copy gain, the resistance that sets f0. Biased by the DAC's ib4. 3.5 pF on its
  z matches the SC node's retention a cycle (V4).
- Step: into the replica's z and into the SC node, +ib/4 always (four of pb's PMOS units in series) and
  -ib/2 while step is low (sinks steered to vdd while high), so the step is symmetric about the operating
  point (L4). Each sink is 24 NMOS units w = 4 um, l = 10 um in series, mirrored from a diode of two of the
  same units fed 6 ib: the same unit throughout, inside the model's length range, 0.2% pair sigma (V3).
- SC resistor: the Csc unit of caparray on the SC node in phi1, on a reference in phi2; the reference is a
  PMOS at 4 times the pair's density at 8 ib, so it sits within 4 to 10 mV of the replica's z.
- Track-and-holds in two ranks. The first rank (2.0 pF each) tracks the replica's z and the SC node in phi1
  and holds from phi1's fall. The second rank (2.0 pF each, the comparator's inputs vrep and vsc) tracks the
  held first rank from about 30 ns into phi2 until phi2 falls and holds through phi1, so the comparator
  never sees a track or phi1's jump of the SC node (V1), and the storage that ends when az falls at the
  clock's rising edge ends on levels that stand still (R1). The delay is four inverters of l = 4 um, plain
  logic with fast edges (an RC delay stopped the simulator; Design failures).
- Switches NMOS 4 um / 0.5 um, PMOS 8 um / 0.5 um: 6 kOhm at 0.40 V at ss_cold, where minimum switches
  were near off.
- en low parks the replica and every bias copy.

| port | what |
|---|---|
| ib | bias current, the DAC's ib4 |
| phi1, phi2 | non-overlapping phases from nonovl (phi1 while clk is low) |
| step | step control (through drv) |
| csc, chold | the Csc unit and the hold unit of caparray (the SC node) |
| vrep, vsc | second-rank held replica and SC levels, to the comparator |
| en | high = on |
| vdd, vss | supply |

| must reach | reached | run |
|---|---|---|
| step current ib/2 a sink | 0.556 / 0.511 / 0.598 ib at code 32 (tt / ss_cold / ff_hot; the excess over ib/2 is pb's over the ib pin, R6, alike on both nodes) | bench/blocks/tune_op.sp |
| sink pair matched to 0.3% (1 sigma) | 0.20 / 0.22 / 0.18% (40 pairs, kit mismatch sections, seed 20261224) | bench/blocks/sink_mc1.sp |
| held steps equal inside codes 4..59 | copy cell, with the SAR's 52 settle cycles: equal-step code 35.28 / 55.38 / 16.14 on the bench's ideal law Ibase (1 + code/64); on the DAC's own currents (ib4 = u (66 + code), u from idac_dc's ib4 at code 27: 1.680 / 1.490 / 1.982 nA) that is 26.3 / 47.9 / 6.2, inside 4..59, against the filter's centring codes 25.29 / 44.00 / 8.98 (scripts/run_block.sh at tt, make crossings at ss_cold and ff_hot, 25 December). The first cut read 23.9 / 50.7 / 1.6 with 22 settle cycles | bench/blocks/tune_step.sp |
| with the comparator, through the whole calibration's trial codes: balance where the whole circuit's is, less the array's wiring | about 27.1 / 51.6 / 8.0 (whole circuit, 30 fF on csc: 28.0 / 52.8 / 9.3); 26.2 and 28.2 at tt with 1 and 70 fF on csc | bench/blocks/tune_seq.sp |
| retentions matched cycle by cycle within about 1% | within 0.06 / 0.14 / 0.51% at the crossing code | bench/blocks/tune_step.sp |

The table's figures are the first cut's (with its CDBA as the replica). With the copy cell, at tt: the sinks
carry 0.4995 ib and the sources 0.2536 ib at code 32, now that pb is a copy of the ib diode (tune_op.sp); the
held steps read 16.75 / 13.80, 23.20 / 22.71 and 27.31 / 30.01 mV (replica / SC) at codes 0, 32 and 63 on the
bench's ideal law (tune_step.sp, with ib4 then at the code's own current); the replica's held step reads a
resistance of 399.7 kOhm at 150 nA, against 393 kOhm for the whole cell in the same wiring (a plain run of
both); with the code held at 24, tune_seq.sp reads the held difference 1485 uV at the first trial and 555 uV
settled (the settle phase of 22 cycles then; Design failures). With the SAR's 52 settle cycles in
tune_step.sp the held steps read 15.47 / 12.70, 21.92 / 21.61 and 26.08 / 28.91 mV at tt (scripts/run_block.sh,
25 December); ss_cold, ff_hot and the crossings are in the Crossings note.

Open: the sinks lag a code change by microseconds (about 6% of their current 9 us after a step from code
32 to 0), alike on both nodes; the step devices draw about 8 ib while en = 1.

## comp, preamp, strongarm

The calibration comparator: a preamplifier with input offset storage (preamp; design review O3) and a
StrongARM latch with an SR latch (strongarm). While az = 1 the preamplifier is in unity feedback and its two
2 pF storage capacitors take up both input levels and its offset; when az falls the gates float and it
amplifies the change of V(inp) - V(inn) since then. The strobe from nonovl fires the latch only while
arm = NOR(az, step) and en are high: once a bit, in the SAR's DECIDE cycle, at the clock's fall, on the
second rank's levels held since the previous track (architecture: one strobe a bit, the latch at the end of
the hold). out = 1 means the replica's step is the larger (keep the bit); the SR latch holds it until the
SAR reads it at the next rising edge.

- preamp: three fully differential stages (NMOS pair, PMOS diode and cross-coupled load, a = 0.75, 0.76,
  0.9), bias from rhigh into an NMOS diode (0.65 uA at tt), a PMOS supply header for en; the az switches
  are an NMOS beside a PMOS T-switch with the mid nodes tied while az = 0 (no leak from the outputs onto
  the floating gates at ff_hot).
- strongarm: NMOS input pair, clock high = evaluate, reset switches, a NAND SR latch and a buffered output;
  the strobe gating is a NAND3 of latch, en and arm.
- The port step is an addition to the architecture's list: comp needs it for arm.

| port (comp) | what |
|---|---|
| inp, inn | vrep, vsc |
| az, step | from the SAR (through drv) |
| latch | strobe from nonovl |
| en | high = on |
| out | held decision to the SAR (cmp) |
| vdd, vss | supply |

| must reach | reached | run |
|---|---|---|
| decisions right on the tune cell's own held levels, phi1 jumps included, at a residue of 0.1 mV | tt: 4 of 4 right (the cell's own difference 0.1 to 0.2 mV at code 32). ss_cold: 2 of 4 wrong, ff_hot: 2 of 4 wrong, where code 32 is far from the crossing and the bench cancels a held difference of 2 to 25 mV (ss_cold) or 3.2 mV (ff_hot) with its series source: not met, cause not found | bench/blocks/comp_tran.sp |
| az loop phase margin at least 50 deg | 57.9 / 50.9 / 56.3 deg | signoff sim stab (stab_pre) |
| every decision of the whole calibration right beyond 0.1 mV | 0 wrong of 6 at each corner run | make decisions (the cal runs) |
| one strobe a bit | the strobe fires in each DECIDE cycle only (30.5, 48.5, 66.5, 84.5 us; one more at 85.5 us, where the bench leaves az low after its last bit) | bench/blocks/comp_tran.sp at tt, waveforms |
| parked (en = 0) under 50 nA | 0.7 / 0.1 / 14.6 nA (first cut, same preamp and latch) | first cut's comp bench |

Not run in this revision: the preamplifier's residual offset over mismatch (about 80 uV rms in the first cut,
against 20 uV rms: open), noise.

## nonovl

The calibration's one timing source (design review O2). From the 1 MHz clock it makes two non-overlapping
phases, phi1 while clk is low and phi2 while clk is high, and the strobe, a pulse from the clock's fall that
ends before phi1 rises. en gates the clock: with en low every output rests low and nothing inside toggles.

- A NAND of clk and en; a cross-coupled NOR pair, phi1's NOR with the inverted en as a third input, each fed
  back from the other phase's driven output through long-channel inverters (two of l = 1 um from phi1, four
  of l = 2 um from phi2: the strobe's time); the strobe is a NOR of the gated clock and the delayed phi2.
- Plain static CMOS with fast edges: few time points an edge.

| port | what |
|---|---|
| clk | 1 MHz calibration clock |
| en | high = phases run |
| phi1, phi2 | non-overlapping phases |
| latch | the strobe |
| vdd, vss | supply |

| figure (100 fF a phase, 20 fF on the strobe) | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| gap at clk's rise, at clk's fall (ns) | 2.36, 10.75 | 3.65, 13.63 | 1.62, 8.79 | bench/blocks/nonovl_tran.sp |
| strobe: start after clk's fall, width, end before phi1 (ns) | 1.85, 10.15, 0.97 | 3.49, 13.17, 1.12 | 0.91, 8.31, 0.73 | bench/blocks/nonovl_tran.sp |
| power (uW) | 0.31 | 0.26 | 0.46 | bench/blocks/nonovl_tran.sp |

## drv

A non-inverting buffer (two inverters) from a logic output into the analog blocks, with real edges.

| port | what |
|---|---|
| a | logic input (about 1 fF of load) |
| y | buffered output |
| vdd, vss | supply |

### Must reach

- y drives up to 50 fF with edges of a few ns at every corner (0.85 V ss 0 C to 1.0 V ff 70 C).
- Small devices and low leakage, since about ten of these sit idle after calibration.

### Reached

Schematic. Run: a plain ngspice deck of the design work, not committed (1 kOhm source, 50 fF load).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| 10-90% edges | 0.5 to 0.8 ns | 0.8 to 1.1 ns | 0.4 to 0.5 ns |
| delay | 0.5 to 1.1 ns over the three corners | | |
| leakage from vdd, input low / high | 41 to 49 pA | 2.5 pA | 1.6 to 1.9 nA |

The edges are faster than the few ns asked; a slower edge, if wanted against charge injection, is a longer
second stage. Not run: mismatch.

Status: first working version, schematic.

## caparray

We draw the array with klayout.db (layout/caparray.py, `klayout -zz` with the kit's PCells): 48 instances of
IHP's cmim PCell, 40.8 um square (2.5 pF at 1.5 fF/um2), in 8 rows of 6, each unit its own instance.

| rows, bottom first | units |
|---|---|
| 1, 8 | 6 edge dummies |
| 2, 7 | dummy, C1 C1 C1 C1, dummy |
| 3, 6 | dummy, C1 C2 C2 C1, dummy |
| 4 | dummy, C1 Csc dummy C1, dummy |
| 5 | dummy, C1 dummy hold C1, dummy |

- The core (6 rows of 4) is symmetric about its centre: C1's 16 units lie 4 in each quadrant, C2's 4 about the
  centre, Csc and hold on the two centre diagonals, with the 2 core dummies on the other two. A ring of 24
  dummies gives every active unit the same 8 neighbours.
- Bottom plates (Metal5) are one vss sheet. Each top plate (TopMetal1, the PCell's PLUS) has the same tab into
  the 11 um channel below its row; there a TopVia2 row lands it on its net's TopMetal2 bus (c1 on the near
  track, c2, csc or hold on the far one, 4 um apart), and a dummy's tab drops to the sheet through TopVia1.
- c1's buses join on a TopMetal2 spine on the west; c2's two buses on a TopMetal1 spine on the east, under the
  csc and hold buses. Ports: c1 on its spine, c2 csc chold at the east ends of their buses (TopMetal2), vss on
  the sheet (Metal5). ptap strips ring the array on one Metal1 frame, tied to the sheet by M1-to-M5 via stacks.

| figure | value | run |
|---|---|---|
| size, area | 295.8 um x 429.1 um, 126,924 um2 (row: at most 130,000) | signoff run signoff/caparray.toml (spec, caparray_area) |
| drc, lvs | no violation; 48 devices and 5 ports match | same run (drc, lvs) |
| wiring | 556 fF in all; per unit C1 25 fF, C2 32 fF, Csc 40 fF, hold 35 fF; c1 to c2 30 fF | same run (pex) |
| C1, C2, Csc, hold at tt | 40.46, 10.14, 2.543, 2.539 pF | bench ratio (bench/caparray_ratio.sp), tt |
| C1/C2 (row 3.96 to 4.04) | 3.9885 to 3.9906 | bench ratio, tt ss_cold ff_hot |
| C1/Csc (row 15.84 to 16.16) | 15.903 to 15.920 | bench ratio, tt ss_cold ff_hot |
| hold/Csc (row 0.99 to 1.01) | 0.9982 to 0.9985 | bench ratio, tt ss_cold ff_hot |
| C1/C2, 30 mismatch samples | 3.9888 to 3.9908 | bench ratio, tt, samples 30 |
| C1/Csc, 30 mismatch samples | 15.906 to 15.922 | bench ratio, tt, samples 30 |

The ratios are read at 20 kHz, each port driven through 1 kOhm with the others held at ac ground, so each
port's capacitance includes its coupling to the others. Csc and hold carry more wiring per unit than C1 (their
buses run from the centre to the east edge), which moves f0 up by about 0.4% and Q down by about 0.13%.
The kit's unit mismatch (cap_typ_mismatch) moves the ratios by less than 0.05%, a tenth of the wiring's
offset. Not covered: wire resistance (parasitics "c"), density and metal slits (a 256 um Metal5 sheet needs slits at a tape-out; density = false), antennas.

## elbiq

The macro: instances only. The three CDBAs with C1 and C2 of caparray make the biquad (iin and z3 sum into
n1, the port iin itself: design review O1; z1 on C1, w1 drives p1 and p2; z2 on C2, w2 drives n3); ihp = zc1,
ibp = zc2, ilp = zc3. The DAC biases them (ib1..ib3, two LSB units below ib4) and the replica (ib4); the
logic inputs pass through drv buffers; the top level is not drawn, so its wires are estimated loads in the
file (z1, z2, csc, chold 30 fF each; terminal and bias nets 10 to 20 fF). The filter's CDBAs are always on;
en wakes the replica, its step, the comparator, the phases and the DAC's ib4.

