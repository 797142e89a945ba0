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

