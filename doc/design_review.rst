ELBIQ review table
==================

One row per finding of the reviews, with the failing case in short, its severity, the fix or the reason
for none, and the test or run that covers it, or its status and why. C1, O1 to O5, L1 to L4 and B1 to B3
are the design review of the architecture; R1 to R9 its review of the first landing; V1 to V5 its review
of the revised plan (ELBIQ design review of the architecture, each by its ID). Cases 1 to 5 are our own
second review of the plan, found by reading the plan and the specification.

A status says open unless a run or test shows the finding closed. Statuses follow the sign-off's pending
list (cited with its row, as "pending list, f0") and the design failures. Runs are named as the command
that made them; every figure is from the schematic (hand-written SPICE with junction areas; no block but
the capacitor array is drawn). Severity: blocking, a binding row cannot be met or gives no figure while
the finding stands; major, it biases a binding figure or leaves a required showing unbuilt; minor, cost,
coverage or work beyond the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 28 32

   * - ID
     - failing case
     - severity
     - fix, or reason for none
     - covered by, or status
   * - C1
     - A class-A terminal cannot meet the THD row: the band-pass current is f(V) of a follower's V-I, and a
       class-A shunt gives -19 to -28 dB at Ibias/4.
     - blocking
     - Odd-symmetric class-AB follower: a bulk-driven PMOS pair senses the terminal and drives a push-pull shunt
       (gate-driven NMOS half, bulk-driven PMOS half).
     - Terminal HD2 met at block level: 0.13% at ib/4 and 0.26% at ib/2 at tt, 0.09 to 0.36% over the corners,
       against 0.5% (bench/blocks/cdba_vi.sp, scripts/run_block.sh at tt, ss_cold, ff_hot; the copy cell). The THD row is
       met at the three corners with the tone from the follower's own bias (R6): -43.77 / -46.62 / -40.83 dB;
       the stretch row at a half is not (-37.56 / -40.72 / -34.68 dB; pending list, thd_half_stretch).
   * - O1
     - The port named high-pass was a notch (z3 on node z1).
     - major
     - z3 sums into n1 beside iin (ip/elbiq.spice).
     - Open: the HP response at 0.1 f0, f0 and 10 f0 is not run yet.
   * - O2
     - The SC node was read at a moving instant, and the latch strobe was skewed from phi1 by the corner.
     - blocking
     - A 2.5 pF hold unit on the SC node, track-and-holds on vrep and vsc opening on phi1's fall, the latch
       fired in phi2, all from nonovl.
     - Open: the cal bench makes the decisions, but vsc and the held samples at every decision are not plotted
       yet; R1 and V1 find the decisions still taken on moving levels.
   * - O3
     - Output offset storage cannot give the preamplifier gain of 250 that a StrongARM offset of about 17 mV (3
       sigma) needs.
     - blocking
     - Input offset storage, the preamp in unity feedback while az.
     - Open: preamp gain 308 at tt but 249 at ff_hot against 250; residual offset about 80 uV rms at tt against
       20 uV (bench/blocks/comp_tran.sp; stab loop_pm_deg with the preamp storing).
   * - O4
     - The ring-down's zero crossings read the damped frequency, 3.2% low at Q = 2.
     - major
     - A damped sine fitted to the ring-down on a fitted final level gives w_d and sigma; f0 = sqrt(w_d^2 +
       sigma^2)/2 pi, Q = w0/2 sigma.
     - Fixed: tests/test_measure.py (synthetic damped sine within 0.3%, a final level shifted both ways, a noise
       record that must fail, a 14 kHz sine in a 110 us record; the ideal biquad deck
       tests/cases/ideal_biquad.sp).
   * - O5
     - The buffer's output resistance and the z copy gain were outside the calibration: the replica stepped its
       bare p terminal.
     - major
     - The replica is wired as CDBA1 (w on its own p and on a dummy cdba's p) and the step goes into its z
       (ip/tune.spice).
     - Open: f0 against the ideal formula at each corner is not run yet.
   * - L1
     - The DAC's 2:1 span could not cover process, temperature and the MIM corner; the locked corners never see
       the worst pairing.
     - blocking
     - PTAT iref, ib = Ibase (1 + code/64), typical near code 27; the final code over MOS corner x cap corner x
       both temperature ends as a recorded make target; oor flags 0 or 63.
     - Open: the code law is built (bench/blocks/idac_dc.sp); `make dac-range` runs the corners and seeds
       (doc/dac_range.md): every MOS x cap x temperature combination inside but ff, bcs, 70 C (R9).
   * - L2
     - The search truncates on the same side as the target's offset (0 to -1 LSB, beside Rsc's -0.53%).
     - major
     - ib1 to ib3 carried one LSB unit more than ib4, always on. Superseded by the measured correction: ib4
       carries two units more than ib1 to ib3, which takes out the calibration's systematic excess in f0 (with
       the units equal, about +1.6 to +5%; Design failures, cdba third attempt); the truncation's half LSB is
       inside that figure.
     - Built: ratio error under 0.003% against (64 + code)/(66 + code) (bench/blocks/idac_dc.sp at tt,
       ss_cold, ff_hot). f0 over the corners: the results table; over the seeds: pending list, f0_mismatch.
   * - L3
     - The held code lets f0 drift in use, -0.3 to -0.7%/K at fixed current.
     - minor
     - None in the specification: a tracking mode is later work; the datasheet (Conditions of use) asks for
       recalibration after a change of supply or temperature.
     - None (later work).
   * - L4
     - Sampled noise at a small step: kT/C of 2.5 pF at 70 C gives 3.7% of f0 at 3 sigma for a 5 mV step.
     - major
     - Step dI = ib/2 (about 29 mV), symmetric about the operating point; holds and storage of 2.0 to 2.5 pF.
     - Open: the .noise estimate is not run yet.
   * - B1
     - The Q budget counted one pair of poles; the loop has six lags (Q = 2.6 at 50 f0 each).
     - blocking
     - Each lag at least 3 MHz, z-node loss at most 5%, the terminal impedance phase at 20 kHz printed.
     - Lags measured: p to z 5.0 MHz, n to z 4.2 MHz, buffer 3.6 MHz at tt, all above 3 MHz at every corner
       (bench/blocks/cdba_ac.sp); impedance phase -0.09 deg at tt (bench/stab.sp, zp_phase_deg, zn_phase_deg).
       Open: q met at tt only (1.86, signoff sim cal --corner tt); no q figure at ss_cold; 1.81 at ff_hot in the
       PWL-clock trial run (pending list, q).
   * - B2
     - The f0 budget added to 6%.
     - major
     - Budget restated in the architecture (Budgets): systematic lines add, random lines in RSS.
     - Open: the mismatch line is far over: CDBA resistance 15 to 19% sigma between cells
       (bench/blocks/cdba_mc.sp; pending list, f0_mismatch).
   * - B3
     - CI time: about 11 ms of the whole circuit clocked at 1 MHz in 30 minutes.
     - major
     - A CI-time line in the budgets (cal at most 4 min a run), measured at the first landing.
     - Open: one cal run takes about 20 minutes at tt on one thread, against 4 (pending list, ci_time); stab,
       offset and startup take a few seconds each.
   * - R1
     - The comparator stores the start of a new track: az falls after phi1 has risen, so decisions lean +0.34 to
       +0.67 mV to the replica and the search ends one LSB high.
     - major
     - az and step change only while both holds hold (inside phi2).
     - Closed for the comparator: a second rank of holds in tune tracks from about 30 ns after the edge where az
       falls, so the storage ends on held levels; every decision of the cal runs at tt, ss_cold and ff_hot
       agrees with the sign of its held residue (smallest residues 35, 3.9, 142 uV; cal runs, datasheet
       Calibration). The search still lands above the centring code (R2).
   * - R2
     - The calibrated code misses the filter's centre: code 29 against 25.4 at tt (+3.3% in f0), 11 against 5.0
       at ff_hot (about +7%, past the limit).
     - blocking
     - Systematic f0 error at most 1% at every corner, found term by term; a make target sweeping f0 against the
       code by .ac at each corner beside the code the search picks.
     - Open: with the copy cell (ip/cdba.spice), the 52-cycle settle phase and ib4 two LSB units above ib1 to
       ib3, the cal runs read f0 -0.02%, -2.1%, +1.8% at tt, ss_cold, ff_hot (codes 27, 43, 12); make f0-code
       gives the centring codes 25.3, 44.0, 9.0 (.ac, schematic array). ff_hot stands 3.9 points above ss_cold
       against the budget's 2-point window, so no fixed current or ratio centres all three. The first cut's
       term-by-term runs (datasheet, Calibration: the SC switches' junctions and charge, the held steps'
       unequal settling at ff_hot) belong to the tune cell, which the copy cell did not change; they were not
       repeated (pending list, systematic_f0).
   * - R3
     - The tune cell does not work at ss_cold: every decision cmp = 0, code 0 with oor set.
     - blocking
     - The tune cell's own bench at each corner and crossing (replica step against SC step at codes 0, 32 and
       63).
     - Closed: step sinks of the diode's own unit, switches that conduct at ss_cold, the reference at the
       replica's level (Design failures, tune); bench/blocks/tune_step.sp crosses at every corner, and cal at
       ss_cold ends at code 51, 19.85 kHz.
   * - R4
     - Whole-circuit runs stop in the simulator ("Timestep too small") on the step that carries clk through
       nonovl's input threshold.
     - blocking
     - The clock written with breakpoints along its edges, and fewer edges per run; a stop that remains stays
       pending with a reason starting 'tool:' and its failing deck.
     - The clock is PWL with a corner every 1 ns along its edges during the calibration (bench/clk_1mhz.inc),
       with 130 cycles and one strobe a bit. The cal, thd and thd_half runs at tt, ss_cold and ff_hot went
       through, and the cal runs over the 20 samples too, but for sample 6's operating point with the clock as
       two sources in series; with the committed single source samples 1 to 6 went through (doc/profile.md).
       Samples 7 to 20 with the committed clock are run by .ci/run; a stop that remains there is listed in
       the pending list with its deck.
   * - R5
     - The CDBAs do not match: Reff differs by 15 to 19% (1 sigma) between cells; 7 of 20 seeds finished, at
       14.3 to 26.2 kHz.
     - blocking
     - The matching note and the f0 budget line of the architecture; at most three recorded attempts, then the
       row stays pending with its best figure.
     - Three attempts recorded (Design failures): a larger bias chain (it broke the other ratios and put the
       buffer lag at 2.4 MHz; reverted); z and zc taken from the terminal voltages by bulk-driven pairs with a
       large ib chain: 1.34, 1.32, 2.00% between two cells at tt, ss_cold, ff_hot (bench/blocks/cdba_mc.sp)
       against 1.15%, 6.98 uW a cell; that cell wired into the tune cell and the whole circuit (ip/cdba.spice),
       with the SAR's settle phase lengthened for its 12 pF ib node: 17 of 20 seeds inside 19 to 21 kHz,
       18.42 to 21.28 kHz (the first cut: 6 of 20). Unmet, pending list, f0_mismatch. The analysis is in the note "CDBA matching: analysis".
   * - R6
     - The follower bias is not the DAC's current: 180 nA a side against 158 nA at the ib pin (code 29, tt), so
       the THD decks' quarter is 0.204 of the follower bias.
     - major
     - The bias per side equal to ib, or the tone scaled from the circuit's own follower current.
     - Fixed: the thd deck reads the follower bias at the held code, the drain current of one of the two
       tail units of the input terminal's follower (half the tail), at 168.3 us, and sets the tone's peak to a
       quarter of it, and from 570 us to a half: 164.3 / 167.7 / 165.4 nA at tt / ss_cold / ff_hot, against
       the ideal law's 142.2 / 152.1 / 135.8 nA. THD at a quarter -43.77 / -46.62 / -40.83 dB, at a half
       -37.56 / -40.72 / -34.68 dB (signoff sim thd at each corner, 26 December).
   * - R7
     - Small saturation margins (XMQS in triode, others 20 to 36 mV at tt); at ss_cold, code 58, the operating
       point fails and falls to a state far from equilibrium.
     - major
     - Margins checked at each corner and crossing; no second operating state.
     - Open: `make crossings` (doc/crossings.md) runs each block's shortest bench at ss_cold, ff_hot and three
       crossings. The operating point of the tune and comparator benches fails at ss_cold and ss_bcs_0_0.85
       (a transient operating point starts them), and the comparator bench misses at two more corners; both
       are on the pending list. Saturation margins at the crossings are not printed by any block bench.
       Since then the held nodes carry 1 TOhm to ground in the calibration, startup, tune_step and comp_tran
       decks (rshunt): their operating points at ss_cold are found by gmin or source stepping. The startup
       bench's miss at ss_cold was the band-pass ringing out after the ramp, not a second state; the bench
       now judges 280 us after the ramp, with the copy cell's bias nets added, and meets the row at the
       three corners (Design failures, startup at ss_cold).
   * - R8
     - The whole-circuit run costs 20 minutes: 6.45 s of one core a cycle at tt, 93% in device evaluation.
     - major
     - The CI-time line of the budgets.
     - Open: ci_time unmet (pending list). Truncation-error factor 14 after 2 us and two corners an edge after
       done: a cal run 12 to 14 minutes of one core against 23, the same figures (doc/profile.md); .ci/run
       took 57 minutes on the first cut, and 105 minutes with the copy cell and the 52-cycle settle phase
       (25 December). A charge tolerance of 1e-13 from 2 us on shortened the cal runs but made the comparator
       decide against its held residue, and was not taken (Design failures, ci time: chgtol 1e-13 from 2 us
       on decides wrong).
   * - R9
     - The DAC range at ff_hot: 20 kHz centred at code 5.0, one code inside 4 to 59, before mismatch.
     - major
     - The DAC-range make target (MOS corner x cap corner x 0 and 70 C, with mismatch) keeps every final code
       inside 4 to 59.
     - Open: `make dac-range` (doc/dac_range.md), on the copy cell (25 December): every corner combination
       inside 4 to 59, the lowest ff, bcs, 70 C at final code 6 (the whole calibration ends at 12); 3 of 60
       mismatch seeds, all at ff_hot, balance at final code 3 (sigma 1.5 to 1.8 codes, against 15 to 20 on
       the first cut). An Ibase about 7% lower centres the range; it waits for the systematic f0 error (R2).
   * - V1
     - Moving az into phi2 removes almost none of R1's bias: vsc jumps about 2.55 mV in phi1 and the
       preamplifier still carries 0.31 of it at the strobe (+2.7% in f0 at every corner).
     - major
     - The latch fires at the end of phi2; the preamplifier settles within phi2 or a second rank of holds feeds
       it; az falls at least 0.15 us after the holds close; the logic reads cmp after its strobe.
     - The strobe fires at the clock's fall in DECIDE only; a second rank of holds feeds the comparator, so it
       never sees phi1's jump; the SAR reads cmp at the next edge. R1's plot (make decisions, doc/img) shows no
       wrong decision beyond 0.1 mV at the three corners. The comparator bench on the tune cell's real
       waveforms (bench/blocks/comp_tran.sp) is right at 0.1 mV at tt but 2 of 4 wrong at ss_cold and at
       ff_hot, where it cancels a held difference of several mV with a series source: open, cause not found.
       An RC-delayed az stopped the simulator and was dropped (Design failures, comp).
   * - V2
     - Larger mirrors cannot buy the matching before Q fails: A times the area lowers the poles A times; Q
       reaches 2.3 at about 4% per cell.
     - blocking
     - Sum of f0/f_k at most 0.10 at the worst corner; matching by structure (fewer ratios on Reff's path,
       degeneration), a per-cell trim as the fallback.
     - Built: the copy cell (ip/cdba.spice) takes the diode-to-copy ratios off Reff's path at 6.98 uW a cell;
       lags 2.7 to 5.3 MHz (n to z the lowest), Q 2.07 to 2.11 in the cal runs, 1.86 to 2.29 over the seeds;
       f0 over the seeds: 17 of 20 inside (pending list, f0_mismatch).
   * - V3
     - The random f0 line did not add up: 1% per cell alone is 3.67% at 3 sigma, and the first cut's dI pair is
       3.6 to 5.8% at 1 sigma.
     - major
     - The line with every term: dI pair at most 0.3%, DAC 0.2%, comparator 0.3%, noise about 0.4%, CDBA1's
       n-to-z copy gain; about 0.8% per cell.
     - The dI pair: 0.20 / 0.22 / 0.18% (bench/blocks/sink_mc1.sp). Open: the line as a whole is not shown; the
       comparator's residual offset over mismatch is not rerun (O3), the cells far over (R5).
   * - V4
     - Fewer cycles bias f0 unless the residues match: +0.45 to +0.69% at 14 and 12 cycles, +1.4 to +1.7% at 10
       and 10.
     - major
     - Match the retentions (replica z near 3.5 pF), then about 130 cycles, shown by the tune cell's bench
       printing both held steps against the cycle count.
     - 3.5 pF on the replica's z; retentions matched within 0.06 / 0.14 / 0.51% cycle by cycle at the crossing
       (bench/blocks/tune_step.sp); 6 x 18 cycles a search after a settle phase of 52 cycles (22 before the
       copy cell's 12 pF ib node, Design failures), cal_time 159.5 us at every corner.
   * - V5
     - The CI-time line could not be met as written: 8 min a run allows 74 cycles against a floor of about 130,
       with at least 32 runs.
     - major
     - The line per cycle (about 4 s of one core) measured by a profile; fewer devices evaluated, fewer rejected
       points, one strobe a bit; CI at most 75 min.
     - Open: the dummy is one follower, one strobe a bit, 130 cycles; a cal run takes about 15 minutes of one
       core with seven others running. No profile of points and devices is recorded (pending list, ci_time).
   * - case 1
     - Replica loop z-w-p-z: with the track-and-hold open the replica's z carries only parasitics, and the loop
       crosses above a MHz, where the lags eat the margin.
     - blocking
     - A permanent 2.5 pF cap_cmim unit on the replica's z (tune), which puts the crossing near 160 kHz.
     - Met in signoff sim stab (loop_pm_deg, stab_rep): 87.3 / 87.8 / 87.1 deg at tt / ss_cold / ff_hot,
       schematic. V4 asks for about 3.5 pF there; the tune cell is being reworked.
   * - case 2
     - Source capacitance at iin: n1 is inside the biquad's loop, so a pole at 400 kHz costs 0.05 rad of the
       0.04 rad budget and pushes Q to about 2.4.
     - major
     - n1 and z1 are lines of the lag budget; the datasheet (Conditions of use) limits the source at iin to 0.2
       pF, and the cal bench drives iin through 0.2 pF.
     - Open: Q 1.86 at tt (signoff sim cal --corner tt, limits 1.7 to 2.3); the other corners give no Q yet in
       the committed bench (pending list, q).
   * - case 3
     - Model compared at the model's code: a model bench that measures the transistors at the model's code hides
       every error of the replica, comparator and search.
     - major
     - Rule for the model bench: the transistors run their own trim search through the replica and comparator,
       as thd does, and their f0 is measured at the code they reach.
     - Open: the model and its bench are not built yet (pending list, model_f0).
   * - case 4
     - Floating-battery terminal: a class-AB terminal biased through a capacitor and pseudo-resistor settles far
       slower than a trial of the search, so f0 would drift after calibration.
     - blocking
     - That route is dropped: the CDBA's odd-symmetric terminal is DC-coupled (a bulk-driven pair drives a
       push-pull shunt through current mirrors only).
     - Open: a +5% step of ib settled to 1% in about 1.5 us in a plain run of the cell at tt that is not among
       the committed benches; no bench of the project measures it yet.
   * - case 5
     - Settling of the stored low level: with 8 low cycles the SC node and the replica keep different shares of
       the previous step, a few per cent of f0.
     - major
     - 14 low cycles (188 cycles in all; tests/rtl/tb_elbiq_sar.sv counts them), the same 2.5 pF on the
       replica's z as on the SC node, a settling line in the f0 budget.
     - Open: worked out by hand (the SC step about 0.4% low, f0 about 0.4% high), not simulated alone; V4 finds
       the retentions still unmatched.
