# Design failures

One entry per design failure met while building ELBIQ: what failed, its cause, its fix, and the run that
showed it. Runs named `signoff sim ... BENCH --corner C` are the project's sign-off tool running one bench;
runs named `scripts/run_block.sh DECK` are plain ngspice on a block bench.

## idac: bias far from final after start-up
Symptom: with one 64-unit diode on the iref pin, ib1 was 2.8 nA instead of about 108 nA 39 us after a
10 us supply ramp, still creeping at 160 us. Cause: about 45 pF of unit gates on the gate line couples it to
the rising supply, and 100 nA pulls it back slowly (time constant 15 us). Fix: a x4 pre-mirror into a
256-finger line diode and a start-up stage that pulls the line down until it carries half its current; start-up
now 31 to 34 us. Run: bench/blocks/idac_dc.sp (scripts/run_block.sh) at tt, ss_cold, ff_hot.

## idac: Ibase 27% above iref
Symptom: every output 27% above its law. Cause: the NMOS mirror of the reference (w = 8 um, l = 5 um) had
its drains at 0.20 V and 0.56 V. Fix: w = 4 um, l = 40 um; the mirror error is now about +3.5% (another 3.5 to
5% is the reference's own 100 MOhm, which calibration absorbs with the rest). Run: bench/blocks/idac_dc.sp, tt.

## nonovl: gap 80 ns and 0.80 uW at tt
Symptom: the non-overlap gap and the power were both far above the aim. Cause: MOS capacitors on the delay
nodes, and through-current in the receivers on slow delay edges (0.54 uA at ff_hot). Fix: no delay capacitors,
rhigh delay lines of 330 um instead of 500 um, current-limited receivers (l = 30 um), NOR pull-ups of 0.6 um;
0.499 uW at tt. Run: bench/blocks/nonovl_tran.sp at tt, ss_cold, ff_hot.

## cdba: first follower at 260 kOhm, terminal 43 mV off its reference
Symptom: Rp 260 kOhm instead of about 400 kOhm, V_X0 43 mV from vref. Cause: uncascoded mirror outputs at
another drain voltage than their diodes (DIBL) and 0.7 uS of output conductance on the terminal. Fix: cascodes
biased from self-cascode stacks so that each output sits at its diode's drain voltage; offset 0.07 mV, Rp
402 kOhm. Run: bench/blocks/cdba_vi.sp, tt.

## cdba: bulk transconductance far below the estimate
Symptom: gmb/Id about 2 /V for the w = 1 um, l = 4 um pair, so Rp could not reach 400 kOhm at the DAC's
current with a small loop. Cause: moderate inversion. Fix: pair w = 8 um, l = 1 um, in weak inversion,
about 6 /V. Run: a characterisation sweep of the kit's sg13_lv_pmos bulk transconductance, tt.

## cdba: z-node loss 7% at ff_hot
Symptom: the z output conductance cost 6.95% of the z current at ff_hot against 5%. Cause: V_X0 fell to
0.22 V at ff 70 C and left the NMOS cascodes at z in triode. Fix: the pair and replica gates lifted by about
50 mV (node vg); V_X0 0.29 V and 3.4% at ff_hot. Run: bench/blocks/cdba_ac.sp, ff_hot.

## cdba: follower loop margin 38 degrees
Symptom: the follower loop crossed at 6.6 MHz with 38 degrees, the terminal open. Cause: the crossing lay
above the mirror poles. Fix: 80 fF of cap_cmim on each terminal and mirror units of half the gate area
(NMOS w = 1.4 um l = 0.7 um, PMOS w = 2.8 um l = 0.7 um); 56 to 66 degrees. Run: bench/blocks/cdba_ac.sp, all
three corners.

## cdba: buffer lag 2.98 MHz at ff_hot
Symptom: the buffer's closed-loop pole below the 3 MHz lag budget at ff_hot. Fix: Miller capacitor 54 fF to
45 fF; 3.42 MHz with 54 to 60 degrees. Run: bench/blocks/cdba_ac.sp, ff_hot.

## cdba: parked current 117 nA, then 23 nA at ff_hot (open)
Symptom: a parked CDBA drew 117 nA. Cause: first the bench's DAC source kept forcing current into the opened
pin (bench fixed: the DAC parks too); then floating cascode gates. Fix so far: pull-downs on the cascode
gates, 85 nA to 23 nA at ff_hot, still above the 10 nA aim; the remaining path is PMOS mirror gates left
floating when parked (pull-ups on pd, pbn, pdn not yet added). Run: bench/blocks/cdba_vi.sp, ff_hot.

## cdba: resistance mismatch between cells far above the tracking budget (open)
Symptom: the effective resistance (Rp + 2 Rw)/copy gain of two CDBAs at the same ib differs by 15 to 19%
(1 sigma) over 30 fixed seeds at tt, against 0.5% for replica-to-filter tracking. Cause: Rp follows the
ratios of weak-inversion mirror units of about 1 um2 (about 7% current sigma each with the kit's mismatch
figures); by group: the followers' diodes and NMOS-to-PMOS legs 11.8%, the ib-to-tail bias chain 7.2%, the z
copies 6.8%. Attempt: a larger bias chain (up to 100 um2, l = 10 um) broke the other branches' ratios and put
the buffer lag at 2.4 MHz; reverted. Fix needed: a structure whose ratios do not rest on small weak-inversion
mirrors (degenerated mirrors, or a trim per cell). Run: bench/blocks/cdba_mc.sp, tt.
Analysis, group by group from the kit's mismatch figures (doc/cdba_matching.md, arithmetic, nothing simulated):
the threshold mismatch of those weak-inversion units accounts for the measured group shares within 10 to 30%,
and sizing at a fixed pole cannot close a factor of 12 to 20. Fix chosen, not built yet: the terminal current
taken from the pair's drains through cascodes with no diode-to-copy ratio, and a large, slow ib-to-tail chain.

## cdba: z offset 17% of ib with p and n idle
Symptom: z sank 25 nA at tt with no signal. Cause: the wide (9 um) z and zc sinking cascodes have a lower
threshold, so their sources sat 20 mV above the mirror diodes' drain level and the six sinking units ran 2.7%
high. Fix: 6.2 um; 0.6 nA (0.45%) at tt. Run: bench/offset.sp (signoff sim, tt).

## cdba: parked current 23 nA at ff_hot
Symptom: a parked CDBA drew 23 nA at ff_hot against 10 nA. Cause: about 3 nA of leakage in each of seven
off NMOS paths to vdd; pulling gates to vdd would only feed the same leakage. Fix: a PMOS header that switches
the cell's own supply (vddi) off when en is low; 3.8 nA. Run: bench/blocks/cdba_vi.sp, ff_hot.

## comparator: gain, margins and offset storage (first cut)
Symptoms met on the way to the first cut, each at the corner named: two gain stages gave only about 200
(stage 2 limited by its output resistance; fix: a third stage); 1 um loads on stage 1 cut the az loop margin
to 16 to 28 degrees (fix: 0.5 um loads); the az switch at ss_cold lost 27 dB at 1.6 MHz (fix: wider switches
and a higher stored level); stage 3's common mode collapsed at ss_cold (fix: diode and cross-coupled load);
at ff_hot the PMOS switch leaked the stored difference away within 1 us (fix: a T-switch with its middle nodes
tied together); parked current 86 nA at ff_hot (fix: a PMOS supply header, 14.6 nA). Open: residual offset
over mismatch about 80 uV rms at tt against 60 uV at 3 sigma; gain 249 at ff_hot against 250. Run:
bench/blocks/comp_tran.sp at tt, ss_cold, ff_hot.

## nonovl: the phase generator set the whole circuit's time step
Symptom: a 40 us transient of the whole circuit took 6.5 minutes; 570 accepted time points a clock cycle.
Cause: the first phase generator's RC delay lines with current-starved receivers made slow, high-gain edges
(250 points a microsecond in the block alone), and it ran on after calibration. Fix: static CMOS with
long-channel inverter delays (gaps of about 2.4 ns, far longer than the switches' turn-off) and an en input
that stops the phases after calibration (a port added to the architecture's list); 120 points a microsecond
alone, none after done. The whole circuit still takes about 270 points a cycle during calibration (see the
pending list, ci_time). Runs: bench/blocks/nonovl_tran.sp, tt; the cal deck in plain ngspice, tt, 12 us.

## startup bench: the reference run's latch sat at its metastable point
Symptom: the supply current after the ramp differed by 10% (tt) to 40% (ff_hot) from the steady run.
Cause: the steady run starts from an operating point, which leaves the parked comparator's SR latch at its
metastable point, drawing crowbar current; the ramped run resolves it. Fix: the bench judges the bias nets
(terminal, z, buffer, internal bias lines, DAC lines) and prints the supply currents unjudged. Run:
bench/startup.sp (signoff sim) at tt, ss_cold, ff_hot.

## elbiq: the input port was not wired to n1
Symptom: the cal run's band-pass output did not move at the input step (-6.49 to -6.42 nA for a 40 nA
step). Cause: in ip/elbiq.spice the port iin was left unconnected; n1 was an internal net. Fix: n1 is the
port iin itself (CDBA1's n and CDBA3's z on iin). Run: the cal deck in plain ngspice at tt, reltol 1e-3.

## cal, thd: comparisons in ngspice's control language read as redirection
Symptom: "code" printed empty and "ambiguous output redirect". Cause: `>` in a `let` line of a control
block is an output redirection. Fix: `gt`. Run: the cal deck in plain ngspice at tt.

## cal at ff_hot: "Timestep too small" during the calibration (open)
Symptom: the whole-circuit transient stopped at 138.5 us (bit 2's decision, a comparator strobe edge) with
"Timestep too small", so no figure. Cause not yet found; the comparator's block bench met the same error at
its strobe edges. Run: signoff sim cal --corner ff_hot.

## cal: "Timestep too small" at a clock edge, and twice the time points (open)
Symptom: two cal runs (ff_hot at 138.5 us, a mismatch sample at tt at 20.5 us) stopped with "Timestep too
small" 3 ns after a falling clock edge, and the whole circuit took some 270 time points a clock cycle.
Cause: with XSPICE devices present ngspice lowers trtol to 1 ("Reducing trtol to 1 for xspice 'A'
devices"); the same 22 us of the failing sample ran clean with the SAR's outputs held by sources. Fix: the
option xtrtol = 7 keeps the default factor: the failing sample runs through with 3894 time points where it
had stopped after 7081; KLU besides (2 min 8 s against 2 min 35 s for 22 us). Runs: the failing sample's
deck (seed 3) in plain ngspice, 22 us, with and without the option.
Still open: in the next whole run (.ci/run on a clean clone) the stops moved but stayed: ss_cold at 80.5 us,
mismatch samples at 22.5, 88.0, 88.5, 113.5 and 138.0 us, each a few ns after a clock edge. ngspice warns
"XSPICE time is behind vtime" from the d_cosim instance: the cosimulated logic runs ahead of the analog
time and cannot follow a rejected step back. Not yet tried to the end: the bridges' own delays, trap
integration, a digital clock for the SAR.
Further runs (the failing decks of signoff sim run alone in plain ngspice, at tt, ff_hot and mismatch
samples; each stop repeats exactly on rerunning the same deck):
- d_cosim's output delay 100 ns (so no output falls due inside the analog step in progress), a 10 ps
  bridge delay, a digital clock for the SAR (d_osc) in place of the bridged clock, and the SAR's clock and
  cmp moved 150 to 200 ns away from the analog edges: each moved the stops, none removed them.
- The same deck with no XSPICE device at all (the SAR's outputs as sources) also stopped, at 80.0 us, 4.4
  ns after a rising edge, "trouble with node clk". So the stop is in the analog solution, not in d_cosim.
- Options, each on one or more of the failing decks: itl4 = 50 and gmin = 1e-10 stopped at the same or a
  nearby edge; reltol = 1e-3 stopped at 7.2 us at tt ("trouble with node iin"); rshunt = 1e12, vntol =
  1e-5 and trap integration each ran through some decks and stopped in others; Sparse in place of KLU was
  not run to the end. None is taken: none removed the stops.
- The SAR clocked 200 ns after the macro's edge changed the calibration itself: the tt run ended at code 34
  and 21.6 kHz. Most likely cause: the preamplifier's offset storage ends when az falls, and az then fell
  300 ns into phi1 rather than at the edge, while the held levels are still moving. The logic's outputs
  must change at the edge, as the SAR's flip-flops do in silicon; that bench was dropped. A design note
  follows: az and step are not retimed by the phases inside the macro, so the result leans on the logic's
  clock-to-output delay being short against the non-overlap gap.
- The bench as committed (the clock bridged into d_cosim, gear, KLU, xtrtol 7) runs through at tt: code
  29, 187.5 us, f0 20.70 kHz, Q 1.86, 20.26 uW (signoff sim cal --corner tt). ss_cold stops at 80.5 us,
  as in the .ci/run before.
Open: the cause. Each stop is a few ns after a clock edge, while the phase generator switches, and repeats
exactly on rerunning; Newton then fails at every step down to 1e-18 s. With 20 fF of wire load on clk the
deck with no XSPICE device ran past the stop at 80.0 us, to 99.5 us, where it was stopped by hand. In
the whole bench the same load did not help: tt stopped at 24.5 us, ss_cold at 121.5 us, two mismatch
samples at 26.5 and 27.5 us ("trouble with node iin", "xdut.bb0"), so it is not taken. Not yet tried: the kit's models
with rfmode = 1, softer phase edges.

## cal: the ring-down measure ran out of zero crossings at tt (fixed)
Symptom: the cal run at tt finished (code 29, 187.5 us, 20.26 uW) but the post script found 2 zero crossings
after the step, not 4. Cause: the band-pass output does not return to its pre-step level: it settles about
1 nA lower after the 40 nA step (a DC path to the band-pass output through the finite z output conductance),
so the decaying swings stop crossing the pre-step baseline. Read by hand about the final level: half period
25.3 us, swing ratio about 0.41, f0 about 20.6 kHz, Q about 1.8. Fix to make: take the reference level after
the ring-down (or fit it) in the ring-down measure, with a known-answer test of a damped sine on a shifted
final level. Run: cal at tt in .ci/run on a clean clone.
Fix: the measure now fits c + e^(-sigma t)(a cos w_d t + b sin w_d t) from the first extreme after the step
to the end of the record, with the level c fitted; f0 = sqrt(w_d^2 + sigma^2) / 2 pi, Q = w0 / 2 sigma.
Tests: a damped sine whose final level sits a third of its first swing above or below the pre-step level
(both signs), and noise in place of a ring-down, which must fail.

## cal: a mismatch sample calibrated far too low gave no figure (fixed)
Symptom: in .ci/run, mismatch sample 11 finished its cal run, but the ring-down measure stopped with "3.42
half periods after the first extreme, need 4", so the row read no value where it should read a miss.
Cause: the record holds 110 us after the step; at 14 kHz that is under four half periods from the first
extreme. Fix: three half periods are enough for the fit (it uses the whole record either way); sample 11
then reads 14.32 kHz, Q 1.87. Test: a 14 kHz damped sine in a 110 us record (tests/test_measure.py).

## cal at ss_cold and ff_hot: the PWL clock runs them through, and shows the calibration wrong there (open)
Symptom: with the clock written as PWL with a corner every 1 ns along each 10 ns edge (design review R4's
measured remedy for the stops), the cal run went through to its end at ss_cold and at ff_hot, 23 min of one
core each, where the pulse clock stops with "Timestep too small". What it then showed: at ss_cold every
decision went cmp = 0, the search ended at code 0 with oor set, and the band-pass rang too slowly for the
ring-down measure (2.44 half periods after the first extreme in the record; no f0); power 11.6 uW. At ff_hot
the search ended at code 11, f0 21.52 kHz (over the 21 kHz limit), Q 1.81, cal_time 187.5 us, 24.0 uW.
Cause: ss_cold is design review R3 (the tune cell, below); ff_hot is R1, V1 and R2 (the comparator stores and
decides on moving levels, the code lands above the centring code). Not taken into the committed bench yet:
with every whole-circuit run going through to its end, the 29 runs of .ci/run would take about 29 x 21 min of
one core, past CI's 120-minute limit at the present 188 cycles and device count; it lands with the shorter
calibration. Runs: signoff sim cal --corner ss_cold and --corner ff_hot, the bench with that clock.

## tune: the replica's step never meets the SC step at ss_cold (open)
Symptom: a protocol bench of the tune cell alone (ib from a DAC-like source, 9 low and 8 high cycles a
code, the cell built from cdba's sub-blocks with a one-terminal dummy and 3.5 pF on the replica's z) gave
at tt an equal-step code of 29.4, but at ss_cold the replica's held step fell as the code rose (61, 58, 52 mV
at codes 0, 32, 63) while the SC step rose (78, 96, 112 mV): no crossing, as R3 saw in the whole circuit.
Cause found so far: both steps are about 2.5 times (ib/2) x 400 kOhm, so the step sinks carry about 2.5 x ib/2
and drive the replica's follower into compression at ss_cold. First suspect, the sinks mirrored from the ib
pin above the cell's series switch: moving them onto the cell's diode barely changed it. Second suspect, not
yet run: the sinks (l = 40 um) and their diode (l = 4 um) differ in length, and the threshold's length
dependence becomes a current ratio of several in weak inversion. Fix to run: the step sources and sinks at
their diode's own length, the step checked against (ib/2) x 400 kOhm. The cell change is not taken.
