* tune: the replica-referenced calibration cell (architecture: tune; design review O2, O5; second review
* cases 1, 4, 5). It sets side by side, for one current step dI, the voltage step across a replica of the
* filter's resistance and across a switched-capacitor resistor Rsc = 1/(f_clk Csc) = 400 kOhm, and holds
* both for the comparator.
* - Replica: a cdba wired as the filter's CDBA1, its w on its own p and on the p of a dummy cdba (as w1
*   feeds p1 and p2), so that the step into its z node reads (Rp + 2 Rw)/copy gain, the resistance that sets
*   f0 (design review O5). Biased by ib (the DAC's ib4), directly, as the filter's CDBAs by ib1..ib3.
* - A permanent 2.5 pF cap_cmim unit on the replica's z (second review cases 1 and 5): the z-w-p-z loop
*   crosses near 1/(2 pi 400 kOhm 2.5 pF) = 160 kHz when the track-and-hold is open, and the replica's z
*   carries the same hold capacitance as the SC node.
* - Step: into the replica's z and into the SC node (chold) each, +dI/2 always (PMOS) and -dI while step
*   is low (NMOS, steered to vdd while step is high): -dI/2 low, +dI/2 high, symmetric about the operating
*   point so the secant equals the slope (design review L4). dI = ib/2: 29 mV on 400 kOhm. The two PMOS
*   sources share one gate line, as do the two NMOS sinks; their matching is the dI pair of the f0 budget.
* - SC resistor: the Csc unit (caparray) on the SC node in phi1, on a reference near V_X0 in phi2. The
*   reference only sets the SC node's DC level (the comparator stores both inputs' levels while az), so it
*   is a low-impedance copy of the followers' vref: a PMOS of the pair's density with bulk on source, gate
*   and drain on vss, at 8 ib (1/gm about 30 kOhm: Csc settles to 0.1% in phi2).
* - Track-and-holds: vrep on the replica's z and vsc on the SC node, 2.0 pF cap_cmim each, tracking in phi1
*   and holding from phi1's falling edge (design review O2); the comparator decides in phi2.
* - en low parks the replica, the dummy and every bias copy (the DAC's ib4 stops too).
* Settling (by hand, not simulated alone): the SC node keeps (2.5 + 2.0)/(2.5 + 2.0 + 2.5) = 0.64 of its
* error a cycle: 0.5% of the step left after the 12 high cycles, 0.2% after the 14 low ones; the replica's z
* settles with 400 kOhm x 4.5 pF = 1.8 us: 0.1% after 12 us. The SC step reads about 0.4% low: f0 about
* 0.4% high (a line of the f0 budget).
* Ports: ib phi1 phi2 step csc chold vrep vsc en vdd vss
* status: first working version
.subckt tune ib phi1 phi2 step csc chold vrep vsc en vdd vss
* --- logic inversions (minimum devices)
XIP1 phi1b phi1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XIN1 phi1b phi1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIP2 phi2b phi2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XIN2 phi2b phi2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XISP stepb step vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XISN stepb step vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* --- replica as CDBA1 and its dummy terminal
XREP wr nr zr vdd wr ib en vdd vss cdba
* permanent 2.5 pF on the replica's z: one caparray-sized unit, 40.8 um x 40.8 um
XCZR zr vss cap_cmim w=40.8u l=40.8u
* dummy: its p loads wr as p2 loads w1; its w closes on its own n so its z rests (z sinks Ip - In = 0)
XDUM wr wd zd vdd wd ibd en vdd vss cdba
XCZD zd vss cap_cmim w=10u l=10u
* The zc outputs of replica and dummy carry nothing here: they sink into vdd.
* --- bias copies of ib: NMOS as the cdba's ib diode (w = 1 um, l = 4 um), into a PMOS diode line pg
XMC1 pg ib vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPG pg pg vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* parks the PMOS line when en is low (the ib pin floats low then, and this holds pg at vdd)
XMOF pg en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* dummy's bias: one unit (its Rp barely matters: it loads wr through Rw of a few kOhm)
XMPD ibd pg vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* reference for the SC resistor: 8 units into a PMOS of the pair's density (8 x w = 8 um, l = 1 um)
XMPF vrf pg vdd vdd sg13_lv_pmos w=16u l=4u ng=8 ad=2.72p as=2.72p pd=21.4u ps=21.4u
XMRF vss vss vrf vrf sg13_lv_pmos w=64u l=1u ng=8 ad=10.9p as=10.9p pd=85.4u ps=85.4u
* --- step sources: +dI/2 from PMOS (l = 16 um: ib/4 from the w = 2 um l = 4 um line), long for matching
XMSP1 zr pg vdd vdd sg13_lv_pmos w=2u l=16u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSP2 chold pg vdd vdd sg13_lv_pmos w=2u l=16u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* -dI: NMOS on the ib line (l = 8 um: ib/2), steered into the node while step is low, else to vdd
XMSN1 sn1 ib vss vss sg13_lv_nmos w=1u l=8u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSN2 sn2 ib vss vss sg13_lv_nmos w=1u l=8u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMW1 zr stepb sn1 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMD1 vdd step sn1 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMW2 chold stepb sn2 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMD2 vdd step sn2 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* --- SC resistor switches: transmission gates (both types: the levels sit near 0.3 to 0.45 V)
XS1N csc phi1 chold vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS1P csc phi1b chold vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS2N csc phi2 vrf vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS2P csc phi2b vrf vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* --- track-and-holds, tracking in phi1: 2.0 pF each (36.5 um x 36.5 um), kT/C 45 uV at 70 C
XT1N zr phi1 vrep vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XT1P zr phi1b vrep vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XT2N chold phi1 vsc vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XT2P chold phi1b vsc vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCH1 vrep vss cap_cmim w=36.5u l=36.5u
XCH2 vsc vss cap_cmim w=36.5u l=36.5u
.ends tune
