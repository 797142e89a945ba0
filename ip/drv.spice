.subckt drv a y vdd vss
* FIRST INVERTER
* minimum load on the logic output; l = 0.2u leaks less than 0.13u
XN1 an a vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* twice the NMOS width for near-symmetric edges
XP1 an a vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* SECOND INVERTER
* fan-out 2: w = 0.6u pulls 50 fF down in a few ns at 0.85 V ss 0 C
XN2 y an vss vss sg13_lv_nmos w=0.6u l=0.2u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* twice the NMOS width, so rise and fall edges match
XP2 y an vdd vdd sg13_lv_pmos w=1.2u l=0.2u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
.ends drv
