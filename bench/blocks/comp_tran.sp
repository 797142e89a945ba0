comp_tran: ELBIQ comparator, az phase then decisions at +-0.2, +-1, +-5 mV; az loop phase margin; power
* Question: does comp decide V(inp) > V(inn) correctly for a difference of 0.2 mV after its az phase, with
* what residual offset, loop phase margin and power (on, parked)?
* Stimulus (the calibration's own pattern, 1 MHz): en = 1 from 0.5 us; per decision az = 1 for 14 us (inputs
* at the low level 0.45 V), then az = 0 and both inputs step by 20 mV (the replica and SC steps) plus and
* minus d/2 for 12 us; the strobe `latch` fires 0.6..0.8 us into every cycle (inside phi2), the comparator
* gates it with az; out is read at the end of the 12th cycle, where the SAR reads it. d = +0.2, -0.2, +1,
* -1, +5, -5 mV. Inputs come from ideal sources through 10 kOhm into 2.5 pF hold capacitors (the T/H
* outputs); logic from ideal pulses with 5 ns edges through 1 kOhm. After the last decision en = 0 (parked).
* Figures: out_* (1 = inp above inn), errors (wrong decisions), resolution_mv (smallest |d| above which every
* decision is right; 99 = none), offset_uv (residual input offset before the latch, from the preamp's outputs at the last
* strobe of the +-0.2 mV decisions: d (Vo+ + Vo-)/(Vo+ - Vo-)), gain_tran (preamp gain, same samples),
* loop_pm_deg / loop_gain_db / loop_ugf_mhz (az loop, Middlebrook voltage and current injection at the
* feedback port of two preamp copies with floating 2.5 pF-held inputs, the worst source), power_on_uw
* (average over the decisions), i_park_na (en = 0). Mismatch: eight comparators with the kit's mismatch
* models decide +-0.2 mV; mc_errors and mc_offset_uv (per sample) are printed. The draw is not seeded (a new
* set each run). The control block writes that circuit to comp_mc.cir in the run folder and sources it.
* Not covered: noise (devices are silent in transient), input common modes other than 0.45 V, the real
* phase generator's edges.
.param vdd=0.9
.temp 27
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $ROOT/ip/preamp.spice
.include $ROOT/ip/strongarm.spice
.include $ROOT/ip/comp.spice
vdd vdd 0 {vdd}
* --- the comparator under test
vsp sp 0 pwl(0u 0.450000 16u 0.450000 16.3u 0.470100 28u 0.470100 28.3u 0.450000 42u 0.450000 42.3u 0.469900 54u 0.469900 54.3u 0.450000 68u 0.450000 68.3u 0.470500 80u 0.470500 80.3u 0.450000 94u 0.450000 94.3u 0.469500 106u 0.469500 106.3u 0.450000 120u 0.450000 120.3u 0.472500 132u 0.472500 132.3u 0.450000 146u 0.450000 146.3u 0.467500 158u 0.467500 158.3u 0.450000)
vsn sn 0 pwl(0u 0.450000 16u 0.450000 16.3u 0.469900 28u 0.469900 28.3u 0.450000 42u 0.450000 42.3u 0.470100 54u 0.470100 54.3u 0.450000 68u 0.450000 68.3u 0.469500 80u 0.469500 80.3u 0.450000 94u 0.450000 94.3u 0.470500 106u 0.470500 106.3u 0.450000 120u 0.450000 120.3u 0.467500 132u 0.467500 132.3u 0.450000 146u 0.450000 146.3u 0.472500 158u 0.472500 158.3u 0.450000)
rsp sp inp 10k
rsn sn inn 10k
chp inp 0 2.5p
chn inn 0 2.5p
vaz az0 0 pwl(0u {vdd*1} 16u {vdd*1} 16.005u {vdd*0} 28u {vdd*0} 28.005u {vdd*1} 42u {vdd*1} 42.005u {vdd*0} 54u {vdd*0} 54.005u {vdd*1} 68u {vdd*1} 68.005u {vdd*0} 80u {vdd*0} 80.005u {vdd*1} 94u {vdd*1} 94.005u {vdd*0} 106u {vdd*0} 106.005u {vdd*1} 120u {vdd*1} 120.005u {vdd*0} 132u {vdd*0} 132.005u {vdd*1} 146u {vdd*1} 146.005u {vdd*0})
raz az0 az 1k
vlat lat0 0 pulse(0 {vdd} 0.6u 5n 5n 0.2u 1u)
rlat lat0 latch 1k
ven en0 0 pwl(0 0 0.5u 0 0.505u {vdd} 158.0u {vdd} 158.005u 0)
ren en0 en 1k
XC inp inn az latch en out vdd 0 comp
* temperature monitor (hands the corner's temperature to the mismatch run below)
btmon tmon 0 v=temper
rtmon tmon 0 1meg
* load: the SAR's input (a logic gate) and wire
cout out 0 5f
* --- az loop gain: two preamp copies held in az, inputs floating on 2.5 pF hold capacitors
vdl vdl 0 {vdd}
vazl azl 0 {vdd}
vcml vcml 0 0.45
rl1p l1p vcml 100meg
rl1n l1n vcml 100meg
cl1p l1p 0 2.5p
cl1n l1n 0 2.5p
rl2p l2p vcml 100meg
rl2n l2n vcml 100meg
cl2p l2p 0 2.5p
cl2n l2n 0 2.5p
* copy 1: differential voltage injection in series between the outputs and the feedback inputs
XL1 l1p l1n f1p f1n o1p o1n azl vdl vdl 0 preamp
VINJP f1p o1n dc 0 ac 0.5
VINJN f1n o1p dc 0 ac -0.5
* copy 2: differential current injection at the same point, currents read on both sides
XL2 l2p l2n f2p f2n o2p o2n azl vdl vdl 0 preamp
VMSP ap o2n 0
VMLP ap f2p 0
VMSN an o2p 0
VMLN an f2n 0
IINJP 0 ap dc 0 ac 0.5
IINJN an 0 dc 0 ac 0.5
* the StrongARM's input gates as the outputs' load
cg1p o1p 0 10f
cg1n o1n 0 10f
cg2p o2p 0 10f
cg2n o2n 0 10f
.option reltol=1e-4 method=gear abstol=1e-14 chgtol=1e-16
.control
set num_threads=1
* az loop: Tv = -v(return)/v(drive), Ti = i(into the amplifier)/i(into the feedback port),
* T = (Tv Ti - 1)/(Tv + Ti + 2) (Middlebrook); the margin is read where |T| = 1.
ac dec 20 100 1g
let tv = -(v(o1n)-v(o1p))/(v(f1p)-v(f1n))
let ti = (i(vmsp)-i(vmsn))/(i(vmlp)-i(vmln))
let tl = (tv*ti-1)/(tv+ti+2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac loop_gain_db find tdb at=100
meas ac ugf_hz when tdb=0
meas ac ph_ugf find tph when tdb=0
let loop_pm_deg = 180 + ph_ugf
let loop_ugf_mhz = ugf_hz/1e6
print loop_pm_deg loop_ugf_mhz
* decisions
save v(out) v(xc.outp) v(xc.outn) i(vdd) v(inp) v(inn) v(vdd) v(tmon)
tran 10n 170.0u 0 5n
let vpre = v(xc.outp) - v(xc.outn)
meas tran out_p0u2 find v(out) at=27.95u
meas tran vo_p0u2 find vpre at=27.55u
meas tran out_m0u2 find v(out) at=53.95u
meas tran vo_m0u2 find vpre at=53.55u
meas tran out_p1 find v(out) at=79.95u
meas tran vo_p1 find vpre at=79.55u
meas tran out_m1 find v(out) at=105.95u
meas tran vo_m1 find vpre at=105.55u
meas tran out_p5 find v(out) at=131.95u
meas tran vo_p5 find vpre at=131.55u
meas tran out_m5 find v(out) at=157.95u
meas tran vo_m5 find vpre at=157.55u
let half = 0.5*v(vdd)[0]
let e1 = (out_p0u2 lt half) + (out_m0u2 gt half)
let e2 = (out_p1 lt half) + (out_m1 gt half)
let e3 = (out_p5 lt half) + (out_m5 gt half)
let errors = e1 + e2 + e3
let resolution_mv = 0.2*(e1 eq 0)*(e2 eq 0)*(e3 eq 0) + 1*(e1 gt 0)*(e2 eq 0)*(e3 eq 0) + 5*(e2 gt 0)*(e3 eq 0) + 99*(e3 gt 0)
let offset_uv = 200*(vo_p0u2 + vo_m0u2)/(vo_p0u2 - vo_m0u2)
let gain_tran = (vo_p0u2 - vo_m0u2)/0.4e-3
print errors resolution_mv offset_uv gain_tran
* supply current of the comparator alone: the two loop copies draw from their own vdl
meas tran i_on avg i(vdd) from=2u to=158.0u
meas tran i_off avg i(vdd) from=160.0u to=170.0u
let power_on_uw = -i_on*v(vdd)[0]*1e6
let i_park_na = -i_off*1e9
print power_on_uw i_park_na
* --- mismatch: the same pattern (+0.2 then -0.2 mV) into eight comparators under the kit's mismatch models
let tempv = v(tmon)[0]
let vddv = v(vdd)[0]
echo "comp_mc: eight comparators with mismatch" > comp_mc.cir
echo ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch" >> comp_mc.cir
echo ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ" >> comp_mc.cir
echo ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ" >> comp_mc.cir
echo ".include $ROOT/ip/preamp.spice" >> comp_mc.cir
echo ".include $ROOT/ip/strongarm.spice" >> comp_mc.cir
echo ".include $ROOT/ip/comp.spice" >> comp_mc.cir
echo ".temp $&tempv" >> comp_mc.cir
echo "vdd vdd 0 $&vddv" >> comp_mc.cir
echo "vsp sp 0 pwl(0u 0.450000 16u 0.450000 16.3u 0.470100 28u 0.470100 28.3u 0.450000 42u 0.450000 42.3u 0.469900 54u 0.469900 54.3u 0.450000)" >> comp_mc.cir
echo "vsn sn 0 pwl(0u 0.450000 16u 0.450000 16.3u 0.469900 28u 0.469900 28.3u 0.450000 42u 0.450000 42.3u 0.470100 54u 0.470100 54.3u 0.450000)" >> comp_mc.cir
echo "vaz az0 0 pwl(0u $&vddv 16u $&vddv 16.005u 0 28u 0 28.005u $&vddv 42u $&vddv 42.005u 0)" >> comp_mc.cir
echo "raz az0 az 1k" >> comp_mc.cir
echo "vlat lat0 0 pulse(0 $&vddv 0.6u 5n 5n 0.2u 1u)" >> comp_mc.cir
echo "rlat lat0 latch 1k" >> comp_mc.cir
echo "ven en0 0 pwl(0 0 0.5u 0 0.505u $&vddv)" >> comp_mc.cir
echo "ren en0 en 1k" >> comp_mc.cir
echo "rsp0 sp ip0 10k" >> comp_mc.cir
echo "rsn0 sn in0 10k" >> comp_mc.cir
echo "chp0 ip0 0 2.5p" >> comp_mc.cir
echo "chn0 in0 0 2.5p" >> comp_mc.cir
echo "XM0 ip0 in0 az latch en out0 vdd 0 comp" >> comp_mc.cir
echo "cout0 out0 0 5f" >> comp_mc.cir
echo "rsp1 sp ip1 10k" >> comp_mc.cir
echo "rsn1 sn in1 10k" >> comp_mc.cir
echo "chp1 ip1 0 2.5p" >> comp_mc.cir
echo "chn1 in1 0 2.5p" >> comp_mc.cir
echo "XM1 ip1 in1 az latch en out1 vdd 0 comp" >> comp_mc.cir
echo "cout1 out1 0 5f" >> comp_mc.cir
echo "rsp2 sp ip2 10k" >> comp_mc.cir
echo "rsn2 sn in2 10k" >> comp_mc.cir
echo "chp2 ip2 0 2.5p" >> comp_mc.cir
echo "chn2 in2 0 2.5p" >> comp_mc.cir
echo "XM2 ip2 in2 az latch en out2 vdd 0 comp" >> comp_mc.cir
echo "cout2 out2 0 5f" >> comp_mc.cir
echo "rsp3 sp ip3 10k" >> comp_mc.cir
echo "rsn3 sn in3 10k" >> comp_mc.cir
echo "chp3 ip3 0 2.5p" >> comp_mc.cir
echo "chn3 in3 0 2.5p" >> comp_mc.cir
echo "XM3 ip3 in3 az latch en out3 vdd 0 comp" >> comp_mc.cir
echo "cout3 out3 0 5f" >> comp_mc.cir
echo "rsp4 sp ip4 10k" >> comp_mc.cir
echo "rsn4 sn in4 10k" >> comp_mc.cir
echo "chp4 ip4 0 2.5p" >> comp_mc.cir
echo "chn4 in4 0 2.5p" >> comp_mc.cir
echo "XM4 ip4 in4 az latch en out4 vdd 0 comp" >> comp_mc.cir
echo "cout4 out4 0 5f" >> comp_mc.cir
echo "rsp5 sp ip5 10k" >> comp_mc.cir
echo "rsn5 sn in5 10k" >> comp_mc.cir
echo "chp5 ip5 0 2.5p" >> comp_mc.cir
echo "chn5 in5 0 2.5p" >> comp_mc.cir
echo "XM5 ip5 in5 az latch en out5 vdd 0 comp" >> comp_mc.cir
echo "cout5 out5 0 5f" >> comp_mc.cir
echo "rsp6 sp ip6 10k" >> comp_mc.cir
echo "rsn6 sn in6 10k" >> comp_mc.cir
echo "chp6 ip6 0 2.5p" >> comp_mc.cir
echo "chn6 in6 0 2.5p" >> comp_mc.cir
echo "XM6 ip6 in6 az latch en out6 vdd 0 comp" >> comp_mc.cir
echo "cout6 out6 0 5f" >> comp_mc.cir
echo "rsp7 sp ip7 10k" >> comp_mc.cir
echo "rsn7 sn in7 10k" >> comp_mc.cir
echo "chp7 ip7 0 2.5p" >> comp_mc.cir
echo "chn7 in7 0 2.5p" >> comp_mc.cir
echo "XM7 ip7 in7 az latch en out7 vdd 0 comp" >> comp_mc.cir
echo "cout7 out7 0 5f" >> comp_mc.cir
echo ".option reltol=1e-4 method=gear abstol=1e-14 chgtol=1e-16" >> comp_mc.cir
echo ".end" >> comp_mc.cir
source comp_mc.cir
save v(out0) v(xm0.outp) v(xm0.outn) v(out1) v(xm1.outp) v(xm1.outn) v(out2) v(xm2.outp) v(xm2.outn) v(out3) v(xm3.outp) v(xm3.outn) v(out4) v(xm4.outp) v(xm4.outn) v(out5) v(xm5.outp) v(xm5.outn) v(out6) v(xm6.outp) v(xm6.outn) v(out7) v(xm7.outp) v(xm7.outn) v(vdd)
tran 10n 54.0u 0 5n
let halfm = 0.5*v(vdd)[0]
let mc_errors = 0
let vp0 = v(xm0.outp) - v(xm0.outn)
meas tran a0 find vp0 at=27.55u
meas tran b0 find vp0 at=53.55u
meas tran oa0 find v(out0) at=27.95u
meas tran ob0 find v(out0) at=53.95u
let mc_offset_uv = 200*(a0 + b0)/(a0 - b0)
print mc_offset_uv
let mc_errors = mc_errors + (oa0 lt halfm) + (ob0 gt halfm)
let vp1 = v(xm1.outp) - v(xm1.outn)
meas tran a1 find vp1 at=27.55u
meas tran b1 find vp1 at=53.55u
meas tran oa1 find v(out1) at=27.95u
meas tran ob1 find v(out1) at=53.95u
let mc_offset_uv = 200*(a1 + b1)/(a1 - b1)
print mc_offset_uv
let mc_errors = mc_errors + (oa1 lt halfm) + (ob1 gt halfm)
let vp2 = v(xm2.outp) - v(xm2.outn)
meas tran a2 find vp2 at=27.55u
meas tran b2 find vp2 at=53.55u
meas tran oa2 find v(out2) at=27.95u
meas tran ob2 find v(out2) at=53.95u
let mc_offset_uv = 200*(a2 + b2)/(a2 - b2)
print mc_offset_uv
let mc_errors = mc_errors + (oa2 lt halfm) + (ob2 gt halfm)
let vp3 = v(xm3.outp) - v(xm3.outn)
meas tran a3 find vp3 at=27.55u
meas tran b3 find vp3 at=53.55u
meas tran oa3 find v(out3) at=27.95u
meas tran ob3 find v(out3) at=53.95u
let mc_offset_uv = 200*(a3 + b3)/(a3 - b3)
print mc_offset_uv
let mc_errors = mc_errors + (oa3 lt halfm) + (ob3 gt halfm)
let vp4 = v(xm4.outp) - v(xm4.outn)
meas tran a4 find vp4 at=27.55u
meas tran b4 find vp4 at=53.55u
meas tran oa4 find v(out4) at=27.95u
meas tran ob4 find v(out4) at=53.95u
let mc_offset_uv = 200*(a4 + b4)/(a4 - b4)
print mc_offset_uv
let mc_errors = mc_errors + (oa4 lt halfm) + (ob4 gt halfm)
let vp5 = v(xm5.outp) - v(xm5.outn)
meas tran a5 find vp5 at=27.55u
meas tran b5 find vp5 at=53.55u
meas tran oa5 find v(out5) at=27.95u
meas tran ob5 find v(out5) at=53.95u
let mc_offset_uv = 200*(a5 + b5)/(a5 - b5)
print mc_offset_uv
let mc_errors = mc_errors + (oa5 lt halfm) + (ob5 gt halfm)
let vp6 = v(xm6.outp) - v(xm6.outn)
meas tran a6 find vp6 at=27.55u
meas tran b6 find vp6 at=53.55u
meas tran oa6 find v(out6) at=27.95u
meas tran ob6 find v(out6) at=53.95u
let mc_offset_uv = 200*(a6 + b6)/(a6 - b6)
print mc_offset_uv
let mc_errors = mc_errors + (oa6 lt halfm) + (ob6 gt halfm)
let vp7 = v(xm7.outp) - v(xm7.outn)
meas tran a7 find vp7 at=27.55u
meas tran b7 find vp7 at=53.55u
meas tran oa7 find v(out7) at=27.95u
meas tran ob7 find v(out7) at=53.95u
let mc_offset_uv = 200*(a7 + b7)/(a7 - b7)
print mc_offset_uv
let mc_errors = mc_errors + (oa7 lt halfm) + (ob7 gt halfm)
print mc_errors
.endc
.end
