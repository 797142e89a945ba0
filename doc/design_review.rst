Second review of the plan: cases that held
===========================================

The cases below were found by reading the plan and the specification; each entry says in short what fails,
what the project changed, and which run or row shows it. The first review's findings (C1, O1 to O5, L1 to L4,
B1 to B3) and their status are in the project's review table (doc/review.md).

1. Replica loop z-w-p-z
-----------------------
While the track-and-hold is open the replica's z node carries only its own parasitics, where the filter's
CDBA1 has 40 pF on z1. The loop z to w to p to z is then an integrator crossing unity near
1/(2 pi 400 kOhm Cz), above a MHz for Cz of a few hundred fF, where the buffer, terminal and mirror lags
eat the margin. Change: a permanent 2.5 pF cap_cmim unit on the replica's z node (tune), which puts the
crossing near 160 kHz; the loop is one of the stab bench's loop_pm_deg lines (stab_rep): 87.3 degrees at
tt, 87.8 at ss_cold, 87.1 at ff_hot (signoff sim stab, schematic).

2. Source capacitance at iin
----------------------------
z3 returns into n1, so n1 is inside the biquad's loop and every capacitance on it (the z3 drains, the
wiring, the user's source) adds a lag. A pole at 400 kHz costs 0.05 rad of the 0.04 rad budget and pushes
Q to about 2.4. Change: n1 and z1 are lines of the lag budget; the datasheet limits the source at iin to
0.2 pF, and the cal bench drives iin through 0.2 pF; with it the calibrated filter rings down at Q = 1.86
at tt (signoff sim cal --corner tt, schematic; limits 1.7 to 2.3). The other corners give no Q yet: their
whole-circuit runs stop (signoff/pending).

3. Model compared at the model's code
-------------------------------------
A model bench that measures the transistors at the model's code hides every error of the modelled replica,
comparator and search. Rule for the model bench (not built yet): the transistors run their own trim search
through the replica and comparator, as thd does, and their f0 is measured at the code they reach.

4. Floating-battery terminal
----------------------------
A class-AB terminal biased through a capacitor and pseudo-resistor has a time constant far longer than a
trial of the search, so the SAR would compare a resistance that is still moving, and f0 would drift after
calibration. Change: that route is dropped; the CDBA's odd-symmetric terminal is DC-coupled (a bulk-driven pair
drives a push-pull shunt through current mirrors only). A +5% step of ib settled to 1% in about 1.5 us in
a plain run of the cell at tt that is not among the committed benches; no bench of the project measures
it yet.

5. Settling of the stored low level
-----------------------------------
With 8 low cycles the SC node and the replica keep different shares of the previous step, a few per cent of
f0. Change: 14 low cycles (188 cycles in all; tests/rtl/tb_elbiq_sar.sv counts them), the same 2.5 pF on
the replica's z as on the SC node, and a settling line in the f0 budget, worked out by hand in tune.spice's
header: the SC step reads about 0.4% low, f0 about 0.4% high (not simulated alone).
