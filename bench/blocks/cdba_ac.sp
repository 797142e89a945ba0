cdba_ac: loop gains of the CDBA's buffer and followers (Tian), terminal and copy lags at 20 kHz
* Question: does the w buffer keep 50 deg of phase margin driving its next stage (two terminals + 50 fF),
* does each follower loop keep 50 deg with its terminal open (the worst case: lowest terminal capacitance,
* highest crossover), and what lag does each path add at 20 kHz (terminal admittance, copy to z, buffer,
* current-driven n terminal to z)?
* Set-up: four copies of the cell at ib = 143 nA (DAC stand-in: current source with 100 MOhm), each
* rebuilt from its sub-blocks (cdba_bias, cdba_fol x2, cdba_copy, cdba_buf, joined as in cdba, each
* sub-block on the cell's switched supply vddi from cdba_bias) so that
* one loop can be broken: D1 the buffer (between out and fbn), D2 the p follower (between the terminal x
* and the sensing bulk xs), D3 the n follower, D4 closed. z and zc of every copy are held at the
* quiescent level V_X0 by sources through 10 Ohm (in the filter z carries 10 or 40 pF). D1's and D4's w
* drive a second cell's p and n terminals + 50 fF; the followers' w carry 50 fF.
* Loop gain: Tian's method, a voltage probe vi (x to y: x the loop's driving side, y its input) and a
* current probe ii into x, two ac runs; T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2)) (run 1 voltage, run 2
* current injection, V = v(x), I = i(vi)); T is positive at low frequency for a negative loop; phase margin
* = 180 + phase(T) where |T| = 1. Lags: a phase phi at 20 kHz is stated as the equivalent single pole
* f = 20 kHz / tan(-phi). Not covered: mismatch, extracted parasitics, the loops inside the filter.
.param vdd=0.9
.temp 27
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $ROOT/ip/cdba.spice

vdd vdd 0 {vdd}
ven en0 0 {vdd}
ren en0 en 1k
* quiescent level, set from the operating point in .control
vx0 x0 0 0.3

* --- D1: buffer loop broken between w1 (driving side) and fb1 ---------------------------------------
iib1 vdd ib1 143n
rib1 vdd ib1 100Meg
XBI1 ib1 en nb1 pb1 vref1 nc1 pc1 nx1 vg1 pt1 nf1 vddi1 vdd 0 cdba_bias
XFP1 p1 p1 dap1 dbp1 pdp1 vref1 vg1 pb1 nc1 pc1 vddi1 0 cdba_fol
XFN1 n1 n1 dan1 dbn1 pdn1 vref1 vg1 pb1 nc1 pc1 vddi1 0 cdba_fol
XCP1 z1 zc1 p1 n1 pt1 nf1 nc1 pc1 vddi1 0 cdba_copy
XB1 z1 fb1 w1 nb1 pb1 nx1 vddi1 0 cdba_buf
vi1 w1 fb1 dc 0 ac 0
ii1 0 w1 dc 0 ac 0
rz1 z1 x0 10
rzc1 zc1 x0 10
cw1 w1 0 50f
iibl1 vdd ibl1 143n
ribl1 vdd ibl1 100Meg
XL1 w1 w1 zl1 zl1 wl1 ibl1 en vdd 0 cdba
rzl1 zl1 x0 10
cwl1 wl1 0 50f

* --- D2: p follower loop broken between p2 (terminal) and p2s (sensing bulk), terminal open ----------
iib2 vdd ib2 143n
rib2 vdd ib2 100Meg
XBI2 ib2 en nb2 pb2 vref2 nc2 pc2 nx2 vg2 pt2 nf2 vddi2 vdd 0 cdba_bias
XFP2 p2 p2s dap2 dbp2 pdp2 vref2 vg2 pb2 nc2 pc2 vddi2 0 cdba_fol
XFN2 n2 n2 dan2 dbn2 pdn2 vref2 vg2 pb2 nc2 pc2 vddi2 0 cdba_fol
XCP2 z2 zc2 p2 n2 pt2 nf2 nc2 pc2 vddi2 0 cdba_copy
XB2 z2 w2 w2 nb2 pb2 nx2 vddi2 0 cdba_buf
vi2 p2 p2s dc 0 ac 0
ii2 0 p2 dc 0 ac 0
rz2 z2 x0 10
rzc2 zc2 x0 10
cw2 w2 0 50f

* --- D3: n follower loop broken between n3 and n3s, terminal open ------------------------------------
iib3 vdd ib3 143n
rib3 vdd ib3 100Meg
XBI3 ib3 en nb3 pb3 vref3 nc3 pc3 nx3 vg3 pt3 nf3 vddi3 vdd 0 cdba_bias
XFP3 p3 p3 dap3 dbp3 pdp3 vref3 vg3 pb3 nc3 pc3 vddi3 0 cdba_fol
XFN3 n3 n3s dan3 dbn3 pdn3 vref3 vg3 pb3 nc3 pc3 vddi3 0 cdba_fol
XCP3 z3 zc3 p3 n3 pt3 nf3 nc3 pc3 vddi3 0 cdba_copy
XB3 z3 w3 w3 nb3 pb3 nx3 vddi3 0 cdba_buf
vi3 n3 n3s dc 0 ac 0
ii3 0 n3 dc 0 ac 0
rz3 z3 x0 10
rzc3 zc3 x0 10
cw3 w3 0 50f

* --- D4: the closed cell: p voltage-driven through 10 Ohm, n current-driven, z held by vz4 ----------
iib4 vdd ib4 143n
rib4 vdd ib4 100Meg
XD4 p4 n4 z4 zc4 w4 ib4 en vdd 0 cdba
vp4 vp4x x0 dc 0 ac 0
rp4 vp4x p4 10
in4 0 n4 dc 0 ac 0
vz4 vz4x x0 dc 0 ac 0
rz4 vz4x z4 10
rzc4 zc4 x0 10
cw4 w4 0 50f
iibl4 vdd ibl4 143n
ribl4 vdd ibl4 100Meg
XL4 w4 w4 zl4 zl4 wl4 ibl4 en vdd 0 cdba
rzl4 zl4 x0 10
cwl4 wl4 0 50f

.control
set num_threads=1
option reltol=1e-4 method=gear
* quiescent level: the open n terminal of D2 at its operating point
op
set x0v = "$&v(n2)"
alter vx0 dc=$x0v
echo "vx0_v = $x0v"
* --- Tian, run 1: voltage injection ---------------------------------------------------------------
alter vi1 acmag=1
alter vi2 acmag=1
alter vi3 acmag=1
ac dec 40 1k 1G
let v1b = v(w1)
let i1b = i(vi1)
let v1p = v(p2)
let i1p = i(vi2)
let v1n = v(n3)
let i1n = i(vi3)
set pv = $curplot
* --- run 2: current injection ---------------------------------------------------------------------
alter vi1 acmag=0
alter vi2 acmag=0
alter vi3 acmag=0
alter ii1 acmag=1
alter ii2 acmag=1
alter ii3 acmag=1
ac dec 40 1k 1G
let tb = -1/(1-1/(2*({$pv}.i1b*v(w1)-{$pv}.v1b*i(vi1))+{$pv}.v1b+i(vi1)))
let tp = -1/(1-1/(2*({$pv}.i1p*v(p2)-{$pv}.v1p*i(vi2))+{$pv}.v1p+i(vi2)))
let tn = -1/(1-1/(2*({$pv}.i1n*v(n3)-{$pv}.v1n*i(vi3))+{$pv}.v1n+i(vi3)))
let tbm = db(tb)
let tpm = db(tp)
let tnm = db(tn)
let tbp = 180/pi*cph(tb)
let tpp = 180/pi*cph(tp)
let tnp = 180/pi*cph(tn)
meas ac tb0 find tbm at=1k
meas ac fcb when tbm=0 fall=1
meas ac phb find tbp when tbm=0 fall=1
meas ac tp0 find tpm at=1k
meas ac fcp when tpm=0 fall=1
meas ac php find tpp when tpm=0 fall=1
meas ac tn0 find tnm at=1k
meas ac fcn when tnm=0 fall=1
meas ac phn find tnp when tnm=0 fall=1
let pmb = 180 + phb
let pmp = 180 + php
let pmn = 180 + phn
let fcbm = fcb/1e6
let fcpm = fcp/1e6
let fcnm = fcn/1e6
echo "buffer loop: dc gain $&tb0 dB, crossover $&fcbm MHz"
echo "buffer_pm_deg = $&pmb"
echo "p follower loop (open terminal): dc gain $&tp0 dB, crossover $&fcpm MHz"
echo "loop_pm_deg = $&pmp"
echo "n follower loop (open terminal): dc gain $&tn0 dB, crossover $&fcnm MHz"
echo "loop_pm_deg = $&pmn"
* --- D4 run 3: p driven (terminal admittance, copy to z) ------------------------------------------
alter ii1 acmag=0
alter ii2 acmag=0
alter ii3 acmag=0
alter vp4 acmag=1
ac lin 1 20k 20k
let ip4 = -i(vp4)
let zp = v(p4)/ip4
let php4 = 180/pi*cph(zp)
let yz = -i(vz4)/v(p4)
let phz = 180/pi*cph(yz)
let rzp = real(zp)/1000
let fzp = 20e3/tan(pi/180*abs(php4))/1e6
let fcz = 20e3/tan(pi/180*abs(phz))/1e6
echo "p terminal impedance at 20 kHz: $&rzp kOhm, phase $&php4 deg"
set rpn = "$&rzp"
echo "zp_phase_deg = $&php4"
echo "lag_terminal_mhz = $&fzp"
echo "lag_p_to_z_mhz = $&fcz"
* --- D4 run 4: z driven (buffer w/z, z output conductance), then n current-driven -------------------
alter vp4 acmag=0
alter vz4 acmag=1
ac lin 1 20k 20k
let hw = v(w4)/v(z4)
let phw = 180/pi*cph(hw)
let fw = 20e3/tan(pi/180*abs(phw))/1e6
let gz = real(-i(vz4)/v(z4))
let gain = mag(hw)
echo "buffer w/z at 20 kHz: gain $&gain, phase $&phw deg"
echo "lag_buffer_mhz = $&fw"
let zl = 100*gz*$rpn*1000
echo "z_loss_pct = $&zl"
alter vz4 acmag=0
alter in4 acmag=1
ac lin 1 20k 20k
let hn = i(vz4)/1
let phn4 = 180/pi*cph(hn)
let fn = 20e3/tan(pi/180*abs(phn4))/1e6
let hnm = mag(hn)
echo "n current-driven to z at 20 kHz: gain $&hnm, phase $&phn4 deg"
echo "lag_n_to_z_mhz = $&fn"
.endc
.end
