* cdba: ZC-CC-CDBA, the filter's active cell (technique after "Ultra-Low Voltage Low Power Bulk Driven Z
* Copy-Current Controlled-Current Differencing Buffered Amplifier", Abo Dabbous and Alsibai, Sect. II; own
* circuit for SG13G2 at 0.85..1.0 V).
* What it does: two identical current followers p and n, each with input resistance Rp = Rn set by the bias
* current ib; z and zc both SINK (I_p - I_n) from their nodes (zc an independent copy, same sign); w = V(z)
* through a bulk-driven differential flipped-voltage-follower buffer able to drive two terminals + 50 fF.
* Current is positive INTO p and n.
* What it must reach: effective (Rp + 2 Rw)/copy gain = 398 kOhm near ib = 143 nA at tt (monotonic in ib,
* reached inside 110..190 nA at every corner); each terminal's own V-I second harmonic <= 0.5% at a peak
* current of ib/4 (and ib/2); every lag >= 3 MHz; buffer and follower loops >= 50 deg; <= 6 uW at tt 0.9 V;
* works at 0.85 V ss 0 C and 1.0 V ff 70 C; en low parks every branch (< 10 nA).
*
* Follower (cdba_fol), odd-symmetric (class AB): a bulk-driven PMOS differential pair senses the terminal
* against vref (bulk of MA on the terminal, bulk of MB on vref, gates on vg, tail 2 ib). Its two drain
* currents Ia = I(1 - t), Ib = I(1 + t), t = tanh(alpha (Vx - vref)/2), drive a push-pull shunt on the
* terminal: an NMOS sink of 3 Ib (gate-driven, mirror of MB's diode) and a PMOS source of 3 Ia (bulk-driven
* half, through one NMOS and one PMOS mirror). The terminal current 3 (Ib - Ia) = 6 I t is odd in
* (Vx - vref): even harmonics cancel to the matching of the two halves, and every signal path is a current
* mirror (no voltage level shift), so the bias does not depend on vdd. Rp = 1/(3 ib alpha), alpha = the
* pair's bulk transconductance over current (about 7 /V in weak inversion here): Rp follows 1/ib, and the
* PTAT ib cancels alpha's 1/T. The quiescent terminal voltage V_X0 equals vref, the source voltage of a
* replica of the pair device with bulk on source and gate on vg (0.29..0.41 V over the corners, 0.36 V
* at tt): the pair's bulk-source junctions are then near zero bias (forward bias far below 0.25 V).
* z, zc and w sit at the same level V_X0.
* Copies: z sinks 3 Ib_p + 3 Ia_n and sources 3 Ia_p + 3 Ib_n, i.e. sinks 3(Ib_p - Ia_p) - 3(Ib_n - Ia_n)
* = I_p - I_n; the same four groups again for zc; every mirror output is cascoded (z output resistance
* >= 20 Rp for the 5% z-node loss) with cascode gates from self-cascode stacks that put each output
* device at its diode's drain voltage (systematic offset and copy-gain error near zero).
* Buffer (cdba_buf): bulk-driven PMOS pair, the FVF side (MC, bulk = feedback) held at constant current by
* an NMOS flipped-voltage-follower shunt on the tail node, the other side (MD, bulk = input) into a
* high-impedance node b, NMOS common-source output with a PMOS source, Miller capacitor b-out.
*
* Sub-blocks, so that a bench can break each loop between two ports:
*   cdba_fol x xs da db pd vref vg pb nc pc vdd vss
*     x: terminal (shunt drains); xs: bulk of the sensing device MA (joined to x in cdba: the follower loop
*     breaks between xs and x); da, db: the pair's NMOS diodes (gates for copies of Ia, Ib); pd: PMOS diode
*     carrying Ia (gate for sourcing copies of Ia); vref: reference bulk; vg: the pair's gate bias;
*     pb: PMOS bias gate (one ib); nc, pc: NMOS and PMOS cascode gates; vdd vss.
*   cdba_buf inp fbn out nb pb ng vdd vss
*     inp: input (z); fbn: feedback input (joined to out in cdba: the buffer loop breaks between out and
*     fbn); out: w; nb, pb: NMOS and PMOS bias gates (one ib); ng: gate bias of the input pair; vdd vss.
*   cdba_bias ib en nb pb vref nc pc nx vg vddi vdd vss
*     the cell's switched supply vddi (every other sub-block runs from it: their vdd port is vddi in
*     cdba), the ib pin's switch and diode (nb: NMOS bias gate), pb: PMOS bias gate, vref, cascode gates nc, pc
*     and nx (an NMOS mirror diode's voltage, also the buffer pair's gate bias), vg (the follower pairs'
*     gate bias, about 50 mV).
*   cdba_copy z zc dbp dan pdp dbn nc pc vdd vss
*     the z and zc mirror outputs from the p follower's db, pd and the n follower's da, db.
* cdba is these five blocks joined: a stability bench rebuilds it with one loop broken.
* Ports: p n z zc w ib en vdd vss
*   ib: bias current input, SUNK (the DAC sources 100..200 nA into a diode-connected NMOS, w=1u l=4u).
*   Every branch is a fixed multiple of ib: follower tail 2 ib (I = ib per side, the follower bias of the
*   THD row), shunts and each copy group 3 ib, buffer 9 ib, bias and cascode gates 5.25 ib (nominal sum
*   39 ib); measured 6.66 uA from vdd at ib = 143 nA, tt (5.99 uW at 0.9 V).
*   en: high = on. Low: the header opens (vddi floats), ib's switch opens, the NMOS bias and cascode
*   gates go to vss, the PMOS ones to vddi.
* Unit devices: NMOS mirror unit w=1.4u l=0.7u, PMOS mirror unit w=2.8u l=0.7u (weak inversion at 143 nA,
* gate area kept small so that the mirror poles sit well above the follower loop's crossover);
* current-source unit NMOS w=1u l=4u, PMOS w=2u l=4u (long: output resistance and matching, no speed
* needed). Matched units are single instances.
* Junction areas: ad = as = W x 0.34u, pd = ps = 2 (W + 0.34u) (minimum diffusion of the kit's default).
* Estimated wire loads are not in this file; they stand at the level above until the cell is drawn.
* Runs: bench/blocks/cdba_vi.sp and bench/blocks/cdba_ac.sp at tt, ss_cold and ff_hot (schematic, no
* mismatch, no wire loads). Met there: Rp (399.6 kOhm effective at 143 nA, tt), HD2, phase margins,
* lags >= 3 MHz, z-node loss, power at tt (5.99 uW), parked current (3.8 nA at ff 70 C, 0.1 nA at tt).
* Systematic z offset with p and n open, z held at the idle terminal level: +0.6 nA (0.4% of ib) at tt.
* bench/blocks/cdba_mc.sp at tt (30 pairs, fixed seed): sigma of Reff_A/Reff_B about 15% and of the
* untrimmed z offset about 70% of ib, against 0.5% and 5%/3 needed: NOT MET. The cause is the size of
* the signal-path mirrors, weak-inversion units of about 1 um2 (current sigma about 7% per unit with the
* kit's mismatch figures), which the lags >= 3 MHz at 6 uW hold small; by groups (mismatch switched on
* in one group at a time): the ib-to-tail bias chain 7.2%, the followers' diodes and NMOS-to-PMOS legs
* 11.8%, the z copies 6.8%, tails 1.0%, pair 0.6%, buffer 0.7% of the ratio. Sizing within those limits
* cannot close a factor of 30; a mismatch-insensitive Reff needs another structure (for instance
* degenerated mirrors, or a trim per cell). Not run: start-up ramp, noise, settling after an ib step.
* status: first working version

.subckt cdba p n z zc w ib en vdd vss
* Bias: ib diode, enable, PMOS bias gate, vref, cascode gates.
XBI ib en nb pb vref nc pc nx vg vddi vdd vss cdba_bias
* --- the two followers (identical devices, identical bias: Rp = Rn) ---------------------------------
XFP p p dap dbp pdp vref vg pb nc pc vddi vss cdba_fol
XFN n n dan dbn pdn vref vg pb nc pc vddi vss cdba_fol

* Copies of the followers' currents into z and zc.
XCP z zc dbp dan pdp dbn nc pc vddi vss cdba_copy
* --- buffer w = V(z) -----------------------------------------------------------------------------
XB z w w nb pb nx vddi vss cdba_buf
.ends cdba

* Bias: the ib pin's diode and switch, the PMOS bias gate pb, vref, the cascode gates nc and pc and nx.
.subckt cdba_bias ib en nb pb vref nc pc nx vg vddi vdd vss
* Inverter for en: minimum devices, no static current.
XMEP enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* Header: the cell's own supply vddi, cut when parked (every leakage path of the cell then ends at one
* off PMOS; the lv NMOS at ff 70 C leaks about 3 nA per off unit). Two w=10u l=0.5u: on, 3.2 mV drop
* at the cell's 6.6 uA (tt, measured); parked, the whole cell draws 3.8 nA at ff 70 C (was 23 nA).
XMH1 vddi enb vdd vdd sg13_lv_pmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMH2 vddi enb vdd vdd sg13_lv_pmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.68u ps=20.68u
* Series switch from the pin: open when parked, so the DAC's source leaves saturation and stops.
XMSW ib en nb vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* ib diode, w=1u l=4u: long for matching of the NMOS current-source units.
XMB0 nb nb vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Parking pull-downs/ups on the bias gates.
XMOFN nb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMOFP pb en vddi vddi sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* The cascode gates too: each mirror output then sits under an off cascode (stacked off devices leak
* far less at ff 70 C).
XMOFNC nc enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMOFPC pc en vddi vddi sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* PMOS bias gate pb: one ib into the PMOS current-source unit diode.
XMB1 pb nb vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP0 pb pb vddi vddi sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* vref: one ib through a replica of the pair device (same size and current, bulk on source, gate on
* vg, drain on vss): its source equals the pair's tail voltage, so the pair's bulks sit near zero bias.
XMRS vref pb vddi vddi sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMR vss vg vref vref sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* vg, the follower pairs' gate bias: about nUt ln 4 (45..55 mV) above vss, the gate-source difference of
* an NMOS unit at 1/4 of a diode's density (MQ, quarter current from a w=0.5u l=8u sink) below nx. It
* lifts V_X0 (pairs, vref replica) by the same amount: the z cascodes keep their headroom at ff 70 C,
* while the PMOS side keeps its own at 0.85 V ss 0 C.
XMQ vddi nx vg vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
XMQS vg nb vss vss sg13_lv_nmos w=0.5u l=8u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* NMOS cascode gate nc: a mirror unit diode (nx = a mirror diode's voltage) under a cascode-density diode:
* each NMOS cascode then holds its output device's drain at nx, the diode's own drain voltage. nx is also
* the buffer pair's gate bias.
XMNS nc pb vddi vddi sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN2 nc nc nx vss sg13_lv_nmos w=1.5u l=0.5u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMN1 nx nx vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
* PMOS cascode gate pc, the same way from vdd.
XMPS pc nb vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP2 pc pc px vddi sg13_lv_pmos w=3u l=0.5u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMP1 px px vddi vddi sg13_lv_pmos w=2.8u l=0.7u ad=0.952p as=0.952p pd=6.28u ps=6.28u

.ends cdba_bias

* Copies: z and zc each sink 3 Ib_p + 3 Ia_n and source 3 Ia_p + 3 Ib_n.
.subckt cdba_copy z zc dbp dan pdp dbn nc pc vdd vss
* --- n side: a sourcing copy of Ib_n (NMOS unit from dbn into a PMOS unit diode pbn) -----------------
XMQN sqn dbn vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
XMQC pbn nc sqn vss sg13_lv_nmos w=1.5u l=0.5u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMQP pbn pbn vdd vdd sg13_lv_pmos w=2.8u l=0.7u ad=0.952p as=0.952p pd=6.28u ps=6.28u

* --- z: sinks 3 Ib_p + 3 Ia_n, sources 3 Ia_p + 3 Ib_n (three units each, as the shunts: copy gain 1) -
XZ1 szn dbp vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
XZ2 szn dbp vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
XZ3 szn dbp vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
XZ4 szn dan vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
XZ5 szn dan vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
XZ6 szn dan vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
* One cascode for the six sinking units, w=6.2u: a wide lv NMOS sits lower in threshold, and at 9u its
* source stood 20 mV above the diodes' drain level (sinks +2.7%, z offset +25 nA); at 6.2u the sinking
* and sourcing groups balance at the idle point (offset +0.6 nA at tt, swept 4u..9u).
XZCN z nc szn vss sg13_lv_nmos w=6.2u l=0.5u ad=2.108p as=2.108p pd=13.08u ps=13.08u
XZ7 szp pdp vdd vdd sg13_lv_pmos w=2.8u l=0.7u ad=0.952p as=0.952p pd=6.28u ps=6.28u
XZ8 szp pdp vdd vdd sg13_lv_pmos w=2.8u l=0.7u ad=0.952p as=0.952p pd=6.28u ps=6.28u
XZ9 szp pdp vdd vdd sg13_lv_pmos w=2.8u l=0.7u ad=0.952p as=0.952p pd=6.28u ps=6.28u
XZ10 szp pbn vdd vdd sg13_lv_pmos w=2.8u l=0.7u ad=0.952p as=0.952p pd=6.28u ps=6.28u
XZ11 szp pbn vdd vdd sg13_lv_pmos w=2.8u l=0.7u ad=0.952p as=0.952p pd=6.28u ps=6.28u
XZ12 szp pbn vdd vdd sg13_lv_pmos w=2.8u l=0.7u ad=0.952p as=0.952p pd=6.28u ps=6.28u
XZCP z pc szp vdd sg13_lv_pmos w=18u l=0.5u ad=6.12p as=6.12p pd=36.68u ps=36.68u

* --- zc: an independent copy of the same four groups ----------------------------------------------
XC1 scn dbp vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
XC2 scn dbp vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
XC3 scn dbp vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
XC4 scn dan vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
XC5 scn dan vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
XC6 scn dan vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
* Same cascode as z's, w=6.2u.
XCCN zc nc scn vss sg13_lv_nmos w=6.2u l=0.5u ad=2.108p as=2.108p pd=13.08u ps=13.08u
XC7 scp pdp vdd vdd sg13_lv_pmos w=2.8u l=0.7u ad=0.952p as=0.952p pd=6.28u ps=6.28u
XC8 scp pdp vdd vdd sg13_lv_pmos w=2.8u l=0.7u ad=0.952p as=0.952p pd=6.28u ps=6.28u
XC9 scp pdp vdd vdd sg13_lv_pmos w=2.8u l=0.7u ad=0.952p as=0.952p pd=6.28u ps=6.28u
XC10 scp pbn vdd vdd sg13_lv_pmos w=2.8u l=0.7u ad=0.952p as=0.952p pd=6.28u ps=6.28u
XC11 scp pbn vdd vdd sg13_lv_pmos w=2.8u l=0.7u ad=0.952p as=0.952p pd=6.28u ps=6.28u
XC12 scp pbn vdd vdd sg13_lv_pmos w=2.8u l=0.7u ad=0.952p as=0.952p pd=6.28u ps=6.28u
XCCP zc pc scp vdd sg13_lv_pmos w=18u l=0.5u ad=6.12p as=6.12p pd=36.68u ps=36.68u

.ends cdba_copy

* Follower: terminal x, loop input xs (bulk of the sensing device). Rp = 1/(3 ib alpha).
.subckt cdba_fol x xs da db pd vref vg pb nc pc vdd vss
* Tail 2 ib: two PMOS current-source units (I = ib per side), w=2.02u: 1% above the unit, so that
* Reff = (Rp + 2 Rw)/copy gain stays at 398 kOhm near 143 nA once the z sinks no longer run 2.7% high.
XMT1 t pb vdd vdd sg13_lv_pmos w=2.02u l=4u ad=0.687p as=0.687p pd=4.72u ps=4.72u
XMT2 t pb vdd vdd sg13_lv_pmos w=2.02u l=4u ad=0.687p as=0.687p pd=4.72u ps=4.72u
* Bulk-driven pair, w=8u l=1u: weak inversion at 143 nA for the largest bulk gm per current (alpha near
* 7 /V); gates on vg (about 50 mV) put the tail at vref (about 0.35 V), 0.15 V over the NMOS diodes.
* Its well (the bulk on x) adds to the terminal capacitance.
XMA da vg t xs sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMB db vg t vref sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* Diodes: NMOS mirror units.
XMNA da da vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
XMNB db db vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
* NMOS shunt half: 3 units from db (sinks 3 Ib), cascoded (terminal open-loop resistance, Vds equal
* to the diode's).
XM4A s4 db vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
XM4B s4 db vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
XM4C s4 db vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
XMC4 x nc s4 vss sg13_lv_nmos w=4.5u l=0.5u ad=1.53p as=1.53p pd=9.68u ps=9.68u
* Ia into the PMOS diode pd: one NMOS unit, cascoded.
XMNA2 s2 da vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
XMC2 pd nc s2 vss sg13_lv_nmos w=1.5u l=0.5u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMPD pd pd vdd vdd sg13_lv_pmos w=2.8u l=0.7u ad=0.952p as=0.952p pd=6.28u ps=6.28u
* PMOS shunt half: 3 units from pd (sources 3 Ia), cascoded.
XM3A s3 pd vdd vdd sg13_lv_pmos w=2.8u l=0.7u ad=0.952p as=0.952p pd=6.28u ps=6.28u
XM3B s3 pd vdd vdd sg13_lv_pmos w=2.8u l=0.7u ad=0.952p as=0.952p pd=6.28u ps=6.28u
XM3C s3 pd vdd vdd sg13_lv_pmos w=2.8u l=0.7u ad=0.952p as=0.952p pd=6.28u ps=6.28u
XMC3 x pc s3 vdd sg13_lv_pmos w=9u l=0.5u ad=3.06p as=3.06p pd=18.68u ps=18.68u
* Terminal capacitor, 7.3u x 7.3u of cap_cmim (80 fF): with the devices' own capacitance it sets the
* follower loop's crossover, about 1/(2 pi Rp Cx), near 3 MHz, below the mirror poles (phase margin >= 50
* deg with the terminal open), while a current-driven terminal's lag to z stays above 3 MHz.
* The kit's MOS model has no well diode: MA's well on x (about 7 fF, estimated) is not simulated.
XCX x vss cap_cmim w=7.3u l=7.3u
.ends cdba_fol

* Buffer: w = V(inp); feedback input fbn joined to out in cdba.
.subckt cdba_buf inp fbn out nb pb ng vdd vss
* Tail 5 ib: 2 ib for each side of the pair and 1 ib for the FVF shunt.
XMT1 tb pb vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMT2 tb pb vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMT3 tb pb vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMT4 tb pb vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMT5 tb pb vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* Bulk-driven pair, w=16u l=2u: weak inversion, long for output resistance (gain of the first stage);
* gates at ng (about 0.2 V) lift the tail to about 0.48 V: headroom over b and a, bulks forward biased
* by about 0.18 V (under 0.25 V).
XMC a ng tb fbn sg13_lv_pmos w=16u l=2u ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMD b ng tb inp sg13_lv_pmos w=16u l=2u ad=5.44p as=5.44p pd=32.68u ps=32.68u
* Current sinks 2 ib on each drain.
XMSA1 a nb vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSA2 a nb vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSB1 b nb vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSB2 b nb vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* FVF shunt on the tail node: takes the tail's excess so that MC carries exactly its sink's 2 ib;
* w=2u l=1u keeps a (its gate) below the tail by more than 0.1 V.
XMS tb a vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* Output: NMOS common source, 4 ib from PMOS units (class A, 8x the largest load current at ib/2).
XM16 out b vss vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMO1 out pb vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMO2 out pb vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMO3 out pb vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMO4 out pb vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* Miller capacitor, 5.5u x 5.5u of cap_cmim (45 fF): splits the poles for the loop into two terminals + 50 fF.
XCC out b cap_cmim w=5.5u l=5.5u
.ends cdba_buf
