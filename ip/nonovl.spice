* nonovl: the calibration's one timing source (design review O2). From the 1 MHz clock it makes two
* non-overlapping phases, phi1 (clk high) and phi2 (clk low), for the switched-capacitor resistor, the hold
* unit and the track-and-holds, and the latch strobe that fires the StrongARM inside phi2.
* en gates the clock: with en low (the SAR's done, replica and comparator parked) phi1, phi2 and latch rest
* low and nothing inside toggles, so the phases cost no power after calibration while the clock keeps
* running at the pin. (A change from the architecture's port list: the en port is added.)
* Must reach: phases that never overlap, with a gap of a few ns on both edges at every corner (longer than
* the switches' turn-off, about 1 ns here); the latch wholly inside phi2, starting after the held samples
* have reached the preamplifier; each output drives up to 100 fF of switch gates with edges of about 1 ns;
* few points per edge in a transient (plain static CMOS, no slow RC edges).
* Circuit: NAND of clk and en; a cross-coupled NOR pair, each NOR fed back from the other phase's driven
* output through two long-channel inverters (l = 1 um, about 1 ns each): gap = NOR + driver + delay.
* phi2's NOR has a third input, the inverted en, so that both phases rest low when parked. The latch is
* phi2 AND phi2-delayed (NOR of their inverses): it rises a delay after phi2 and falls with phi2.
* Devices: logic at minimum length, NMOS w = 0.3 um, PMOS w = 0.6 um (twice, for the hole mobility); series
* PMOS of the NORs 1.2 um (two in series) or 1.8 um (three); output drivers NMOS 0.6 um, PMOS 1.2 um.
* Junction areas: ad = as = w x 0.34 um, pd = ps = 2 (w + 0.34 um).
* Run: bench/blocks/nonovl_tran.sp (scripts/run_block.sh) at tt, ss_cold, ff_hot.
* status: first working version
* Ports: clk en phi1 phi2 latch vdd vss
.subckt nonovl clk en phi1 phi2 latch vdd vss
* --- input: ckbg = NOT(clk AND en), ckg = clk AND en, enb = NOT en
XNA1 ckbg clk na vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNA2 na en vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPA1 ckbg clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPA2 ckbg en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNI1 ckg ckbg vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPI1 ckg ckbg vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNI2 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPI2 enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* --- phi1 NOR: n1 = NOR(ckbg, d2)
XN11 n1 ckbg vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN12 n1 d2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XP11 m1 ckbg vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XP12 n1 d2 m1 vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
* --- phi2 NOR: n2 = NOR(ckg, d1, enb)
XN21 n2 ckg vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN22 n2 d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN23 n2 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XP21 m2 ckg vdd vdd sg13_lv_pmos w=1.8u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u
XP22 m3 d1 m2 vdd sg13_lv_pmos w=1.8u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u
XP23 n2 enb m3 vdd sg13_lv_pmos w=1.8u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u
* --- output drivers (two inverters each)
XB1N n1b n1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XB1P n1b n1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XO1N phi1 n1b vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XO1P phi1 n1b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XB2N n2b n2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XB2P n2b n2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XO2N phi2 n2b vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XO2P phi2 n2b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
* --- feedback delays from the driven outputs: two inverters of l = 1 um each (about 1 ns apiece)
XD11N e1 phi1 vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XD11P e1 phi1 vdd vdd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XD12N d1 e1 vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XD12P d1 e1 vdd vdd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XD21N e2 phi2 vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XD21P e2 phi2 vdd vdd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XD22N d2 e2 vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XD22P d2 e2 vdd vdd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* --- latch = phi2 AND d2 = NOR(n2b_l, e2): n2b_l = NOT phi2 (own inverter), e2 = NOT d2's input side
XL0N pb2 phi2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XL0P pb2 phi2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XL1N d2b d2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XL1P d2b d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XL2N ln pb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XL3N ln d2b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XL2P ml pb2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XL3P ln d2b ml vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XL4N lnb ln vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XL4P lnb ln vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XL5N latch lnb vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XL5P latch lnb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
.ends nonovl
