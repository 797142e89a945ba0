.subckt cdba p n z zc w ib en vdd vss
* BIAS
XBI ib en nb pb vref nc pc nx vg pt nf vddi vdd vss cdba_bias
* FOLLOWERS
* identical devices and bias, so Rp = Rn; they set the terminals' impedance, not Reff
XFP p p dap dbp pdp vref vg pb nc pc vddi vss cdba_fol
XFN n n dan dbn pdn vref vg pb nc pc vddi vss cdba_fol

* COPIES INTO Z AND ZC
* z sinks G (V(p) - V(n)): bulk-driven pairs sense the terminals, no diode-to-copy ratio
XCP z zc p n pt nf nc pc vddi vss cdba_copy
* BUFFER W = V(Z)
XB z w w nb pb nx vddi vss cdba_buf
.ends cdba

.subckt cdba_bias ib en nb pb vref nc pc nx vg pt nf vddi vdd vss
* EN INVERTER
* minimum devices, no static current
XMEP enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* SUPPLY HEADER
* two w=10u: a few mV on, and parked every leakage path ends at one off PMOS
XMH1 vddi enb vdd vdd sg13_lv_pmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMH2 vddi enb vdd vdd sg13_lv_pmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.68u ps=20.68u
* PIN SWITCH
* opens when parked, so the DAC's source leaves saturation and stops
XMSW ib en ni vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* IB DIODE AND ITS COPY, THE START OF THE COPY TAILS' CHAIN
* 400 um2 each, 0.2 mV of threshold sigma; w/l 0.04 for gm/Id near 12 /V: about 0.25% a device
XMD0 ni ni vss vss sg13_lv_nmos w=4u l=100u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMD1 pt ni vss vss sg13_lv_nmos w=4u l=100u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* COPY TAIL GATE PT
* 40 um2, w/l 0.1: moderate inversion, about 0.3% a unit; each pair's tail is six such units, 10% wider
XMT0 pt pt vddi vddi sg13_lv_pmos w=2u l=20u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* one unit feeds ib into the old diode, so every other branch keeps its ratio
XMT1 nb pt vddi vddi sg13_lv_pmos w=2u l=20u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* FOLD SINK GATE NF
* a tail unit, so the fold sinks track the copy tails and the folded current is their exact difference
XMT2 nf pt vddi vddi sg13_lv_pmos w=2.19u l=20u ad=0.745p as=0.745p pd=5.06u ps=5.06u
* 32 um2 at w/l 0.5: near weak inversion, so the sinks stay saturated on the fold nodes' 0.15 V at ff 70 C
XMF0 nf nf vss vss sg13_lv_nmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* IB DIODE OF THE OTHER BRANCHES
* long for the matching of the NMOS current-source units
XMB0 nb nb vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* PARKING PULL-DOWNS AND PULL-UPS
XMOFN nb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMOFP pb en vddi vddi sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMOFI ni enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMOFT pt en vddi vddi sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMOFF nf enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* on the cascode gates too: stacked off devices leak far less at ff 70 C
XMOFNC nc enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMOFPC pc en vddi vddi sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* PMOS BIAS GATE
* a copy of the ib diode at its own length: the followers' and the buffer's bias is ib at every corner,
* so Rp follows the copy tails and the copy gain G Rp holds over process and temperature
XMB1 pb ni vss vss sg13_lv_nmos w=4u l=100u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP0 pb pb vddi vddi sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* VREF REPLICA
* the pair device at the pair's current, so the pairs' bulks sit near zero bias
XMRS vref pb vddi vddi sg13_lv_pmos w=2.1u l=4u ad=0.714p as=0.714p pd=4.88u ps=4.88u
XMR vss vg vref vref sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* PAIR GATE BIAS VG
* a unit at a quarter of the diode density lifts V_X0 by nUt ln 4 for the z cascodes' headroom
XMQ vddi nx vg vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
XMQS vg nb vss vss sg13_lv_nmos w=0.5u l=8u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* NMOS CASCODE GATE
* a unit diode under a cascode-density diode holds each output at its diode's drain voltage
XMNS nc pb vddi vddi sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN2 nc nc nx vss sg13_lv_nmos w=1.5u l=0.5u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMN1 nx nx vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
* PMOS CASCODE GATE
XMPS pc nb vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP2 pc pc px vddi sg13_lv_pmos w=3u l=0.5u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMP1 px px vddi vddi sg13_lv_pmos w=2.8u l=0.7u ad=0.952p as=0.952p pd=6.28u ps=6.28u

.ends cdba_bias

.subckt cdba_copy z zc p n pt nf nc pc vdd vss
XG n vgc nf vdd vss cdba_cgate
* Z AND ZC, TWO INDEPENDENT PAIRS
XPZ z p n vgc pt nf nc pc vdd vss cdba_cpair
XPC zc p n vgc pt nf nc pc vdd vss cdba_cpair
.ends cdba_copy

.subckt cdba_cgate n vgc nf vdd vss
* PAIRS' GATE VGC, FOLLOWING THE TERMINALS' LEVEL
* an NMOS follower from n: the pairs' tails ride with the terminals, so their bulk-source bias and alpha stay put
* when a follower's offset moves the terminals; w/l 6 at ib puts vgc near 0.2 V, so its sink stays saturated
* with the terminal 100 mV low; 24 um2 for 0.8 mV of offset
XMGF vdd n vgc vss sg13_lv_nmos w=12u l=2u ad=4.08p as=4.08p pd=24.68u ps=24.68u
* its sink: one nf unit, 1 ib
XMGS vgc nf vss vss sg13_lv_nmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u
.ends cdba_cgate

.subckt cdba_cpair out p n vg pt nf nc pc vdd vss
* TAIL 6 IB
* six units of the pt diode, w=2.19u (10% above it) for Reff = 398 kOhm at 143 nA; matched by area off the signal path
XT1 t pt vdd vdd sg13_lv_pmos w=2.19u l=20u ad=0.745p as=0.745p pd=5.06u ps=5.06u
XT2 t pt vdd vdd sg13_lv_pmos w=2.19u l=20u ad=0.745p as=0.745p pd=5.06u ps=5.06u
XT3 t pt vdd vdd sg13_lv_pmos w=2.19u l=20u ad=0.745p as=0.745p pd=5.06u ps=5.06u
XT4 t pt vdd vdd sg13_lv_pmos w=2.19u l=20u ad=0.745p as=0.745p pd=5.06u ps=5.06u
XT5 t pt vdd vdd sg13_lv_pmos w=2.19u l=20u ad=0.745p as=0.745p pd=5.06u ps=5.06u
XT6 t pt vdd vdd sg13_lv_pmos w=2.19u l=20u ad=0.745p as=0.745p pd=5.06u ps=5.06u
* BULK-DRIVEN PAIR, BULKS ON THE TERMINALS
* three 4u x 1u units a side: half the bulk capacitance of the followers' density on each terminal
XMA1 fa vg t p sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMA2 fa vg t p sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMA3 fa vg t p sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMB1 fb vg t n sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMB2 fb vg t n sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMB3 fb vg t n sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* FOLD SINKS 4 IB A SIDE
* 1 ib left in each folded branch at rest; units of the nf diode
XSA1 fa nf vss vss sg13_lv_nmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSA2 fa nf vss vss sg13_lv_nmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSA3 fa nf vss vss sg13_lv_nmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSA4 fa nf vss vss sg13_lv_nmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSB1 fb nf vss vss sg13_lv_nmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSB2 fb nf vss vss sg13_lv_nmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSB3 fb nf vss vss sg13_lv_nmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSB4 fb nf vss vss sg13_lv_nmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* FOLDING CASCODES
* w=2.5u, 0.6 times the density of the followers' leg cascode: the fold nodes sit about 17 mV above the
* diodes' level, where the sinks keep saturation at ff 70 C and the cascodes keep theirs at ss 0 C
XKA out nc fa vss sg13_lv_nmos w=2.5u l=0.5u ad=0.85p as=0.85p pd=5.68u ps=5.68u
XKB m nc fb vss sg13_lv_nmos w=2.5u l=0.5u ad=0.85p as=0.85p pd=5.68u ps=5.68u
* INVERTING MIRROR, THE ONE RATIO ON REFF'S PATH
* 16 um2: carries half the signal, so half its error reaches Reff; w/l 1 keeps the diode above the
* folding cascode's drain headroom at ss 0 C
XMM m m vdd vdd sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMU s m vdd vdd sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* narrow: its source sits high enough that it stays saturated above z at ss 0 C
XKP out pc s vdd sg13_lv_pmos w=1u l=0.7u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends cdba_cpair

.subckt cdba_fol x xs da db pd vref vg pb nc pc vdd vss
* TAIL 2 IB
* w=2.1u, 5% above the unit, keeps Rp near Reff (copy gain 1) at 143 nA
XMT1 t pb vdd vdd sg13_lv_pmos w=2.1u l=4u ad=0.714p as=0.714p pd=4.88u ps=4.88u
XMT2 t pb vdd vdd sg13_lv_pmos w=2.1u l=4u ad=0.714p as=0.714p pd=4.88u ps=4.88u
* BULK-DRIVEN PAIR
* w=8u l=1u: weak inversion at 143 nA for the largest bulk gm per current
XMA da vg t xs sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMB db vg t vref sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* NMOS DIODES
* 2.8u x 1.4u units, four times the first cut's area: the followers' offsets set the terminals' dc
* currents through w, so their mismatch reaches Reff through Rw
XMNA da da vss vss sg13_lv_nmos w=2.8u l=1.4u ad=0.952p as=0.952p pd=6.28u ps=6.28u
XMNB db db vss vss sg13_lv_nmos w=2.8u l=1.4u ad=0.952p as=0.952p pd=6.28u ps=6.28u
* NMOS SHUNT HALF
* cascoded, so each unit sees its diode's drain voltage
XM4A s4 db vss vss sg13_lv_nmos w=2.8u l=1.4u ad=0.952p as=0.952p pd=6.28u ps=6.28u
XM4B s4 db vss vss sg13_lv_nmos w=2.8u l=1.4u ad=0.952p as=0.952p pd=6.28u ps=6.28u
XM4C s4 db vss vss sg13_lv_nmos w=2.8u l=1.4u ad=0.952p as=0.952p pd=6.28u ps=6.28u
XMC4 x nc s4 vss sg13_lv_nmos w=4.5u l=0.5u ad=1.53p as=1.53p pd=9.68u ps=9.68u
* IA INTO PMOS DIODE
XMNA2 s2 da vss vss sg13_lv_nmos w=2.8u l=1.4u ad=0.952p as=0.952p pd=6.28u ps=6.28u
XMC2 pd nc s2 vss sg13_lv_nmos w=1.5u l=0.5u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMPD pd pd vdd vdd sg13_lv_pmos w=5.6u l=1.4u ad=1.904p as=1.904p pd=11.88u ps=11.88u
* PMOS SHUNT HALF
XM3A s3 pd vdd vdd sg13_lv_pmos w=5.6u l=1.4u ad=1.904p as=1.904p pd=11.88u ps=11.88u
XM3B s3 pd vdd vdd sg13_lv_pmos w=5.6u l=1.4u ad=1.904p as=1.904p pd=11.88u ps=11.88u
XM3C s3 pd vdd vdd sg13_lv_pmos w=5.6u l=1.4u ad=1.904p as=1.904p pd=11.88u ps=11.88u
XMC3 x pc s3 vdd sg13_lv_pmos w=9u l=0.5u ad=3.06p as=3.06p pd=18.68u ps=18.68u
* TERMINAL CAPACITOR
* 80 fF puts the follower loop's crossover near 3 MHz, below the mirror poles
XCX x vss cap_cmim w=7.3u l=7.3u
.ends cdba_fol


.subckt cdba_buf inp fbn out nb pb ng vdd vss
* TAIL 5 IB
* 2 ib a side of the pair and 1 ib for the FVF shunt
XMT1 tb pb vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMT2 tb pb vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMT3 tb pb vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMT4 tb pb vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMT5 tb pb vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* BULK-DRIVEN PAIR
* long for the first stage's gain; gates at ng keep the bulks' forward bias under 0.25 V
XMC a ng tb fbn sg13_lv_pmos w=16u l=2u ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMD b ng tb inp sg13_lv_pmos w=16u l=2u ad=5.44p as=5.44p pd=32.68u ps=32.68u
* SINKS 2 IB A DRAIN
XMSA1 a nb vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSA2 a nb vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSB1 b nb vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSB2 b nb vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* FVF SHUNT
* w=1u l=1u at its 1 ib: the sinks' drains at their level of 2u at 2 ib, saturated at ff 70 C,
* and its gate more than 0.1 V below the tail
XMS tb a vss vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* OUTPUT STAGE
* class A at 6 ib: the terminals' dc currents (the followers' offsets, up to 2 ib) move Rw less;
* w=5u keeps the density, so node b and the sinks under it sit where they did at 4 ib
XM16 out b vss vss sg13_lv_nmos w=5u l=1u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMO1 out pb vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMO2 out pb vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMO3 out pb vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMO4 out pb vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMO5 out pb vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMO6 out pb vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* Miller capacitor, 6.2u x 6.2u of cap_cmim (about 57 fF): splits the poles for the loop into two terminals
* + 50 fF; 5.5u left CDBA2's buffer at 49.5 deg with the copy pairs on the terminals it drives
XCC out b cap_cmim w=6.2u l=6.2u
.ends cdba_buf
