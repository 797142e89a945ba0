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

