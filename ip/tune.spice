.subckt tune ib phi1 phi2 step csc chold vrep vsc en vdd vss
* LOGIC INVERSIONS
XIP1 phi1b phi1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XIN1 phi1b phi1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIP2 phi2b phi2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XIN2 phi2b phi2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XISP stepb step vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XISN stepb step vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* REPLICA AS CDBA1
* cdba's own sub-blocks joined as cdba joins them, so that the step sources mirror its diode pb
XRBI ib en nb pb vref nc pc nx vg pt nf vddi vdd vss cdba_bias
XRFP wr wr dap dbp pdp vref vg pb nc pc vddi vss cdba_fol
XRFN nr nr dan dbn pdn vref vg pb nc pc vddi vss cdba_fol
* one copy pair: the replica needs no zc
XRCG nr vgc nf vddi vss cdba_cgate
XRCP zr wr nr vgc pt nf nc pc vddi vss cdba_cpair
XRB zr wr wr nb pb nx vddi vss cdba_buf
* 3.5 pF: the SC node's retention per cycle
XCZR zr vss cap_cmim w=48.3u l=48.3u
* DUMMY TERMINAL
* one follower on the replica's bias, as p2 loads w1
XDF wr wr dda ddb dpd vref vg pb nc pc vddi vss cdba_fol
* SC REFERENCE
* 8 ib into a PMOS at 4x the pair's density: vref's level, 1/gm about 30 kOhm
XMPF vrf pb vddi vddi sg13_lv_pmos w=16u l=4u ng=8 ad=2.72p as=2.72p pd=21.4u ps=21.4u
XMRF vss vss vrf vrf sg13_lv_pmos w=16u l=1u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u
* STEP SOURCES
* ib/4 each: four of pb's units (2u/4u) in series
XMSPA1 mspa3 pb vddi vddi sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSPA2 mspa2 pb mspa3 vddi sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSPA3 mspa1 pb mspa2 vddi sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSPA4 zr pb mspa1 vddi sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSPB1 mspb3 pb vddi vddi sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSPB2 mspb2 pb mspb3 vddi sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSPB3 mspb1 pb mspb2 vddi sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSPB4 chold pb mspb1 vddi sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* STEP DIODE
* 6 ib from six of pb's units
XMSF1 sg pb vddi vddi sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSF2 sg pb vddi vddi sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSF3 sg pb vddi vddi sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSF4 sg pb vddi vddi sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSF5 sg pb vddi vddi sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSF6 sg pb vddi vddi sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* two sink units in series at 12x a sink's current: a fast gate node
XMSD1 sg sg msd1 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSD2 msd1 sg vss vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* STEP SINKS
* ib/2 each, 24 units 4u/10u in series: 0.2% pair sigma
XMSNA1 sn1 sg msna1 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNA2 msna1 sg msna2 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNA3 msna2 sg msna3 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNA4 msna3 sg msna4 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNA5 msna4 sg msna5 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNA6 msna5 sg msna6 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNA7 msna6 sg msna7 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNA8 msna7 sg msna8 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNA9 msna8 sg msna9 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNA10 msna9 sg msna10 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNA11 msna10 sg msna11 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNA12 msna11 sg msna12 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNA13 msna12 sg msna13 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNA14 msna13 sg msna14 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNA15 msna14 sg msna15 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNA16 msna15 sg msna16 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNA17 msna16 sg msna17 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNA18 msna17 sg msna18 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNA19 msna18 sg msna19 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNA20 msna19 sg msna20 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNA21 msna20 sg msna21 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNA22 msna21 sg msna22 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNA23 msna22 sg msna23 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNA24 msna23 sg vss vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNB1 sn2 sg msnb1 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNB2 msnb1 sg msnb2 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNB3 msnb2 sg msnb3 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNB4 msnb3 sg msnb4 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNB5 msnb4 sg msnb5 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNB6 msnb5 sg msnb6 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNB7 msnb6 sg msnb7 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNB8 msnb7 sg msnb8 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNB9 msnb8 sg msnb9 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNB10 msnb9 sg msnb10 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNB11 msnb10 sg msnb11 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNB12 msnb11 sg msnb12 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNB13 msnb12 sg msnb13 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNB14 msnb13 sg msnb14 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNB15 msnb14 sg msnb15 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNB16 msnb15 sg msnb16 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNB17 msnb16 sg msnb17 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNB18 msnb17 sg msnb18 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNB19 msnb18 sg msnb19 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNB20 msnb19 sg msnb20 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNB21 msnb20 sg msnb21 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNB22 msnb21 sg msnb22 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNB23 msnb22 sg msnb23 vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSNB24 msnb23 sg vss vss sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* STEERING
* sink to its node while step is low
XMW1 zr stepb sn1 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMD1 vdd step sn1 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMW2 chold stepb sn2 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMD2 vdd step sn2 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* SC RESISTOR SWITCHES
* 4u/0.5u and 8u/0.5u: under 20 kOhm at 0.3 to 0.45 V, ss_cold
XS1N csc phi1 chold vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XS1P csc phi1b chold vdd sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XS2N csc phi2 vrf vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XS2P csc phi2b vrf vdd sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* TRACK-AND-HOLDS
* first rank: tracks in phi1, holds from its fall; 2.0 pF each; switches as the SC resistor's
XT1N zr phi1 vr1 vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XT1P zr phi1b vr1 vdd sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XT2N chold phi1 vs1 vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XT2P chold phi1b vs1 vdd sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XCH1 vr1 vss cap_cmim w=36.5u l=36.5u
XCH2 vs1 vss cap_cmim w=36.5u l=36.5u
* SECOND RANK
* tracks the held first rank from about 30 ns into phi2 to phi2's fall and holds through phi1, so the
* comparator never sees a track and its az ends on a held level
XW1N pd1 phi2 vss vss sg13_lv_nmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XW1P pd1 phi2 vdd vdd sg13_lv_pmos w=0.6u l=4u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XW2N pd2 pd1 vss vss sg13_lv_nmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XW2P pd2 pd1 vdd vdd sg13_lv_pmos w=0.6u l=4u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XW3N pd3 pd2 vss vss sg13_lv_nmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XW3P pd3 pd2 vdd vdd sg13_lv_pmos w=0.6u l=4u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XW4N pd4 pd3 vss vss sg13_lv_nmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XW4P pd4 pd3 vdd vdd sg13_lv_pmos w=0.6u l=4u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* trk = phi2 AND its delayed copy: rises late, falls with phi2
XWAN1 trkb phi2 wa vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XWAN2 wa pd4 vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XWAP1 trkb phi2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XWAP2 trkb pd4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
* drivers for about 100 fF of switch gates
XWIN trk trkb vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XWIP trk trkb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XU1N vr1 trk vrep vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XU1P vr1 trkb vrep vdd sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XU2N vs1 trk vsc vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XU2P vs1 trkb vsc vdd sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* 2.0 pF: the switch's charge (about 0.1 fC) moves it by 0.05 mV, alike on both sides
XCU1 vrep vss cap_cmim w=36.5u l=36.5u
XCU2 vsc vss cap_cmim w=36.5u l=36.5u
.ends tune
