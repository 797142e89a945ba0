.subckt preamp inp inn fbp fbn outp outn az en vdd vss
* --- logic: inverted az and en for the transmission gates and the park switches
XIAZP azb az vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIAZN azb az vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIENP enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIENN enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* --- storage capacitors: 37 um x 37 um of cap_cmim = 2.05 pF each (>= 2 pF: kT/C 45 uV rms a sample at
* 70 C, charge injection of the switches ~0.3 mV common, tens of uV differential). Top plate (PLUS) on
* the floating gate, bottom plate (larger parasitic to substrate) on the driven input.
XCSP gp inp cap_cmim w=37u l=37u
XCSN gn inn cap_cmim w=37u l=37u
* --- az switches: an NMOS 2u/0.13u beside a PMOS T-switch (fb -> 2u/0.13u -> mid -> 4u/1u -> gate); while
* az = 0 the two mid nodes are tied together. In the comparison the outputs swing to within 0.15 V of vdd; a
* plain PMOS switch (gate at vdd) then conducts a little and feeds the output back onto the floating gate:
* at ff and 70 C it bled the stored difference in about 1 us (comp_tran at ff_hot, with 2u/0.13u and with
* 2u/1u). Pulling the mid nodes to vss instead left 0.5 to 0.8 V across the inner PMOS: a pA leak whose
* mismatch gave 100 to 260 uV of residual offset at ff_hot (comp_tran's mismatch run). With the mid nodes
* tied, the output-side PMOS leak goes into the common mid node and the inner PMOS see only the gates'
* difference: a conductance between the two gates (tens of pS against 2 pF: time constant > 10 ms), no
* feedback from the outputs. The NMOS is off by 0.5 V or more. Both types: the stored level 0.5 to 0.8 V
* passes at every corner while az = 1.
XSWPN gp az fbp vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSWPP1 mp azb fbp vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSWPP2 gp azb mp vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSWNN gn az fbn vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSWNP1 mn azb fbn vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSWNP2 gn azb mn vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* Mid-node tie while az = 0: a small transmission gate (carries pA only; open in az).
XMIDN mp azb mn vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIDP mp az mn vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* --- supply header: en = 0 cuts the stages and the bias from vdd (parked). 4u/0.13u: 6 uA at ~5 mV drop;
* without it the tails' subthreshold leakage at ff and 70 C (lv NMOS threshold ~0.1 V) passed 50 nA.
XHDR vdda enb vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* --- bias: I = (vdd - Vgs)/R, R = 1360 ohm/sq x 300/0.46 = 0.89 MOhm: 0.65 uA at tt (0.45 to 1.1 uA over the
* corners); en = 0 also opens the resistor's PMOS switch and grounds the mirror gate.
XPEN rtop enb vdda vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 300 um: the second rank of holds keeps tracks away, so the open-loop 0.5 us suffices; at 90 um (3.3x the
* current) the az loop's margin fell to 44 deg (stab at tt)
XRB rtop nb vss rhigh w=0.5u l=300u
* Diode 2u/2u: long for matching of the tail copies, weak-moderate inversion at 0.65 uA.
XMB nb nb vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBOFF nb enb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* --- stage 1: a = 0.75, fast
* Tail: 3 x the diode (2 uA): speed of the non-dominant pole.
XT1 t1 nb vss vss sg13_lv_nmos w=6u l=2u ad=2.04p as=2.04p pd=12.68u ps=12.68u
* Input pair 4u/0.5u: weak inversion at 1 uA (gm ~ 22 uS); its offset is stored (residual = offset / A).
XM1P d1n gp t1 vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM1N d1p gn t1 vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* Load: diode 4u/0.5u and cross-coupled 3u/0.5u (a = 0.75): gain ~5.3; a stays below 1 by more than
* 6 sigma of the pair's mismatch, so the stage never latches.
XL1DP d1p d1p vdda vdda sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XL1DN d1n d1n vdda vdda sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XL1XP d1p d1n vdda vdda sg13_lv_pmos w=3u l=0.5u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XL1XN d1n d1p vdda vdda sg13_lv_pmos w=3u l=0.5u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* --- stage 2: the same circuit as stage 1 (a = 3.8/5 = 0.76, gain ~5), fast; input pair 2u/0.5u (small
* gates: stage 1's pole)
XT2 t2 nb vss vss sg13_lv_nmos w=6u l=2u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM2P d2n d1p t2 vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM2N d2p d1n t2 vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XL2DP d2p d2p vdda vdda sg13_lv_pmos w=5u l=0.5u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XL2DN d2n d2n vdda vdda sg13_lv_pmos w=5u l=0.5u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XL2XP d2p d2n vdda vdda sg13_lv_pmos w=3.8u l=0.5u ad=1.292p as=1.292p pd=8.28u ps=8.28u
XL2XN d2n d2p vdda vdda sg13_lv_pmos w=3.8u l=0.5u ad=1.292p as=1.292p pd=8.28u ps=8.28u
* --- stage 3: the same circuit once more, slow and high-gain: its output is the az loop's dominant pole
* (it drives the storage capacitors through the switches), and the StrongARM's input.
* Tail: 0.6u/4u, 0.15 x the diode (0.1 uA): the az loop's unity-gain frequency gm3 x A1 x A2 / Cs stays below
* the poles of stages 1 and 2.
XT3 t3 nb vss vss sg13_lv_nmos w=0.6u l=4u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* Input pair 1u/2u: weak inversion, gm ~ 2 uS; long for output resistance.
XM3P outn d2p t3 vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM3N outp d2n t3 vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Load: diode 4u/2u and cross-coupled 3.6u/2u (a = 0.9): gain ~11; 7 to 8 um2 each so that a stays below
* 0.97 at 3 sigma of mismatch; the diodes hold the output common mode (0.5 to 0.8 V) at every corner.
* (A current-source load with a triode common-mode sense gave gain 20 here but its sense went to GOhm at
* ss_cold: the outputs fell to 30 mV after az, seen in comp_tran at ss_cold.)
XL3DP outp outp vdda vdda sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XL3DN outn outn vdda vdda sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XL3XP outp outn vdda vdda sg13_lv_pmos w=3.6u l=2u ad=1.224p as=1.224p pd=7.88u ps=7.88u
XL3XN outn outp vdda vdda sg13_lv_pmos w=3.6u l=2u ad=1.224p as=1.224p pd=7.88u ps=7.88u
.ends preamp
