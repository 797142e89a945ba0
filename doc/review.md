# ELBIQ review table

The project's own table of the design review's findings (the design review of the architecture, by its IDs)
with the test or run that shows each closed, or its status and reason. The second review's cases are in
doc/design_review.rst. Runs are named as the command that made them; "schematic" means the hand-written
SPICE of ip/ with junction areas and estimated wire loads (no block is drawn yet).

| ID | finding | status | shown by |
|---|---|---|---|
| C1 | a class-A terminal cannot meet the THD row | built: odd-symmetric class-AB follower (bulk-driven PMOS pair sensing the terminal, push-pull shunt of a gate-driven NMOS half and a bulk-driven PMOS half); terminal HD2 0.12% at ib/4 and 0.24% at ib/2 (tt), 0.08 to 0.30% over the corners, against 0.5% | bench/blocks/cdba_vi.sp (terminal V-I sweep and HD2 at ib/4), scripts/run_block.sh at tt, ss_cold, ff_hot; the thd bench in CI |
| O1 | the port named high-pass was a notch | built: z3 sums into n1 beside iin (ip/elbiq.spice) | the HP response at 0.1 f0, f0 and 10 f0 is not run yet: open |
| O2 | the SC node was read at a moving instant | built: 2.5 pF hold unit on the SC node, track-and-holds on vrep and vsc opening on phi1's fall, latch fired in phi2, all from nonovl | the cal bench (decisions); vsc and the held samples at every decision are not plotted yet |
| O3 | output offset storage cannot give the gain | built: input offset storage, preamp gain 308 (tt) in its az loop, 249 at ff_hot (open: 250 needed); residual offset about 80 uV rms at tt (open) | bench/blocks/comp_tran.sp; stab loop_pm_deg (preamp storing) |
| O4 | the ring-down reads the damped frequency | fixed: a damped sine fitted to the ring-down gives w_d and sigma; f0 = sqrt(w_d^2 + sigma^2) / 2 pi | tests/test_measure.py (synthetic damped sine, 0.3%; ideal biquad deck tests/cases/ideal_biquad.sp) |
| O5 | the buffer's output resistance and the copy gain were outside the calibration | built: the replica is wired as CDBA1 (w on its own p and a dummy cdba's p), the step into its z | ip/tune.spice; f0 against the ideal formula at each corner is not run yet |
| L1 | the DAC span could not cover process, temperature and the MIM corner | built: PTAT iref, ib = Ibase (1 + code/64); the final code over MOS corner x cap corner x temperature (a make target) is not built yet: open | bench/blocks/idac_dc.sp |
| L2 | the search truncates on the target's side | built: ib1..ib3 carry one LSB unit more than ib4 (ratio error under 0.005% against (65 + code)/(64 + code)) | bench/blocks/idac_dc.sp at tt, ss_cold, ff_hot |
| L3 | the held code lets f0 drift in use | later work (beyond the specification): a tracking mode | none |
| L4 | sampled noise at a small step | built: step dI = ib/2 (about 29 mV), holds and storage of 2.0 to 2.5 pF; the .noise estimate is not run yet: open | ip/tune.spice header |
| B1 | the Q budget counted one pair of poles | built: lags of the CDBA measured (p to z 5.0 MHz, n to z 4.2 MHz, buffer 3.6 MHz at tt, all above 3 MHz at every corner); terminal impedance phase at 20 kHz printed (-0.09 deg at tt) | bench/blocks/cdba_ac.sp; bench/stab.sp (zp_phase_deg, zn_phase_deg); q in the cal bench |
| B2 | the f0 budget added to 6% | budget restated in the architecture; the mismatch line is far over (CDBA resistance 15 to 19% sigma between cells): open | bench/blocks/cdba_mc.sp |
| B3 | CI time | measured: one cal run takes about 25 minutes at tt (against 4); stab, offset and startup a few seconds each: open (pending ci_time) | signoff sim at tt |
