* drv: non-inverting buffer (two inverters) from a logic output into the analog blocks, with real edges.
* Must reach: y drives up to 50 fF with edges of a few ns at every corner (0.85 V ss 0 C to 1.0 V ff 70 C);
* small devices and low leakage, since about ten of these sit idle after calibration.
* Run (a deck in the design run, not committed: 1 kOhm source, 50 fF load): 10-90% edges 0.5..0.8 ns tt,
* 0.8..1.1 ns ss_cold, 0.4..0.5 ns ff_hot; delay 0.5..1.1 ns; leakage from vdd 41..49 pA tt,
* 2.5 pA ss_cold, 1.6..1.9 nA ff_hot (input low / high). Edges are faster than the few ns asked; a slower
* edge, if wanted against charge injection, is a longer second stage. Not run: mismatch.
* status: first working version
* Ports (architecture order): a y vdd vss
.subckt drv a y vdd vss
* first inverter: minimum-size load on the logic output (about 1 fF); l = 0.2u cuts leakage against 0.13u
XN1 an a vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* pmos 2x the nmos width: near-symmetric edges into the second stage's gates
XP1 an a vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* second inverter: 2x the first stage (fan-out 2); nmos w = 0.6u pulls 50 fF down in a few ns at 0.85 V ss 0 C
XN2 y an vss vss sg13_lv_nmos w=0.6u l=0.2u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* pmos 2x the nmos width for the pmos's lower mobility: rise and fall edges alike
XP2 y an vdd vdd sg13_lv_pmos w=1.2u l=0.2u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
.ends drv
