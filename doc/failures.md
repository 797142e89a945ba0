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

## comp: an RC-delayed az stopped the whole-circuit run at every corner tried
Symptom: with az retimed inside the comparator (rhigh 120 um into 1 pF of cap_cmim, then two inverters, so
that the preamplifier's storage ended about 250 ns after the holds close), the cal run with the PWL clock
and 130 cycles stopped with "Timestep too small" at tt at 81.22 us and at ss_cold at 45.32 us: each 0.22 and
0.32 us after a rising edge that starts LOW, where the slow ramp crossed the first inverter's threshold.
Cause: the ramp has no breakpoints, so ngspice takes long steps on it and the inverter's output flips inside
one step; with the kit's OSDI devices Newton then fails from the last iterate, as at the clock edges (tools
notes). Fix: no analog delay. A second rank of track-and-holds in tune (tracking the held first rank in
phi2, holding through phi1) feeds the comparator, so its inputs stand still through the half-cycle before
each edge where az changes, and az and step change at the SAR's edge (architecture, calibration timing: the
second-rank alternative). Runs: signoff sim cal --corner tt and --corner ss_cold with the RC delay.

## tune: the step sinks carried 2.7 times ib/2
Symptom: both held steps about 2.5 times (ib/2) x 400 kOhm at tt (73 mV at code 32 against 29 mV), no
crossing at ss_cold. A .op of the cell (tune_op.sp, phi1 and phi2 both high, step low, code 32, tt) gave
205 nA in each sink at ib = 150 nA: 2.74 x ib/2.
Cause: the sinks (w=5u l=40u) mirrored the ib diode (w=1u l=4u). The kit's lv NMOS threshold falls with
length (a 10u/10u unit sits at Vgs 0.118 V at 75 nA, tt), and weak inversion turns that threshold step
into a current ratio of 2.7. l = 40 um is also outside the model's stated range (L 0.13 to 10 um, the
header of the kit's lv MOS model file).
Fix: a step diode of its own, built from the sinks' own unit (24 units w=4u l=10u in series), fed ib/2,
with the sinks the same stacks; the sources four of pb's own units in series. Runs: tune_op.sp at tt,
ss_cold, ff_hot; tune_step.sp at the three corners.

## tune: a long-unit step diode settles in tens of microseconds
Symptom: a diode and two sinks of 24 series units (2u/10u) fed 75 nA, stepped to 50 nA: 9.45 us later the
sinks still carried 63.8 nA (55% of the step left; time constant about 16 us; char24.sp, tt). From
power-up the gate would slew at ib/2 over some 12 pF, 70 us to its level, past the 22 settling cycles.
Cause: matching to 0.3% needs a long total length; gate capacitance over the diode's gm is then about
5 us a stack, and three stacks share the node.
Fix: a follower (NMOS w=40u l=2u, ng=4, biased at 4 ib from nb) drives the gates, the diode closes the
loop through it, 3.0 pF on the diode's drain for the loop's phase margin.

## tune: the gate follower starved the step diode's feed at ss_cold
Symptom: with the follower at w=10u l=2u the diode's drain sat at 0.76 V at ss_cold, code 63 (0.844 V on
vddi); the two series PMOS units feeding it went into triode and the diode carried 0.47 ib instead of
ib/2 (tune_op.sp, ss_cold). A w=10u l=10u follower sat higher still (0.77 V, 0.44 ib): body effect at the
source's 0.47 V outweighs the long unit's lower threshold.
Fix: the follower at w=40u l=2u, ng=4 (four times lower density): drain 0.63 V at ss_cold, code 63, the
diode back at 0.51 ib.

## tune: the SC reference sat 50 to 60 mV under the replica's level
Symptom: vrf 0.30 V at tt against vref 0.36 V (tune_step, code 32); with the sinks near their knee the
two sinks then differed by 0.15 to 0.32% at tt from the drain-voltage difference alone (tune_op.sp).
Cause: XMRF is the pair's replica at the pair's density but with its gate on vss, where the pair's gates
sit at vg, about 50 mV higher.
Fix: XMRF at 4 times the pair's density (w=16u l=1u): vrf within 4 to 10 mV of the replica's z at the
corners, the sinks' systematic difference under 0.1%.

## tune: sinks of 2u/10u units left saturation at ff_hot
Symptom: at ff_hot the replica's z sits at 0.27 to 0.30 V, and a stack of 24 units 2u/10u at 115 nA
needs about 0.35 V to come within 0.5% of its saturated current (char24.sp); the two sinks then differed
by 0.34% for 10 mV between their nodes (tune_op.sp, ff_hot).
Fix: units of 4u/10u (half the inversion level): 0.06 to 0.10% for the same 4 to 10 mV.

## tune: the SC and track-and-hold switches were nearly off at ss_cold
Symptom: at ss_cold, with the step current right (0.51 ib in each sink, matched to 0.03%), both held steps
grew almost linearly over the 8 high cycles (replica 1.0 to 9.7 mV, SC 4.1 to 34 mV at code 32) and never
crossed (tune_step.sp, ss_cold). In one cell's waveforms (tune_bias.sp, ss_cold) vrep crept towards zr by
about 0.1 mV per 40 ns of track, and Csc stayed 46 mV away from vrf through phi2.
Cause: minimum switches (NMOS 0.5u/0.13u, PMOS 1u/0.13u) with both terminals at 0.36 to 0.42 V on a
0.85 V supply at 0 C: 3.7 MOhm and 9.7 MOhm at 0.40 V (sw.sp, ss_cold), a time constant of about 10 us on
the 4 pF of a hold and its storage capacitor, against a 0.49 us phase.
Fix: every SC and track-and-hold switch NMOS 4u/0.5u, PMOS 8u/0.5u (the kit's lv threshold is lower at
0.5 um than at 0.13 um): 6 kOhm (NMOS) at 0.40 V, ss_cold.

## tune: wider, shorter sink stacks miss the matching
Symptom: stacks of 16 units w=6u l=10u (same 960 um2 as 24 units of 4u/10u, shorter for faster settling)
matched to 0.34% (tt) and 0.37% (ss_cold) as a pair (sink_mc2.sp, 40 pairs, seed 20261224).
Cause: at the same area the lower inversion level raises gm/Id, and the threshold term with it.
Fix: kept 24 units of 4u/10u (0.20%, 0.22%, 0.18% at tt, ss_cold, ff_hot); their slower settling stays open.

## tune: the sink current lags a code change by microseconds (open)
Symptom: 9 us after the trial code's step (32 to 0) the sinks carry 0.606 ib at tt against 0.574 ib at the
operating point (0.555 against 0.524 at ss_cold, 0.660 against 0.623 at ff_hot; tune_step.sp cell 0 against
tune_op.sp); going up (32 to 63) about 1.5% short. The gate node itself settles within about 10 us of en.
Cause: the channel charge of 240 um of series channel; a stronger diode does not speed it.
Not fixed: both sinks and both nodes carry the same lag, and the retentions match at the crossing, so the
comparison is unaffected in these runs; a shorter stack fails the matching (above).

## caparray: wiring coupled c1 to c2 by 58 fF in the first drawing
Symptom: the extracted netlist of the first drawing held 58 fF from c1 to c2 and 23 fF from c1 to each of
csc and chold (0.6% of C2). Cause: every channel's c1 bus ran the array's full width, 3 um wide and 2 um from
the c2, csc or hold bus beside it. Fix: each bus runs from its own first tab to its spine or port, 2 um wide,
4 um from its neighbour; now 30 fF to c2 and 9 fF to csc, with C1/C2 at 3.990 (tt). Run: signoff run
signoff/caparray.toml (pex and spec, bench ratio at tt, ss_cold, ff_hot).

## caparray: Csc and hold carry more wiring per unit than C1 (open)
Symptom: C1/Csc reads 15.90 to 15.92 and C1/C2 3.989 to 3.991 on the extracted netlist, against 16 and 4.
Cause: per unit, Csc carries about 40 fF of wiring, hold 35 fF, a C2 unit 32 fF and a C1 unit 25 fF: the
centre units' buses run 150 to 170 um to the east ports, shared by one unit, where C1's are shared by 16. The
error moves f0 = f_clk Csc/(2 pi sqrt(C1 C2)) up by about 0.4% and Q down by about 0.13%. Not fixed; within
the rows' 1%. Run: signoff run signoff/caparray.toml, bench ratio.

## f0_code: no operating point at ss_cold with the code forced
Symptom: with the code forced and the calibration parked (en = 0, clock held low), the operating point at
ss_cold failed by dynamic and true gmin stepping and by source stepping, and ngspice fell back to its
transient operating point. In the first run (code 0) that ended "timestep too small" with NaN at every
node; in a second run of codes 0 and 8 it ended "successfully" at v(iin) = 0.65 V (0.42 V in the true
state), a state far from equilibrium, with the band-pass peak at the sweep's lower edge (3 kHz). At tt
and ff_hot every code converged after dynamic gmin stepping.
Cause: not isolated. Only the conditioning changed: 1 TOhm from every node (ngspice option rshunt = 1e12)
gives a solution after dynamic gmin stepping (code 0 alone: 7 s).
Fix: rshunt = 1e12 in the deck at every corner (1 pS, 4e-7 of a filter node's 2.5 uS; at tt it moves f0 by
+0.005 to +0.008% at every code run). The deck tests each operating point (a new plot, v(iin) present and
positive) and skips the .ac of a code whose operating point failed; the script reports as failed every code
whose log shows a transient operating point, an aborted or failed analysis or an error. With rshunt all 20
codes at ss_cold converged, code 58 included, at v(iin) 0.419 V between its neighbours.
Runs: the deck f0_code.sp by scripts/run_block.sh at ss_cold without rshunt (code 0; then codes 0 and 8:
both failed), an operating point alone at ss_cold code 0 with rshunt (converged), and the deck at tt with
and without rshunt (f0 compared code by code).

## tune, comp: the second rank moved while the comparator stored
Symptom: with the second rank tracking for the whole of phi2, the comparator bench (bench/blocks/comp_tran.sp,
tt: the tune cell's own held levels, residues of +0.1, -0.1, -0.1, +0.1 mV set about each bit's measured
difference) decided 3 of 4 wrong. Its waveforms showed vrep - vsc moving by 0.5 mV (the first bit) and by a
0.7 mV excursion (the others) in the 30 ns after the edge where az falls, while the az switches were still
turning off (az at the comparator 6 ns after the edge).
Cause: phi2 starts about 3 ns after the rising edge, the same edge at which the SAR drops az, so the second
rank began to take the newly held first rank (and its switch charge) inside the storage.
Fix: the second rank tracks on phi2 AND phi2 delayed by four inverters of l = 4 um: from 28 ns (ff_hot),
32 ns (tt) or 38 ns (ss_cold) after the clock's rise to phi2's fall, after az has opened. The same bench then
decided all four right at 0.1 mV (tt). Runs: comp_tran at tt before and after; a timing deck of nonovl and the
delay at the three corners.

## preamp: three times the bias cost the az loop its margin
Symptom: with the bias resistor at 90 um (about 2.2 uA at tt, for an open-loop time constant near 0.15 us)
the az loop's phase margin was 44 deg at tt against at least 50 (bench stab, loop stab_pre).
Cause: the stages' poles rose with the current while the feedback switches' resistance into the 2 pF
storage capacitors did not, and that pole came into the loop.
Fix: back to 300 um (0.65 uA): 57.9, 50.9 and 56.3 deg at tt, ss_cold and ff_hot (stab). The faster
preamplifier was meant to settle phi1's jump before the strobe; the second rank of holds keeps the jump from
the comparator instead, so the first cut's time constant serves. Runs: signoff sim stab at the three corners.

## startup at ss_cold: a stop in the ramp, then a 30 mV miss (fixed)
Symptom: the startup bench stopped at ss_cold with "Timestep too small" at 9.45 us, inside the supply ramp, at
a clock edge (trouble with node clk), after the calibration path changed (it had run through before). Written
as PWL along its edges, the clock moved the stop into the tt run (8.31 us). With the clock started at 12 us,
after the ramp, every corner ran through, but ss_cold read bias_started = 0: w1 and z1 sat 30 mV (iin and w3
6 mV) away from the steady run's operating point, where tt and ff_hot agree within 10 mV.
Cause: the stop is the simulator's (design review R4); the miss is not run down. Suspect: a second operating
state of the filter at ss_cold (design review R7; the f0-code sweep found no operating point there without a
1 TOhm shunt on every node). Not fixed: the committed bench keeps the clock from 1 us, and the row stands in
the pending list. Runs: signoff sim startup at the three corners, with each clock. Since then the committed
bench runs through at ss_cold with its clock from 1 us (.ci/run of 25 December) and shows the same miss:
w1 29.4 mV and z1 30.1 mV from the steady levels.
With the copy cell and a true operating point for the steady run (rshunt, above), every net of the
steady run sits at V_X0 (0.41 V); 140 us after the ramp iin, w2, z2 and w3 still sit 26 mV below it
(net_error_max_mv 26.4). The same deck run on to 400 us reads iin at 0.387 V at 150 us, 0.4126 V at 250 us
and 0.4126 V at 350 us, where every judged net agrees with the steady run within 0.1 mV: not a second
operating state, a slow settling of the filter's signal nets at ss_cold that the bench's 140 us does not
wait out. Not fixed: the bench and its 140 us stand; the row stays in the pending list. Run: the startup
deck of signoff sim at ss_cold, extended to 400 us in a copy.
Cause, by a run: the same deck to 300 us with the nets printed every 10 us. The bias nets of the three
cells are within 0.5 mV of their final levels from 80 us on (the ib diode ni from 50 us on; pt moves by
up to 5 mV with the ring at 60 to 70 us, through the copy tails' gate capacitance); the signal
nets ring: iin 0.34 V at 20 us, 0.53 V at 30 us, 0.30 V at 90 us, 0.47 V at 120 us, 0.39 V at 150 us, then
within 2 mV of 0.413 V from 250 us on, with a period of about 57 us and an envelope that falls about five
times a period. That is the band-pass at the reset code's f0 (about 17 kHz at ss_cold) ringing out from
the ramp, which starts its z nodes at 0 V: some 300 mV of swing needs about 3.5 envelope time constants
(37 us) to fall under 10 mV. Fix: the bench judges at 290 to 300 us, 280 us after the ramp, and its list of
judged nets gains each cell's ni, pt, nf and vgc (the copy cell's own bias branches, which it did not name).
The row is met at the three corners: net_error_max_mv 0.05 (tt), 0.41 (ss_cold), 0.01 (ff_hot). The ramp
run costs 150 us more. Runs: the deck copy to 300 us; signoff sim startup at each corner, 25 December.

## dac-range: ff_hot's final code below the range's floor (fixed with the copy cell)
Symptom: the replica's DC balance against 1/(f_clk Csc) at ff, bcs, 70 C (the ff_hot netlist) is code 3.41,
final code 3, outside 4..59; ff, bcs, 0 C sits on the floor (4.52). The other 19 combinations are inside,
the highest ss, wcs, 0 C at 46.67. Cause: typical balances at 22.47, not near the plan's 27: the DAC's Ibase
stands 7.9% above the ideal PTAT sink, so the range sits high; the bcs MIM corner raises Rsc by 11%. Not
fixed: an Ibase about 6% lower centres the nominal grid, but the shift must be chosen against the code the
calibration reaches once its systematic offset (design review R2) is removed. Run: `make -j3 dac-range`
(doc/dac_range.md), runs ff_bcs_70 and ff_hot.
With the copy cell and ib4 two LSB units above ib1..ib3, ff, bcs, 70 C balances at 6.44 (final code 6) and
every one of the 21 combinations is inside (`make -j3 dac-range`, 25 December; DAC range, Corners).

## dac-range: mismatch spreads the balance code by 15 to 20 codes (open: 3 of 60 seeds at code 3)
Symptom: over 20 seeds the balance code's sigma is 15.2 (tt), 18.3 (ss_cold) and 20.0 (ff_hot) codes; 16 of
60 seeds leave 4..59. At tt, code 32, the replica's z level ranges from 0.23 to 0.50 V over the seeds.
Cause: the replica CDBA's resistance mismatch (the open entry on the CDBA's matching above). No DAC span
covers it (a window of 5.35 against the DAC's 1.82). Fix: the CDBA's matching. Run: `make -j3 dac-range`,
the seed runs.
With the copy cell the sigma is 1.47 / 1.78 / 1.84 codes, and 3 of the 60 seeds (ff_hot, seeds 8, 16, 18)
balance at 3.68 to 3.86, final code 3: the corners' span with 3 sigma at each end (1.67) now fits the
DAC's window (1.82), but ff_hot sits 3.6% of current above the floor. Not fixed: an Ibase about 7% lower
centres it, to be chosen with the systematic f0 error (DAC range, Analysis). Run: `make -j3 dac-range`,
25 December.

## cdba: resistance mismatch, second attempt: copies taken from the terminal voltages by bulk-driven pairs (built as a candidate; in the circuit since the third attempt)
Symptom: the first cut's Reff ratio sigma between two cells reads 14.9 / 16.7 / 16.6% (tt / ss_cold /
ff_hot; cdba_mc, 30 seeds). Cause: ratios of about 1 um2 weak-inversion mirror units on Reff's path
(doc/cdba_matching.md). Tried (ip/alt/cdba.spice, same ports): z and zc each from its own bulk-driven PMOS
pair with bulks on p and n, folded into z and zc through cascodes with one PMOS mirror carrying half the
signal, tails from an ib chain of 400 um2 NMOS and 40 um2 PMOS devices in moderate inversion: 1.34 / 1.32 /
2.00% (cdba_mc at tt / ss_cold / ff_hot, the same seed), against 1.15% between two cells. Met on the way,
each shown by cdba_mc with one group's mismatch on: the copy's transconductance moved 0.4% per 10 mV of the
terminals' common level while the followers' idle levels spread 30 mV (fix: the pairs' gate follows n
through an NMOS follower); the folded current was the difference of two unrelated mirrors (fix: fold sinks
from a tail unit); the followers' offsets drive up to +-350 nA of DC through w and the class-A buffer's Rw
moves with it (fix: 6 ib output stage, follower mirror units at four times the area); the copy gain ran 0.905
to 1.045 over corners because XMB1 sat at twice its diode's Vds (design review R6; fix: pb from a copy of the
ib diode, copy gain 0.982 to 1.010). Kept: lags (sum of f0/f_k about 0.032, estimate), buffer margin 51 to 52
deg, loop margins 57 to 61 deg, z loss under 1.1%, terminal HD2 at Ibias/4 0.09 to 0.18%. Open: still above
1.15% (the followers' offsets through Rw the largest term left); 6.98 uW a cell at tt against the 6 uW share;
new devices 6 to 18 mV from saturation at ss_cold and ff_hot; Reff 383 / 397 / 427 kOhm at 143 nA over the
corners (against 407 / 400 / 406), which moves the codes at ss_cold and ff_hot. Not yet in the circuit: the
tune cell instantiates the CDBA's sub-blocks by name and must follow the new ports (its replica ties zc to
vdd, which starves the new copy pair), and the step sources mirror pb, now at ib, so the step falls by about
17%. Runs: bench/blocks/cdba_mc.sp and cdba_vi.sp with the include pointed at ip/alt/cdba.spice,
bench/blocks/alt/cdba_ac.sp (the sub-blocks' new ports), at tt, ss_cold and ff_hot.

## cal: the SC node's parasitics lifted the calibrated f0 (tt, ss_cold fixed; ff_hot open)
Symptom: the calibrated f0 read +1.5% (tt), -0.1% (ss_cold) and +3.9% (ff_hot) against 20 kHz, past the
budget's +-1% at tt and ff_hot. Cause, one run a term (datasheet, Calibration): the replica's DC resistance
sits about 3.5% of f0 below the filter's at the same current (make dac-range against make f0-code), while
everything on the SC side adds: the switches' junctions and channel charge with settling and the
comparator's storage +3.5 to +5.8% (bench/blocks/tune_seq.sp through the calibration's own codes), and every
fF on the switched node csc about 0.03% (tune_seq at 1, 30 and 70 fF): the extracted array's 40 fF and the
top level's estimated 30 fF. Fix: the tune cell's SC switches placed at the array's csc port, 4 fF of wire in
place of 30 fF (ip/elbiq.spice): +0.57%, -0.78%, +2.7% (signoff sim cal at each corner). Open: ff_hot, whose
SC-node term is 2 points above tt's, not yet split into its parts.

## ci time: every tolerance that shortened the cal run broke ss_cold or stopped ff_hot
Symptom: chgtol 1e-13 saved 33% of a cal run at tt and xtrtol 14 saved 13%, with the same code, f0 and Q, but
as [spice] options both failed ss_cold's transient operating point ("Timestep too small; initial timepoint:
trouble with node clk", NaN), as did chgtol 3e-14; chgtol 1e-13 stopped ff_hot at 80.5 us, 13 ns into a
falling edge. A 500 ns maximum step was slower (7.4 iterations a point against 3.4), moved three held residues
by about 0.1 mV and stopped at 93 us at the start of a rising edge. One 4u/240u device for each 24-unit sink
stack saved 6% of the device work but moved the held residues by up to 0.72 mV: the stack's inner nodes carry
the channel's charge as the steering swings. Cause: at ss_cold gmin and source stepping already fail and the
transient operating point passes only with the present tolerances; the stops at the clock's edges move with
any tolerance (design review R4). Fix: the tolerances stay in [spice]; the decks raise xtrtol to 14 only
from 2 us on, after the operating point, and the clock's edges after done have two corners
each instead of eleven (the same waveform, one PWL source: with a pulse source in series instead, sample 6's
operating point failed). cal at tt then costs 822 s of one core against 1393 s, with the
same code, f0, Q and power at the three corners, and thd 890 to 978 s (doc/profile.md). Runs: the cal deck's
variants of doc/profile.md; signoff sim cal, thd and thd_half at each corner, and cal over the 20 samples.

## ci time: chgtol 1e-13 from 2 us on decides wrong (not taken)
Symptom: with the copy cell and the 52-cycle settle phase, the cal, thd and thd_half decks with chgtol 1e-13
added to their option line at 2 us (after the operating point, as xtrtol 14) ran the three corners and the
first five mismatch samples through, each cal run in about 14.5 minutes of wall time (eight runs and three
niced block runs on the 8 cores), but the comparator decided against the held residue it printed: at tt bit 1
x_uv +114.6 with cmp 0 (code 25, 19.629 kHz, against 27 and 19.996 kHz), at ff_hot bit 1 x_uv -418.7 with
cmp 1 (code 14, 20.825 kHz, against 12 and 20.358), and in samples 2 to 5 decisions wrong by 0.16 to 1.42 mV.
ss_cold decided as before (code 43, 19.571 kHz).
Cause: chgtol sets the truncation-error tolerance of every charge below it: the strongarm's and the
preamplifier's internal nodes hold a few fF times a few hundred mV, so their regeneration was integrated
loosely; the filter's pF nodes stay under reltol. The earlier profile at tt had seen the held residues move
by 7 to 19 uV only, on the first cut's cell, before the decisions sat this near the comparator's resolution.
Fix: none taken; the decks keep the default chgtol. The run was stopped after the first wave.
Runs: signoff sim cal thd thd_half -j 8 on a copy with the change, 25 December (first wave: cal at the three
corners and samples 1 to 5).

## ci time: the replica's ib diode kept biased while parked did not shorten the settle phase (not taken)
Symptom: the 52-cycle settle phase (30 more clock cycles in every whole-circuit run than the first cut's 22)
waits for the replica after en: bench/blocks/tune_seq.sp with the code held at 24 reads the held difference
at bit 5, 29.5 us after en, at 1000.9 uV against 320 uV settled (408.6 at bit 4, 330 at bit 3), a tail of
about 9 us. A copy of ip/cdba.spice whose pin switch XMSW stays on and whose pull-down XMOFI is removed, so
that the DAC's ib4 keeps the 12 pF ib diode node ni at its level while parked, read 1316.7 uV at bit 5.
Cause: at en the header raises vddi, and the drains of XMD1 and XMB1 (4u/100u, in triode while parked) swing
by some 0.4 V; their gate-drain capacitance kicks ni up by 13 mV, which then settles with the same time
constant (12 pF over the diode's gm, about 5 us), and the replica's terminals follow through vref and pb.
Fix: none taken; SETTLE_CYCLES stays 52. What would shorten it is a faster ib node (a follower driving the
gates, as the step sinks have), not a held level. Runs: tune_seq.sp and a copy with the replica's bias
nodes printed every 5 us, at tt, on both cells, 25 December.

## tune and comp benches: no operating point at slow-cold (open)
Symptom: `make crossings` (doc/crossings.md): the operating point of bench/blocks/tune_step.sp at ss_cold and
at ss_bcs_0_0.85, and of comp_tran.sp at ss_cold, fails in gmin and source stepping, and ngspice starts the
transient from a transient operating point; comp_tran at ss_bcs_0_0.85 finds one by dynamic gmin. Cause: not
found. The tune cell alone with its phases held high (tune_op.sp) finds its operating point at both corners,
so the failing start comes with the phase generator and the switching parts of the benches. The f0-code
sweep's operating point also failed at ss_cold without rshunt 1e12, and design review R7 saw the cell fall
into a second state at ss_cold, code 58. Fix: none yet (signoff/pending, crossings).

## cal: a mismatch sample gave no ring-down with the step 37 us after done (fixed)
Symptom: with the cal bench's step moved from 212 to 172 us to save 40 parked cycles, the three corners read
the same, but sample 2 of 20 (code 31) gave no f0: "the ring-down is not a damped sine: the fit leaves 5.6%
of the swing". Cause: that sample's filter is slow and sharp (14 kHz, Q about 2.8); its band-pass output
still rang by about 4 nA from the search's last trials when the step came, and the sum did not fit one
damped sine on one final level. Fix: the step back at 212 us, 77 us after done; the same sample's deck then
reads 14.131 kHz, Q 2.78. Runs: signoff sim cal --samples 20; sample 2's deck with the step at 212 us.

## cdba: resistance mismatch, third attempt: the copy cell wired into the whole circuit (f0 over the seeds: pending list)
Done: ip/cdba.spice is the second attempt's cell; the tune cell's replica takes its pairs' gate follower and
one copy pair (cdba_cgate, cdba_cpair: the replica needs no zc); bench/stab.sp and cdba_ac.sp follow the new
ports; dac_range.sp and idac_dc.sp load the DAC's pins with the new 4u/100u diode. Block figures at the three
corners: datasheet, cdba, Reached.
Symptom: the first whole runs (ib1..ib3 one LSB unit above ib4, SETTLE 22) calibrated to codes 32 / 48 / 14
(tt / ss_cold / ff_hot) with f0 21.08 / 20.46 / 21.06 kHz (+5.4 / +2.3 / +5.3%).
Cause, by runs: the replica's DC balance (make dac-range at tt, code 23.6 against 22.5) and the filter's
centring code (make f0-code at tt, 24.5 against 25.35) moved by about a code, so the cell's own resistances
agree; the search's first decision did not. With the code held at 24, bench/blocks/tune_seq.sp reads the held
difference at 1485 uV at the first trial (29.5 us after en), 681 uV at the second and 555 uV from the third
on: the replica's 4u/100u chain puts about 12 pF on the ib node, which the DAC's 143 nA charges from the
parked state. With that chain at 1u/25u the same bench reads 430 against 588 uV. At tt the MSB was kept
while every later trial put the balance near code 26 (-902 uV at 33, about 135 uV a code), and the search
ended at 32. The trial steps after the first are not slowed: tune_seq with the code stepped from 8 or from 40
to 24 reads within 20 uV of the held code.
Fix: (1) SETTLE_CYCLES from 22 to 52 (rtl/elbiq_sar.sv): the first decision comes 59.5 us after en, where
the bench's figures (126 uV at 47.5 us, 14 uV at 65.5 us) put the settling error near 30 uV, a quarter of a
code; cal time 159.5 us; the clock's fine edges to 170 us, the cal bench's step at 242 us (77 us after
done, as before) and the thd tone at 170 us follow. (2) The L2 unit turned around: ib4 carries two LSB
units more than ib1..ib3. With SETTLE 52 and three units (a run between), the cal runs read codes 25 / 43 /
11 and f0 19.629 / 19.571 / 20.123 kHz (-1.9 / -2.1 / +0.6%): one unit moves f0 by about 1.1 / 0.9 / 1.3%
at those codes, so two units centre tt. Rejected: the 1u/25u chain in the replica alone, which settles fast
but puts 1.3% (1 sigma) of ratio mismatch on the replica against 0.33% (estimate from the kit's figures).
Result (two units; signoff sim cal thd thd_half -j 8, 25 December): codes 27 / 43 / 12, f0 19.996 / 19.571 /
20.358 kHz, Q 2.09 / 2.07 / 2.11, 22.7 / 21.6 / 25.6 uW; over the 20 mismatch samples at tt 17 of 20 inside
19 to 21 kHz, 18.42 to 21.28 kHz (sigma 3.3%, against 6 of 20 and 13.98 to 27.96 kHz for the first cut).
Still open: the f0_mismatch row (three samples outside; the spread is about three times the budget's
estimate from the cell's 1.34%, and f0 rises with Q across the samples) and the systematic row at ss_cold
and ff_hot (pending list).
Runs: signoff sim cal at the three corners, each step; tune_seq.sp variants; make dac-range, make f0-code at tt.

## stab: the CDBA2 buffer at 49.5 degrees with the copy cell (fixed)
Symptom: with the copy cell, bench/stab.sp read buffer_pm_deg 49.45 for w2 (CDBA2's buffer into n of CDBA3)
at tt; cdba_ac read 51.1. Cause: not split; the copy pairs' gates and bulks on the terminals that w drives
and the 6 ib output stage move the buffer's poles (the bulk and gate capacitance is an estimate, not a run).
Fix: the Miller MIM from 5.5 um to 6.2 um a side: 57.0 / 60.9 / 61.6 deg at tt / ss_cold / ff_hot (stab),
60.2 deg in cdba_ac at tt; the buffer lag falls from 3.75 to 3.08 MHz at tt. Runs: signoff sim stab at the
three corners; cdba_ac at tt.

## cal, startup at ss_cold: operating points only through the transient fallback (fixed)
Symptom: with the copy cell and the turned L2 unit, the cal run at ss_cold stopped its first transient with
"Too many iterations without convergence" after the transient operating point, and the next attempt looped on
"singular matrix: check node xdut.vrep"; the startup bench's steady run and the tune_step and comp_tran
benches at ss_cold had no operating point either. Cause: vrep and vsc, held on 2 pF behind open switches, have
no DC path. Fix: `.option rshunt=1e12` in the cal, thd, thd_half and startup decks and in tune_step.sp and
comp_tran.sp (0.2 uV a microsecond of droop on a 2 pF hold): dynamic gmin stepping finds the operating point
at ss_cold in the cal and startup decks, gmin or source stepping in the two block benches. Runs: signoff sim
cal and startup at ss_cold; tune_step.sp and comp_tran.sp at ss_cold.
