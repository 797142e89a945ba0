# ELBIQ datasheet

ELBIQ selects a 20 kHz tone at Q = 2 from a current input: a current-mode band-pass biquad of three
ZC-CC-CDBAs whose resistors are the input resistances of bulk-driven current followers, with C1 = 40 pF and
C2 = 10 pF of MIM. At reset a 6-bit successive-approximation search (rtl/elbiq_sar.sv, 130 clock cycles)
sets the followers' bias current until a replica CDBA's resistance equals a 2.5 pF switched-capacitor
resistor at the 1 MHz clock, so f0 follows the clock and a capacitor ratio. After the search the code is
held, the replica and comparator are parked, and the filter draws about 20 uW.

Each figure names the run that made it and says where it comes from: "schematic" is hand-written SPICE of
ip/ with junction areas and estimated wire loads; "caparray extracted" means the drawn capacitor array's
extracted netlist (capacitance only) in place of its schematic, as signoff/elbiq.toml runs every bench.
Nothing else is drawn yet. What is not met or not built is in signoff/pending.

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
- Input amplitude: the THD row is specified at a peak input of a quarter of the follower bias.
- After calibration the code is held; the clock keeps running. f0 then drifts with temperature (design review
  L3); recalibrate after a change of temperature.

## Calibration

The SAR counts clock cycles: SETTLE 22 (en = 1, az = 1, code 100000), then for each bit from the MSB LOW 9
(az = 1, step low: the preamplifier stores its offset and both low levels), HIGH 8 (az = 0, step high) and
DECIDE 1 (az = 0, step low: the comparator's one strobe of the bit, at the clock's fall); the bit is kept
when cmp = 1 at the edge that ends DECIDE. 22 + 6 x 18 = 130 cycles; done rises 129.5 us after reset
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

Every decision of the three calibrations (tt, ss_cold, ff_hot; schematic, caparray extracted) agrees with the
sign of its held residue; the smallest residues decided were 35 uV (tt, bit 0), 3.9 uV (ss_cold, bit 0) and
142 uV (ff_hot, bit 0). Run: the cal runs behind the results table (signoff sim cal at each corner), the
same decks `make decisions` runs.

## Results

Schematic, with the capacitor array extracted; the runs are `signoff sim signoff/elbiq.toml cal --corner C`
(the cal bench, whole circuit with the SAR in d_cosim, PWL clock). The full table over the corners and
the mismatch samples is signoff's, from .ci/run.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| f0 after calibration | 19 to 21 kHz | 20.114 kHz (code 27) | 19.845 kHz (code 51) | 20.541 kHz (code 8) |
| Q | 1.7 to 2.3 | 1.856 | 1.860 | 1.808 |
| calibration time | at most 200 us | 129.5 us | 129.5 us | 129.5 us |
| power after calibration | at most 30 uW (tt) | 19.78 uW | 18.62 uW | 23.18 uW |
| band-pass THD, tone a quarter of Ibias(code) | at most -40 dB | -52.37 dB | -51.14 dB | -46.70 dB (signoff sim thd) |
| band-pass THD, tone a half of Ibias(code) (stretch) | at most -40 dB | -47.50 dB | -46.01 dB | -41.14 dB (signoff sim thd_half) |
| code that centres 20 kHz (.ac, code forced) | | 25.35 | 50.88 | 4.97 |
| systematic f0 error (f0 of the cal run against 20 kHz) | +-1% (architecture, f0 budget) | +0.57% | -0.78% | +2.7% |

### Systematic f0, term by term

Each step below is one run; its figure is the balance code, ib4's code (a real number) where the held
residue vrep - vsc changes sign, read between the two trial codes of opposite sign nearest to it. The
difference to the step above is the term that step adds.

| step | the term it adds | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| filter's centring code, schematic array, plus the replica's missing LSB unit (design review L2) | | 25.35 + 1 | 50.88 + 1 | 4.97 + 1 | make f0-code |
| the replica's DC balance against 1/(f_clk Csc) | the replica's resistance against the filter's at the same current, the capacitor ratio's -0.53% included | 22.47 (-3.9) | 46.67 (-5.2) | 3.41 (-2.6) | make dac-range |
| the tune cell and comparator through the calibration's own codes, 30 fF on csc | the SC node's switch junctions and channel charge, 30 fF of wire, the settling of both steps, the comparator's storage | about 27.1 (+4.6) | about 51.6 (+4.9) | about 8.0 (+4.6) | bench/blocks/tune_seq.sp |
| the whole circuit, 30 fF of top-level wire on csc | the extracted array's wiring (40 fF on csc, 35 fF on the hold unit), the DAC and logic buffers | 28.0 (+0.9) | 52.8 (+1.2) | 9.3 (+1.3) | make decisions (cal, before the change below) |
| the whole circuit, csc kept short (4 fF) | | 27.2 (-0.8) | 51.3 (-1.5) | 8.6 (-0.7) | signoff sim cal --corner C |
| final code: the search keeps a bit while the current is too small | | 27 | 51 | 8 | the same cal runs |
| f0 against 20 kHz | | +0.57% | -0.78% | +2.7% | the same cal runs |

"About": the tune_seq figures move by up to half a code with the bit read, since each bit comes after a
different code step. In f0 the replica's static term is nearly the same at every corner (-3.5, -3.7, -3.3%;
0.91, 0.71 and 1.25% of f0 a code), while the SC node's terms are larger at ff_hot (+4.2, +3.5, +5.8% for the
third step). tune_seq at tt with 1, 30 and 70 fF on csc balances at about 26.2, 27.1 and 28.2: 0.029 code, or
0.03% of f0, a fF of parasitic on the switched node. So the tune cell's SC switches sit at the array's csc
port (ip/elbiq.spice, 4 fF of wire where 30 fF stood): tt and ss_cold are now inside +-1%, ff_hot is not. The
.ac sweep uses the schematic array; the extracted array's wiring on C1 and C2 lowers f0 by about 1.1% at a
given code, which the cal runs include. What is left at ff_hot is the SC node's excess over tt (third step).
Split in part by tune_seq variants: the comparator (its storage against fixed 2.05 pF loads) adds about 0.2
code at tt and none at ff_hot; the bench's 30 fF of wire on csc 0.9 code at tt and 0.6 at ff_hot (1 fF:
about 26.2 and 7.7); the rest, the switches' junctions and channel charge with the settling of both steps,
is about 3.5 codes (3.2% of f0) at tt and 4.3 codes (5.4%) at ff_hot.

That rest, split further by tune_seq with ideal switches (an ngspice switch of 5 kOhm, no junction and no
channel charge) in place of a group of transistor switches, one group a run (25 December; scripts/run_block.sh
on a copy of the deck; balance codes read as above; the base run of the same day reads 26.1 at tt, where the
two nearest trial codes of opposite sign are 24 and 28, and 8.27 at ff_hot):

| switches made ideal | tt | ff_hot | what it shows |
|---|---|---|---|
| none (base) | 26.1 | 8.27 | |
| the SC resistor's four (csc to chold and to vrf) | 23.8 | 7.2 | their junctions and channel charge: +2.3 codes (about +2.1% of f0) at tt, +1.1 (+1.3%) at ff_hot |
| the first rank of track-and-holds | | 8.47 | -0.2 code |
| the second rank | | 8.55 | -0.3 code |
| the step's steering | | 8.21 | +0.06 code |
| the SC resistor's four, with 16 HIGH and 18 LOW cycles a bit (twice the SAR's) | 23.9 | about 5.0 | settling: nothing at tt, 2.2 codes (about 2.7% of f0) at ff_hot |

With ideal SC switches the cell still balances 1.3 codes above the replica's DC balance at tt (22.47) and 3.8
codes (about 4.7% of f0) above it at ff_hot (3.41). Twice the cycles a bit show where most of ff_hot's part
lies: after the SAR's 8 HIGH cycles each held step stands at about 80% of its 16-cycle value, and at tt the
two are equal (79.0% and 79.0% at code 24), so their residues cancel as the matched retentions intend
(architecture, settling), but at ff_hot the replica's step stands at 80.3% and the SC node's at 78.6% (code
8), and the search keeps bits for 2.2 codes too long. What the replica's faster settling at ff_hot comes
from, and the last 1.6 codes, are not yet run apart; more cycles cannot fix it within the 200 us row.
`make crossings` (doc/crossings.md) adds that the gap between the tune cell's equal-step code and the
filter's centring code follows the capacitor corner: about 0 codes at wcs, 1.5 at typ, 3 to 4 at bcs.
ff_hot sits 3.5 points above ss_cold against the budget's 2-point window, so no shift of Ibase or of the L2
unit centres all three corners (signoff/pending, systematic_f0).

## Main curves

![band-pass ring-down after calibration at tt](img/ringdown_tt.png)

The band-pass output current after a 40 nA input step, 77 us after calibration ended (code 27), at tt, 0.9 V,
27 C; schematic, caparray extracted. f0 = 20.11 kHz and Q = 1.856 from a damped sine fitted on a fitted final
level. Made by `make plots` (scripts/plot_ringdown.py on the cal run at tt); the PNG is generated and
committed with its generator.

![f0 against the code](img/f0_code.png)

f0 and Q of the band-pass with the code forced and the calibration parked, by .ac at each corner; the code
that centres 20 kHz is 25.35 (tt), 50.88 (ss_cold), 4.97 (ff_hot), Q 1.86 / 1.86 / 1.82, one code moving f0
by 0.91 / 0.71 / 1.25%. Schematic (ip/caparray.spice, not the extracted array). Made by `make f0-code`
(bench/blocks/f0_code.sp, scripts/f0_code.py; ngspice option rshunt 1e12, without which the operating point
at ss_cold fails; Design failures). ff_hot's centre sits one code above the range's floor of 4 (R9: open).

![the drawn capacitor array](img/caparray.png)

The capacitor array as drawn by layout/caparray.py (`make layout`, `make layout-png`).

# Blocks

One section a block of ip/: what it does, its ports, what it must reach and what it reached. Block runs are
plain ngspice decks under bench/blocks, run by scripts/run_block.sh at the corner named (tt: 0.9 V 27 C;
ss_cold: 0.85 V 0 C, slow MOS, res and cap wcs; ff_hot: 1.0 V 70 C, fast MOS, res and cap bcs); schematic
unless a row says otherwise.

## cdba

The ZC-CC-CDBA, the filter's active cell. The technique follows "Ultra-Low Voltage Low Power Bulk Driven Z
Copy-Current Controlled-Current Differencing Buffered Amplifier" (Abo Dabbous and Alsibai), Sect. II; the
circuit is our own for SG13G2 at 0.85 to 1.0 V.

Two identical current followers, p and n, each present an input resistance Rp = Rn set by the bias current
ib. z and zc both sink (I_p - I_n) from their nodes; zc is an independent copy with the same sign. w follows
V(z) through a bulk-driven differential flipped-voltage-follower buffer that drives two terminals and 50 fF.
Current is positive into p and n.

| port | what |
|---|---|
| p, n | follower terminals; quiescent level V_X0 = vref |
| z, zc | each sinks I_p - I_n from its node; both sit at V_X0 |
| w | buffer output, V(z), at V_X0; drives two terminals + 50 fF |
| ib | bias current input, sunk: the DAC sources 100 to 200 nA into a diode-connected NMOS (w = 1 um, l = 4 um) |
| en | high = on; low parks every branch |
| vdd, vss | supply |

### How it works

- Follower (cdba_fol), odd-symmetric (class AB). A bulk-driven PMOS differential pair senses the terminal
  against vref (bulk of MA on the terminal, bulk of MB on vref, gates on vg, tail 2 ib). Its two drain
  currents Ia = I(1 - t) and Ib = I(1 + t), with t = tanh(alpha (Vx - vref)/2), drive a push-pull shunt on
  the terminal: an NMOS sink of 3 Ib (gate-driven, a mirror of MB's diode) and a PMOS source of 3 Ia (the
  bulk-driven half, through one NMOS and one PMOS mirror).
- The terminal current 3 (Ib - Ia) = 6 I t is odd in (Vx - vref): even harmonics cancel to the matching of
  the two halves. Every signal path is a current mirror (no voltage level shift), so the bias follows vdd
  only through the devices' output conductance and headroom, but not negligibly: at ff and 70 C, from 1.0 to
  0.85 V, Reff at 143 nA rises 6.8% and the DAC's Ibase falls 2.8% (make crossings, doc/crossings.md).
- Rp = 1/(3 ib alpha), where alpha is the pair's bulk transconductance over current (about 7 /V in weak
  inversion here). Rp follows 1/ib, and the PTAT ib cancels alpha's 1/T.
- The quiescent terminal voltage V_X0 equals vref, the source voltage of a replica of the pair device with
  bulk on source and gate on vg, so the pair's bulk-source junctions sit near zero bias (forward bias far
  below 0.25 V). z, zc and w sit at the same level.
- Copies (cdba_copy): z sinks 3 Ib_p + 3 Ia_n and sources 3 Ia_p + 3 Ib_n, that is it sinks
  3 (Ib_p - Ia_p) - 3 (Ib_n - Ia_n) = I_p - I_n; the same four groups again for zc. Every mirror output is
  cascoded (z output resistance at least 20 Rp for the 5% z-node loss), with cascode gates from self-cascode
  stacks that put each output device at its diode's drain voltage, so systematic offset and copy-gain error
  are near zero.
- Buffer (cdba_buf): a bulk-driven PMOS pair. The FVF side (MC, bulk = feedback) is held at constant current
  by an NMOS flipped-voltage-follower shunt on the tail node; the other side (MD, bulk = input) feeds a
  high-impedance node b; an NMOS common-source output with a PMOS source, and a Miller capacitor from b to
  the output.
- Bias (cdba_bias): every branch is a fixed multiple of ib. Follower tail 2 ib (I = ib per side, the
  follower bias of the THD row), shunts and each copy group 3 ib, buffer 9 ib, bias and cascode gates
  5.25 ib: 39 ib nominal in all. vg, the follower pairs' gate bias, sits about nUt ln 4 (45 to 55 mV) above
  vss; it lifts V_X0 by the same amount, so that the z cascodes keep their headroom at ff 70 C while the PMOS
  side keeps its own at 0.85 V ss 0 C.
- Parking: with en low the supply header opens (vddi floats), the ib pin's switch opens, the NMOS bias and
  cascode gates go to vss and the PMOS ones to vddi. Every leakage path of the cell then ends at one off
  PMOS (an off lv NMOS leaks about 3 nA per unit at ff 70 C).
- Units: NMOS mirror unit w = 1.4 um l = 0.7 um, PMOS mirror unit w = 2.8 um l = 0.7 um (weak inversion at
  143 nA; the gate area is kept small so that the mirror poles sit well above the follower loop's
  crossover). Current-source units NMOS w = 1 um l = 4 um, PMOS w = 2 um l = 4 um (long for output
  resistance and matching; no speed needed). Matched units are single instances. Junction areas:
  ad = as = W x 0.34 um, pd = ps = 2 (W + 0.34 um), the kit's minimum diffusion. Wire loads are not in the
  cell; they stand at the level above until it is drawn.
- The kit's MOS model has no well diode: MA's well on the terminal (about 7 fF, estimated) adds to the
  terminal capacitance but is not simulated.

### Sub-blocks

cdba is these five instances joined; each loop can be broken between two ports, so a stability bench
rebuilds the cell with one loop open.

| sub-block | ports | what |
|---|---|---|
| cdba_fol | x xs da db pd vref vg pb nc pc vdd vss | x: terminal (shunt drains); xs: bulk of the sensing device MA (joined to x in cdba: the follower loop breaks between xs and x); da, db: the pair's NMOS diodes (gates for copies of Ia, Ib); pd: PMOS diode carrying Ia (gate for sourcing copies of Ia); vref: reference bulk; vg: the pair's gate bias; pb: PMOS bias gate (one ib); nc, pc: NMOS and PMOS cascode gates |
| cdba_buf | inp fbn out nb pb ng vdd vss | inp: input (z); fbn: feedback input (joined to out in cdba: the buffer loop breaks between out and fbn); out: w; nb, pb: NMOS and PMOS bias gates (one ib); ng: gate bias of the input pair |
| cdba_bias | ib en nb pb vref nc pc nx vg vddi vdd vss | the cell's switched supply vddi (every other sub-block runs from it: their vdd port is vddi in cdba); the ib pin's switch and diode (nb: NMOS bias gate); pb: PMOS bias gate; vref; cascode gates nc, pc and nx (an NMOS mirror diode's voltage, also the buffer pair's gate bias); vg (the follower pairs' gate bias, about 50 mV) |
| cdba_copy | z zc dbp dan pdp dbn nc pc vdd vss | the z and zc mirror outputs from the p follower's db and pd and the n follower's da and db |

### Must reach

- Effective resistance (Rp + 2 Rw)/copy gain = 398 kOhm near ib = 143 nA at tt, monotonic in ib, and
  reached inside 110 to 190 nA at every corner.
- Each terminal's own V-I second harmonic at most 0.5% at a peak current of ib/4 (and ib/2).
- Every lag at least 3 MHz; buffer and follower loops at least 50 degrees; z-node loss at most 5%.
- At most 6 uW at tt, 0.9 V; works at 0.85 V ss 0 C and 1.0 V ff 70 C; en low parks every branch (under
  10 nA).
- Reff matched between cells: the cell was sized against 0.5% (1 sigma) between replica and filter cell;
  the architecture's f0 budget (Budgets) now asks about 0.8% per cell (1.15% between two cells).
- Untrimmed z offset (stretch row): at most 5% of the follower bias at 3 sigma.

### Reached

Schematic, no wire loads; no mismatch except in cdba_mc.

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| Reff at ib = 143 nA | 399.6 kOhm | 407.4 kOhm | 405.7 kOhm | bench/blocks/cdba_vi.sp |
| terminal HD2 at ib/4, ib/2 | 0.12, 0.24% | 0.08, 0.16% | 0.15, 0.30% | bench/blocks/cdba_vi.sp |
| lags p to z, n to z, buffer | 5.0, 4.2, 3.6 MHz | 5.1, 3.7, 3.6 MHz | 4.8, 4.8, 3.4 MHz | bench/blocks/cdba_ac.sp |
| follower loops, terminal open | 56 to 66 deg over the three corners | | | bench/blocks/cdba_ac.sp |
| buffer loop into two terminals + 50 fF | at least 50 deg | at least 50 deg | 54 to 60 deg | bench/blocks/cdba_ac.sp |
| z-node loss | at most 5% | at most 5% | 3.4% | bench/blocks/cdba_ac.sp |
| power at ib = 143 nA | 5.99 uW (6.66 uA) | 5.09 uW | 7.43 uW | bench/blocks/cdba_vi.sp |
| parked current | 0.1 nA | 0.004 nA | 3.8 nA | bench/blocks/cdba_vi.sp |
| V_X0 | 0.36 V | 0.29 to 0.41 V over the corners | | bench/blocks/cdba_vi.sp, cdba_ac.sp (vx0_v) |
| systematic z offset, p and n open, z held at the idle terminal level | +0.6 nA (0.4% of ib) | not run | not run | bench/offset.sp (signoff sim offset, tt) |
| supply header drop at the cell's 6.6 uA | 3.2 mV | | | a tt run of the cell |

- Mismatch, bench/blocks/cdba_mc.sp at tt (30 pairs, fixed seed): sigma of Reff_A/Reff_B about 15%, and of
  the untrimmed z offset about 70% of ib, against 0.5% and 5%/3: not met. The cause is the size of the
  signal-path mirrors, weak-inversion units of about 1 um2 (current sigma about 7% per unit with the kit's
  mismatch figures), which the 3 MHz lags at 6 uW hold small. By group (mismatch on in one group at a
  time), as shares of the ratio: the followers' diodes and NMOS-to-PMOS legs 11.8%, the ib-to-tail bias chain
  7.2%, the z copies 6.8%, tails 1.0%, buffer 0.7%, pair 0.6%. Sizing within those limits cannot close a
  factor of 30; a mismatch-insensitive Reff needs another structure (degenerated mirrors, or a trim per
  cell). The analysis is in "CDBA matching: analysis".
- Sizes set by runs: the z and zc sinking cascodes at w = 6.2 um (at 9 um their sources stood 20 mV above the
  diodes' drain level, the sinks ran 2.7% high and z sank +25 nA; swept from 4 to 9 um; the fixed cell's
  offset from bench/offset.sp at tt); the follower tails at w = 2.02 um, 1% above the unit, which keeps Reff at 398 kOhm near 143 nA once
  the sinks no longer run high; the supply header, which took the parked cell from 23 nA to 3.8 nA at
  ff_hot (bench/blocks/cdba_vi.sp).
- Not run as a committed bench: the start-up ramp of the cell alone, noise, settling after an ib step (a
  +5% ib step settled to 1% in about 1.5 us in a plain run of the cell at tt; the review table, case 4).

Status: first working version, schematic.

## idac

The bias current DAC of the filter and the replica. A PTAT reference current sunk from iref sets the base
current Ibase = I(iref) (1:1). Six binary bits, b5 (MSB) to b0, add code/64 of Ibase in units of Ibase/64
(1.56 nA at 27 C):

- ib4 = Ibase (1 + code/64): the replica CDBA's bias; en = 0 turns it off (replica parked).
- ib1 to ib3 = Ibase (1 + (code + 1)/64): the three filter CDBAs' bias, one LSB unit more, always on.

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
| ib1/ib4 against (65 + code)/(64 + code), codes 0, 27, 63 | within 0.005% | within 0.005% | within 0.005% | bench/blocks/idac_dc.sp |
| ib1 / ib4 at code 27 | 154.6 / 152.9 nA | 137.1 / 135.6 nA | 182.3 / 180.3 nA | bench/blocks/idac_dc.sp |
| 1% settling after a code step | 0.06 to 0.17 us over the three corners | | | bench/blocks/idac_dc.sp |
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

- Replica: cdba's own sub-blocks (cdba_bias, two cdba_fol, cdba_copy, cdba_buf) joined as cdba joins them,
  wired as the filter's CDBA1 (w on its own p), with one more follower on w as p2 loads w1: the step into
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
| held steps equal inside codes 4..59 | equal-step code 30.67 / 56.29 / 8.92 on the bench's ideal law Ibase (1 + code/64); with the DAC's own currents (idac_dc: 107.9 + 1.673 code nA at tt, 95.8 + 1.483 code at ss_cold, 127.1 + 1.976 code at ff_hot) that is 23.9 / 50.7 / 1.6: ff_hot below 4 on this bench, which jumps the code from 32 (the whole calibration's own balance is in Calibration) | bench/blocks/tune_step.sp |
| with the comparator, through the whole calibration's trial codes: balance where the whole circuit's is, less the array's wiring | about 27.1 / 51.6 / 8.0 (whole circuit, 30 fF on csc: 28.0 / 52.8 / 9.3); 26.2 and 28.2 at tt with 1 and 70 fF on csc | bench/blocks/tune_seq.sp |
| retentions matched cycle by cycle within about 1% | within 0.06 / 0.14 / 0.51% at the crossing code | bench/blocks/tune_step.sp |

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
ibp = zc2, ilp = zc3. The DAC biases them (ib1..ib3, one LSB unit above ib4: L2) and the replica (ib4); the
logic inputs pass through drv buffers; the top level is not drawn, so its wires are estimated loads in the
file (z1, z2, csc, chold 30 fF each; terminal and bias nets 10 to 20 fF). The filter's CDBAs are always on;
en wakes the replica, its step, the comparator, the phases and the DAC's ib4.

