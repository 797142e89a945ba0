.subckt nonovl clk en phi1 phi2 latch vdd vss
* INPUT GATING
XNA1 ckbg clk na vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNA2 na en vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPA1 ckbg clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPA2 ckbg en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNI1 ckg ckbg vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPI1 ckg ckbg vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNI2 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPI2 enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* --- phi1 NOR: n1 = NOR(ckg, d2, enb), phi1 while clk is low
XN11 n1 ckg vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN12 n1 d2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN13 n1 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XP11 m1 ckg vdd vdd sg13_lv_pmos w=1.8u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u
XP12 m4 d2 m1 vdd sg13_lv_pmos w=1.8u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u
XP13 n1 enb m4 vdd sg13_lv_pmos w=1.8u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u
* --- phi2 NOR: n2 = NOR(ckbg, d1), phi2 while clk is high
XN21 n2 ckbg vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN22 n2 d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XP21 m2 ckbg vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XP22 n2 d1 m2 vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
* OUTPUT DRIVERS
XB1N n1b n1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XB1P n1b n1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XO1N phi1 n1b vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XO1P phi1 n1b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XB2N n2b n2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XB2P n2b n2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XO2N phi2 n2b vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XO2P phi2 n2b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
* --- feedback delays from the driven outputs
* phi1 to phi2: two inverters of l = 1 um (about 1 ns each)
XD11N e1 phi1 vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XD11P e1 phi1 vdd vdd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XD12N d1 e1 vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XD12P d1 e1 vdd vdd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* phi2 to phi1: four inverters of l = 2 um, the strobe's regeneration time
XD21N e2 phi2 vss vss sg13_lv_nmos w=0.3u l=2u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XD21P e2 phi2 vdd vdd sg13_lv_pmos w=0.6u l=2u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XD22N e3 e2 vss vss sg13_lv_nmos w=0.3u l=2u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XD22P e3 e2 vdd vdd sg13_lv_pmos w=0.6u l=2u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XD23N e4 e3 vss vss sg13_lv_nmos w=0.3u l=2u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XD23P e4 e3 vdd vdd sg13_lv_pmos w=0.6u l=2u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XD24N d2 e4 vss vss sg13_lv_nmos w=0.3u l=2u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XD24P d2 e4 vdd vdd sg13_lv_pmos w=0.6u l=2u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* --- strobe: NOR(ckg, e4), from clk's fall until d2 falls and phi1 rises
XL2N ln ckg vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XL3N ln e4 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XL2P ml ckg vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XL3P ln e4 ml vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XL4N lnb ln vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XL4P lnb ln vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XL5N latch lnb vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XL5P latch lnb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
.ends nonovl
