* nonovl: the calibration's one timing source. From the 1 MHz bench clock it makes two non-overlapping
* phases phi1 (clk high) and phi2 (clk low) for the switched-capacitor resistor, the hold unit and the
* track-and-holds, and the latch strobe that fires the StrongARM comparator inside phi2.
* Must reach: gap between the phases 20..50 ns on both edges at every corner (0.85 V ss 0 C to 1.0 V ff
* 70 C); latch strobe about 100..200 ns wide, wholly inside phi2; each output drives 30..100 fF of
* switch gates; power within 0.5 uW at 1 MHz, tt.
* Circuit: cross-coupled NOR pair, each NOR fed back from the other phase's output through an RC delay
* (rhigh, 1.36 kOhm/sq, driven from the output, so the gap covers the output's own edge): gap = RC delay
* + receiver + NOR + driver. The latch is d2 and not d3: d2 is phi2 after its gap delay (the preamp sees
* the held samples for about a gap before the decision), d3 is d2 after a longer rhigh delay, which sets
* the strobe's width. The strobe therefore starts after phi2 rises and ends 300 ns before phi2 falls.
* The delays are distributed rhigh lines with no extra capacitor: for a given delay that spends the least
* charge (the energy of an RC delay grows with sqrt(delay x c/r); rhigh has the highest r of the kit).
* Each RC node drives a receiver whose pull-up and pull-down are limited by l = 30u devices (about
* 0.2 uA): the slow RC edge would otherwise pass microamps straight through it at ff.
* Corner spread: rhigh +-25% (wcs/bcs) and -2300 ppm/K, so RC moves 0.68x (ff_hot) to 1.33x (ss_cold).
* Run (bench/blocks/nonovl_tran.sp, 100 fF on each output): gaps (vdd/2) 28.5/33.2 ns tt, 36.6/44.1 ns
* ss_cold, 20.9/23.8 ns ff_hot; latch 17..25 ns after phi2 rises, 100 ns wide at tt (139 ss_cold, 76
* ff_hot: under the 100 ns aimed at), ends 300..392 ns before phi2 falls; power 0.499 uW at tt (loads
* included: no margin), 0.39 uW ss_cold, 1.0 uW ff_hot. Not run: mismatch, supply noise, lighter loads.
* status: first working version
* Ports (architecture order): clk phi1 phi2 latch vdd vss
.subckt nonovl clk phi1 phi2 latch vdd vss

* --- clock input: two small inverters, ckb and ck (the bench feeds clk through 1 kOhm, 10 ns edges)
* input inverter: minimum devices, about 1 fF on the clock line
XI0N ckb clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* pmos 2x nmos: balanced edges
XI0P ckb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* second inverter: true clock for phi2's NOR
XI1N ck ckb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* pmos 2x nmos
XI1P ck ckb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* --- phi1 = not ckb and not d2: rises only after phi2 has fallen and its delay has run out
* NOR pull-down on ckb: minimum size, it only drives one inverter
XG1NA n1 ckb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* NOR pull-down on d2
XG1NB n1 d2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* NOR series pull-up (ckb): w = 0.6u, two in series: the NOR drives only one minimum inverter
XG1PA G1_m ckb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* NOR series pull-up (d2)
XG1PB n1 d2 G1_m vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* phi1: first inverter, minimum size
XB1AN n1b n1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* pmos 2x nmos
XB1AP n1b n1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* phi1 driver: 100 fF in about 3 ns at 0.85 V ss 0 C; fan-out 2 keeps its input edge short
XB1BN phi1 n1b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* pmos 2x nmos: rise and fall edges alike, so both gaps are alike
XB1BP phi1 n1b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* --- phi2 = not ck and not d1: rises only after phi1 has fallen and its delay has run out
* NOR pull-down on ck: minimum size, it only drives one inverter
XG2NA n2 ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* NOR pull-down on d1
XG2NB n2 d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* NOR series pull-up (ck): w = 0.6u, two in series: the NOR drives only one minimum inverter
XG2PA G2_m ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* NOR series pull-up (d1)
XG2PB n2 d1 G2_m vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* phi2: first inverter, minimum size
XB2AN n2b n2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* pmos 2x nmos
XB2AP n2b n2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* phi2 driver: 100 fF in about 3 ns at 0.85 V ss 0 C; fan-out 2 keeps its input edge short
XB2BN phi2 n2b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* pmos 2x nmos: rise and fall edges alike, so both gaps are alike
XB2BP phi2 n2b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* --- gap delay after phi1 (about 20 ns of RC at tt: gap 28..34 ns at tt, 20..24 ff_hot, 35..44 ss_cold)
* rhigh w = 0.5u (minimum width: least charge for the delay), l = 330u: 0.90 MOhm with its own distributed capacitance
XD1R phi1 D1_r vss rhigh w=0.5u l=330u
* receiver nmos: l = 1u, a small gate load on the RC node
XD1IN d1b D1_r D1_ns vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* receiver pmos
XD1IP d1b D1_r D1_ps vdd sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* current limit of the receiver's pull-down (about 0.2 uA): caps the through-current while the RC edge is slow
XD1LN D1_ns vdd vss vss sg13_lv_nmos w=0.3u l=30u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* current limit of the receiver's pull-up
XD1LP D1_ps vss vdd vdd sg13_lv_pmos w=0.3u l=30u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* restoring inverter: sharp edge to the NOR
XD1JN d1 d1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* restoring inverter pmos, 2x nmos
XD1JP d1 d1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* --- gap delay after phi2 (same as D1)
* rhigh w = 0.5u (minimum width: least charge for the delay), l = 330u: 0.90 MOhm with its own distributed capacitance
XD2R phi2 D2_r vss rhigh w=0.5u l=330u
* receiver nmos: l = 1u, a small gate load on the RC node
XD2IN d2b D2_r D2_ns vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* receiver pmos
XD2IP d2b D2_r D2_ps vdd sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* current limit of the receiver's pull-down (about 0.2 uA): caps the through-current while the RC edge is slow
XD2LN D2_ns vdd vss vss sg13_lv_nmos w=0.3u l=30u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* current limit of the receiver's pull-up
XD2LP D2_ps vss vdd vdd sg13_lv_pmos w=0.3u l=30u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* restoring inverter: sharp edge to the NOR
XD2JN d2 d2b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* restoring inverter pmos, 2x nmos
XD2JP d2 d2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* --- latch width: d2 delayed about 100 ns more at tt (77 ns ff_hot, 141 ns ss_cold)
* rhigh w = 0.5u (minimum width: least charge for the delay), l = 1400u: 3.81 MOhm with its own distributed capacitance
XD3R d2 D3_r vss rhigh w=0.5u l=1400u
* receiver nmos: l = 1u, a small gate load on the RC node
XD3IN d3b D3_r D3_ns vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* receiver pmos
XD3IP d3b D3_r D3_ps vdd sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* current limit of the receiver's pull-down (about 0.2 uA): caps the through-current while the RC edge is slow
XD3LN D3_ns vdd vss vss sg13_lv_nmos w=0.3u l=30u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* current limit of the receiver's pull-up
XD3LP D3_ps vss vdd vdd sg13_lv_pmos w=0.3u l=30u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* restoring inverter: sharp edge to the NOR
XD3JN d3 d3b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* restoring inverter pmos, 2x nmos
XD3JP d3 d3b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* --- latch = d2 and not d3 = not d2b and not d3
* NOR pull-down on d2b: minimum size, it only drives one inverter
XG3NA lp d2b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* NOR pull-down on d3
XG3NB lp d3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* NOR series pull-up (d2b): w = 0.6u, two in series: the NOR drives only one minimum inverter
XG3PA G3_m d2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* NOR series pull-up (d3)
XG3PB lp d3 G3_m vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* latch: first inverter, minimum size
XB3AN lpb lp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* pmos 2x nmos
XB3AP lpb lp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* latch driver: 100 fF in about 3 ns at 0.85 V ss 0 C; fan-out 2 keeps its input edge short
XB3BN latch lpb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* pmos 2x nmos: rise and fall edges alike, so both gaps are alike
XB3BP latch lpb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
.ends nonovl
