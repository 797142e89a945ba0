ELBIQ stab: loop gains of the CDBA's buffers and followers, the preamplifier while storing, the replica loop
* Question: does every feedback loop of ELBIQ keep 50 degrees of phase margin with its real load?
* Method: each loop is broken at one point by a 0 V source and a current source (Tian's double injection,
* the Middlebrook loop gain with loading kept): run 1 injects voltage, Tv = -v(a)/v(b); run 2 injects
* current, Ti = -i_d/(i_d + 1), i_d the driver's current into the break; T = (Tv Ti - 1)/(Tv + Ti + 2).
* a is the driver's side, b the side that feeds the loop's input. tests/cases/tian_loop.sp checks the
* method on a loop of known gain. The post script prints each loop's phase margin at its unity crossing.
* The CDBAs are rebuilt from their sub-blocks (ip/cdba.spice: cdba_bias, cdba_fol, cdba_copy, cdba_buf)
* exactly as cdba joins them, with one loop broken; biases come from 100 MOhm || 0.5 pF sources at the
* DAC's current for code 27 (ib1: I0 T/300.15 (1 + 28/64), I0 = 100 nA).
* Loops (file -> figure):
*   stab_buf_w1.txt  buffer_pm_deg  buffer of CDBA1: z1 on C1 (40 pF), w drives its own p and p of CDBA2
*                                   and 20 fF of wire (architecture: w1 feeds p1 and p2); the slow loop
*                                   z1-w1-p1-z1 stays closed, so |T| is small at low frequency and the
*                                   margin is the worst over all unity crossings
*   stab_buf_w2.txt  buffer_pm_deg  buffer of CDBA2: z2 on C2 (10 pF), w drives n of CDBA3 and 15 fF
*   stab_fol_n1.txt  loop_pm_deg    n follower of CDBA1: n1 driven by current (z3, the 0.2 pF source, wire)
*   stab_fol_p2.txt  (printed)      p follower of CDBA2, its terminal driven by w1 (CDBA1's buffer): the
*                                   buffer's low output resistance takes the shunt current, so |T| stays
*                                   far below 1 (fol_p2_loop_gain_max): no crossing, nothing to judge; the
*                                   current-driven n1 is the follower's worst case and is judged
*   stab_pre.txt     loop_pm_deg    preamplifier in its storage phase (az = 1), differential loop, inputs
*                                   on 2 pF held nodes, loaded by the StrongARM
*   stab_rep.txt     loop_pm_deg    replica loop z-w-p-z of tune with the track-and-hold open (phi2): z on
*                                   its permanent 3.5 pF, w to its own p and one dummy follower (second review
*                                   case 1)
* Also printed: each terminal's input impedance at 20 kHz (magnitude in kOhm and phase in degrees), for
* the Q budget (design review B1).
* Not covered: the large-signal behaviour of the loops (the cal and thd benches run them).
VDD vdd 0 {vdd}
VSS vss 0 0
VCM vcm 0 {vdd/2}

* ---------------- loop 1: buffer of CDBA1 -----------------------------------------------------------
BI1 vdd ib1 I = 100n*(temper+273.15)/300.15*(1 + 28/64)
R1 ib1 vss 100Meg
XBI1 ib1 vdd nb1 pb1 vref1 nc1 pc1 nx1 vg1 pt1 nf1 vddi1 vdd vss cdba_bias
XFP1 w1 w1 dap1 dbp1 pdp1 vref1 vg1 pb1 nc1 pc1 vddi1 vss cdba_fol
XFN1 n1 n1 dan1 dbn1 pdn1 vref1 vg1 pb1 nc1 pc1 vddi1 vss cdba_fol
XCP1 z1 zc1 w1 n1 pt1 nf1 nc1 pc1 vddi1 vss cdba_copy
XB1 z1 fb1 w1 nb1 pb1 nx1 vddi1 vss cdba_buf
VINJ1 fb1 w1 dc 0 ac 1
IINJ1 0 fb1 dc 0 ac 0
XC11 z1 vss cap_cmim w=163.3u l=163.3u
CN1 n1 vss 0.2p
RZC1 zc1 vcm 10k
BI1D vdd ib1d I = 100n*(temper+273.15)/300.15*(1 + 28/64)
R1D ib1d vss 100Meg
XD1 w1 n1d z1d zc1d w1d ib1d vdd vdd vss cdba
XC1D z1d vss cap_cmim w=81.6u l=81.6u
CW1 w1 vss 20f

* ---------------- loop 2: buffer of CDBA2 -----------------------------------------------------------
BI2 vdd ib2 I = 100n*(temper+273.15)/300.15*(1 + 28/64)
R2 ib2 vss 100Meg
XBI2 ib2 vdd nb2 pb2 vref2 nc2 pc2 nx2 vg2 pt2 nf2 vddi2 vdd vss cdba_bias
XFP2 p2 p2 dap2 dbp2 pdp2 vref2 vg2 pb2 nc2 pc2 vddi2 vss cdba_fol
XFN2 n2 n2 dan2 dbn2 pdn2 vref2 vg2 pb2 nc2 pc2 vddi2 vss cdba_fol
XCP2 z2 zc2 p2 n2 pt2 nf2 nc2 pc2 vddi2 vss cdba_copy
XB2 z2 fb2 w2 nb2 pb2 nx2 vddi2 vss cdba_buf
VINJ2 fb2 w2 dc 0 ac 1
IINJ2 0 fb2 dc 0 ac 0
* p2 driven at DC by a 1 GOhm tie to w2's level (in the filter w1 drives it); z2 on C2
RP2 p2 w2 1G
XC22 z2 vss cap_cmim w=81.6u l=81.6u
RZC2 zc2 vcm 10k
BI2D vdd ib2d I = 100n*(temper+273.15)/300.15*(1 + 28/64)
R2D ib2d vss 100Meg
XD2 p2d w2 n2d zc2d w2d ib2d vdd vdd vss cdba
EZ2D n2dh 0 w2 0 1
VZ2D n2dh n2d 0
CW2 w2 vss 15f

* ---------------- loop 3: n follower of CDBA1, current-driven n1 -----------------------------------
BI3 vdd ib3 I = 100n*(temper+273.15)/300.15*(1 + 28/64)
R3 ib3 vss 100Meg
XBI3 ib3 vdd nb3 pb3 vref3 nc3 pc3 nx3 vg3 pt3 nf3 vddi3 vdd vss cdba_bias
XFP3 w3 w3 dap3 dbp3 pdp3 vref3 vg3 pb3 nc3 pc3 vddi3 vss cdba_fol
XFN3 n3 n3s dan3 dbn3 pdn3 vref3 vg3 pb3 nc3 pc3 vddi3 vss cdba_fol
XCP3 z3 zc3 w3 n3 pt3 nf3 nc3 pc3 vddi3 vss cdba_copy
XB3 z3 w3 w3 nb3 pb3 nx3 vddi3 vss cdba_buf
VINJ3 n3s n3 dc 0 ac 1
IINJ3 0 n3s dc 0 ac 0
XC33 z3 vss cap_cmim w=163.3u l=163.3u
RZC3 zc3 vcm 10k
* n1's other loads: z of CDBA3 (a full cdba whose p and n are idle), the 0.2 pF source, 15 fF of wire
BI3D vdd ib3d I = 100n*(temper+273.15)/300.15*(1 + 28/64)
R3D ib3d vss 100Meg
XD3 p3d n3d n3 zc3d w3d ib3d vdd vdd vss cdba
RZC3D zc3d vcm 10k
CN3 n3 vss 0.215p
RS3 n3 vcm 1G

* ---------------- loop 4: p follower of CDBA2, terminal driven by a buffer ---------------------------
BI4 vdd ib4 I = 100n*(temper+273.15)/300.15*(1 + 28/64)
R4 ib4 vss 100Meg
XBI4 ib4 vdd nb4 pb4 vref4 nc4 pc4 nx4 vg4 pt4 nf4 vddi4 vdd vss cdba_bias
XFP4 p4 p4s dap4 dbp4 pdp4 vref4 vg4 pb4 nc4 pc4 vddi4 vss cdba_fol
XFN4 n4 n4 dan4 dbn4 pdn4 vref4 vg4 pb4 nc4 pc4 vddi4 vss cdba_fol
XCP4 z4 zc4 p4 n4 pt4 nf4 nc4 pc4 vddi4 vss cdba_copy
XB4 z4 w4 w4 nb4 pb4 nx4 vddi4 vss cdba_buf
VINJ4 p4s p4 dc 0 ac 1
IINJ4 0 p4s dc 0 ac 0
XC44 z4 vss cap_cmim w=81.6u l=81.6u
RZC4 zc4 vcm 10k
RN4 n4 w4 1G
* the driver: CDBA1 (full) with its w on its own p and on p4
BI4D vdd ib4d I = 100n*(temper+273.15)/300.15*(1 + 28/64)
R4D ib4d vss 100Meg
XD4 p4 n4d z4d zc4d p4 ib4d vdd vdd vss cdba
XC4D z4d vss cap_cmim w=163.3u l=163.3u
RZC4D zc4d vcm 10k
CW4 p4 vss 20f

* ---------------- loop 5: preamplifier storing its offset ------------------------------------------
RI5P i5p vcm5 1G
RI5N i5n vcm5 1G
XH5P i5p vss cap_cmim w=37u l=37u
XH5N i5n vss cap_cmim w=37u l=37u
VCM5 vcm5 0 0.3
XPRE5 i5p i5n fb5p fb5n o5p o5n vdd vdd vdd vss preamp
* fbp = outn and fbn = outp in comp; differential injection
VINJ5P fb5p o5n dc 0 ac 0.5
VINJ5N fb5n o5p dc 0 ac -0.5
IINJ5P 0 fb5p dc 0 ac 0
IINJ5N 0 fb5n dc 0 ac 0
XLAT5 o5p o5n vss vdd vdd l5 vdd vss strongarm

* ---------------- loop 6: replica z-w-p-z, track-and-hold open ---------------------------------------
BI6 vdd ib6 I = 100n*(temper+273.15)/300.15*(1 + 28/64)
R6 ib6 vss 100Meg
* the replica as tune builds it: cdba's sub-blocks, its p follower and one dummy follower on p6, the loop
* broken between the buffer's output w6 and p6
XRBI6 ib6 vdd nb6 pb6 vref6 nc6 pc6 nx6 vg6 pt6 nf6 vddi6 vdd vss cdba_bias
XRFP6 p6 p6 dap6 dbp6 pdp6 vref6 vg6 pb6 nc6 pc6 vddi6 vss cdba_fol
XRFN6 n6 n6 dan6 dbn6 pdn6 vref6 vg6 pb6 nc6 pc6 vddi6 vss cdba_fol
XRCG6 n6 vgc6 nf6 vddi6 vss cdba_cgate
XRCP6 z6 p6 n6 vgc6 pt6 nf6 nc6 pc6 vddi6 vss cdba_cpair
XRB6 z6 w6 w6 nb6 pb6 nx6 vddi6 vss cdba_buf
XDF6 p6 p6 dda6 ddb6 dpd6 vref6 vg6 pb6 nc6 pc6 vddi6 vss cdba_fol
VINJ6 p6 w6 dc 0 ac 1
IINJ6 0 p6 dc 0 ac 0
XC66 z6 vss cap_cmim w=48.3u l=48.3u
CW6 p6 vss 20f

* ---------------- terminal impedance at 20 kHz: p and n of one CDBA, as used ---------------------------
BI7 vdd ib7 I = 100n*(temper+273.15)/300.15*(1 + 28/64)
R7 ib7 vss 100Meg
XT7 p7 n7 z7 zc7 w7 ib7 vdd vdd vss cdba
IAC7P 0 p7 dc 0 ac 0
IAC7N 0 n7 dc 0 ac 0
EZ7 z7h 0 n7 0 1
VZ7 z7h z7 0
RZC7 zc7 vcm 10k

.control
set num_threads=1
op
* run 1: voltage injection
ac dec 20 10 1G
let tv1 = -v(w1)/v(fb1)
let tv2 = -v(w2)/v(fb2)
let tv3 = -v(n3)/v(n3s)
let tv4 = -v(p4)/v(p4s)
let tv5 = -(v(o5n)-v(o5p))/(v(fb5p)-v(fb5n))
let tv6 = -v(w6)/v(p6)
* run 2: current injection
alter VINJ1 acmag=0
alter VINJ2 acmag=0
alter VINJ3 acmag=0
alter VINJ4 acmag=0
alter VINJ5P acmag=0
alter VINJ5N acmag=0
alter VINJ6 acmag=0
alter IINJ1 acmag=1
alter IINJ2 acmag=1
alter IINJ3 acmag=1
alter IINJ4 acmag=1
alter IINJ5P acmag=0.5
alter IINJ5N acmag=-0.5
alter IINJ6 acmag=1
ac dec 20 10 1G
* i(VINJ) flows from b through the source to a: the driver's current into the break is -i(VINJ)
let id1 = -i(vinj1)
let id2 = -i(vinj2)
let id3 = -i(vinj3)
let id4 = -i(vinj4)
let id5 = -(i(vinj5p) - i(vinj5n))
let id6 = -i(vinj6)
let ti1 = -id1/(id1 + 1)
let ti2 = -id2/(id2 + 1)
let ti3 = -id3/(id3 + 1)
let ti4 = -id4/(id4 + 1)
let ti5 = -id5/(id5 + 1)
let ti6 = -id6/(id6 + 1)
let t1 = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
let t2 = (ac1.tv2*ti2 - 1)/(ac1.tv2 + ti2 + 2)
let t3 = (ac1.tv3*ti3 - 1)/(ac1.tv3 + ti3 + 2)
let t4 = (ac1.tv4*ti4 - 1)/(ac1.tv4 + ti4 + 2)
let t5 = (ac1.tv5*ti5 - 1)/(ac1.tv5 + ti5 + 2)
let t6 = (ac1.tv6*ti6 - 1)/(ac1.tv6 + ti6 + 2)
let t4max = vecmax(mag(t4))
echo "fol_p2_loop_gain_max = $&t4max"
wrdata stab_buf_w1.txt t1
wrdata stab_buf_w2.txt t2
wrdata stab_fol_n1.txt t3
wrdata stab_fol_p2.txt t4
wrdata stab_pre.txt t5
wrdata stab_rep.txt t6
* run 3: terminal impedances (1 A into p, then into n)
alter IINJ1 acmag=0
alter IINJ2 acmag=0
alter IINJ3 acmag=0
alter IINJ4 acmag=0
alter IINJ5P acmag=0
alter IINJ5N acmag=0
alter IINJ6 acmag=0
alter IAC7P acmag=1
ac lin 1 20k 20k
let zp_kohm = mag(v(p7)) / 1000
let zp_phase_deg = cph(v(p7)) * 180 / pi
alter IAC7P acmag=0
alter IAC7N acmag=1
ac lin 1 20k 20k
let zn_kohm = mag(v(n7)) / 1000
let zn_phase_deg = cph(v(n7)) * 180 / pi
echo "zp_kohm = $&ac3.zp_kohm"
echo "zp_phase_deg = $&ac3.zp_phase_deg"
echo "zn_kohm = $&zn_kohm"
echo "zn_phase_deg = $&zn_phase_deg"
.endc
.end
