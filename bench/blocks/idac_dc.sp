idac_dc: DAC currents at codes 0, 27 and 63 with the replica on and parked, tracking, settling, start-up
* Question: does idac deliver ib4 = Ibase (1 + (code+2)/64) and ib1..ib3 = Ibase (1 + code/64) from the PTAT
* reference, with ib1/ib4 = (64+code)/(66+code), settle to 1% within 3 us, start from a supply ramp and keep
* its currents with the pin at 0.5 V?
* Outside world: supply ramp 0 -> vdd in 10 us; iref: a PTAT sink 100 nA T/300.15 K that ramps with the
* supply, in parallel with its 100 MOhm || 0.5 pF output impedance; bits and en: ideal PWL levels with
* 10 ns edges through 1 kOhm into the project's drv buffers, as in the chip.
* Loads: each ib pin into the CDBA's bias diode (sg13_lv_nmos w=4u l=100u to vss) plus 50 fF of estimated
* wire. A second idac, identical and driven by the same bits, has its four pins held at 0.5 V through
* 1 kOhm: the compliance check at the top of the pin's range.
* Sequence (20 us a state after 40 us for start-up; currents read 1 us before each state ends):
*   0-40 us code 0 en 1 | 40 code 27 en 1 | 60 code 63 en 1 | 80 code 63 en 0 | 100 code 0 en 0
*   120 code 27 en 0 | 140-160 code 27 en 1
* Settling (1% of the state's final value, from the input edge): ib1 at 40 (0 -> 27), 60 (27 -> 63) and
* 100 us (63 -> 0); ib4 at 140 us (en 0 -> 1). Start-up: ib1 within 1% of its value at 39 us.
* Power: the DAC's own = vdd x (idac supply current - the four delivered currents), i.e. the reference
* diode, the dumped bit currents and the parked ib4; the delivered currents belong to the CDBAs' budget
* and are printed beside it. Not covered here: mismatch (run with the kit's mos_tt_mismatch section and
* several instances), noise.
.param vdd=0.9
.temp 27
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $ROOT/ip/idac.spice
.include $ROOT/ip/drv.spice

* supplies: the DAC alone on VDDA (its power), the drivers and the compliance copy on VDDL
VDDA vdda 0 PWL(0 0 10u {vdd})
VDDL vddl 0 PWL(0 0 10u {vdd})
VSS vss 0 0

* PTAT reference sink, ramping with the supply; VMR measures the ideal sink alone
BREF irx vss I = 100n*(temper+273.15)/300.15*min(time/10u, 1)
VMR iref irx 0
RREF iref vss 100MEG
CREF iref vss 0.5p
BREF2 iref2 vss I = 100n*(temper+273.15)/300.15*min(time/10u, 1)
RREF2 iref2 vss 100MEG
CREF2 iref2 vss 0.5p

* logic: code 0 (0-40 us), 27 = 011011 (40-60), 63 (60-100), 0 (100-120), 27 (120-160); en low 80-140 us
VB0 lb0 vss PWL(0 0 40u 0 40.01u {vdd} 100u {vdd} 100.01u 0 120u 0 120.01u {vdd})
VB1 lb1 vss PWL(0 0 40u 0 40.01u {vdd} 100u {vdd} 100.01u 0 120u 0 120.01u {vdd})
VB2 lb2 vss PWL(0 0 60u 0 60.01u {vdd} 100u {vdd} 100.01u 0)
VB3 lb3 vss PWL(0 0 40u 0 40.01u {vdd} 100u {vdd} 100.01u 0 120u 0 120.01u {vdd})
VB4 lb4 vss PWL(0 0 40u 0 40.01u {vdd} 100u {vdd} 100.01u 0 120u 0 120.01u {vdd})
VB5 lb5 vss PWL(0 0 60u 0 60.01u {vdd} 100u {vdd} 100.01u 0)
VEN len vss PWL(0 0 10u {vdd} 80u {vdd} 80.01u 0 140u 0 140.01u {vdd})
RB0 lb0 a0 1k
RB1 lb1 a1 1k
RB2 lb2 a2 1k
RB3 lb3 a3 1k
RB4 lb4 a4 1k
RB5 lb5 a5 1k
REN len aen 1k
XD0 a0 b0 vddl vss drv
XD1 a1 b1 vddl vss drv
XD2 a2 b2 vddl vss drv
XD3 a3 b3 vddl vss drv
XD4 a4 b4 vddl vss drv
XD5 a5 b5 vddl vss drv
XDE aen en vddl vss drv

* the DAC under test
XDAC iref b0 b1 b2 b3 b4 b5 ib1 ib2 ib3 ib4 en vdda vss idac
* loads: the CDBA's bias diode, through an ammeter; 50 fF estimated wire at each pin
VM1 ib1 l1 0
VM2 ib2 l2 0
VM3 ib3 l3 0
VM4 ib4 l4 0
XL1 l1 l1 vss vss sg13_lv_nmos w=4u l=100u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XL2 l2 l2 vss vss sg13_lv_nmos w=4u l=100u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XL3 l3 l3 vss vss sg13_lv_nmos w=4u l=100u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XL4 l4 l4 vss vss sg13_lv_nmos w=4u l=100u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
CW1 ib1 vss 50f
CW2 ib2 vss 50f
CW3 ib3 vss 50f
CW4 ib4 vss 50f

* compliance copy: pins held at 0.5 V through 1 kOhm
XDAC2 iref2 b0 b1 b2 b3 b4 b5 ic1 ic2 ic3 ic4 en vddl vss idac
RC1 ic1 c1 1k
RC2 ic2 c2 1k
RC3 ic3 c3 1k
RC4 ic4 c4 1k
VC1 c1 vss 0.5
VC2 c2 vss 0.5
VC3 c3 vss 0.5
VC4 c4 vss 0.5

.options reltol=1e-4 method=gear
.control
set num_threads=1
save i(vm1) i(vm2) i(vm3) i(vm4) i(vmr) i(vdda) i(vc1) i(vc4) v(ib1) v(ib4) v(iref) v(vdda)
tran 20n 160u 0 50n
let i1 = i(vm1)*1e9
let i2 = i(vm2)*1e9
let i3 = i(vm3)*1e9
let i4 = i(vm4)*1e9
let ir = i(vmr)*1e9
let idd = -i(vdda)*1e9
* --- currents in each state (nA) and tracking against (64+code)/(66+code)
meas tran iref_na find ir at=39u
meas tran ib1_c0_na find i1 at=39u
meas tran ib2_c0_na find i2 at=39u
meas tran ib3_c0_na find i3 at=39u
meas tran ib4_c0_na find i4 at=39u
meas tran ib1_c27_na find i1 at=59u
meas tran ib2_c27_na find i2 at=59u
meas tran ib3_c27_na find i3 at=59u
meas tran ib4_c27_na find i4 at=59u
meas tran ib1_c63_na find i1 at=79u
meas tran ib2_c63_na find i2 at=79u
meas tran ib3_c63_na find i3 at=79u
meas tran ib4_c63_na find i4 at=79u
meas tran ib1_c63_off_na find i1 at=99u
meas tran ib4_c63_off_na find i4 at=99u
meas tran ib1_c0_off_na find i1 at=119u
meas tran ib4_c0_off_na find i4 at=119u
meas tran ib1_c27_off_na find i1 at=139u
meas tran ib4_c27_off_na find i4 at=139u
meas tran ib1_c27_on_na find i1 at=159u
meas tran ib4_c27_on_na find i4 at=159u
meas tran vib1_c63 find v(ib1) at=79u
meas tran vib4_c0 find v(ib4) at=39u
* Ibase against the ideal PTAT sink alone; the pin's 100 MOhm draws v(iref)/100 MOhm more (printed)
meas tran viref find v(iref) at=39u
let ileak_pct = 100*viref/100e6/(iref_na*1e-9)
let ibase_err_pct = 100*(ib4_c0_na/iref_na - 1)
let ratio_c0 = ib1_c0_na/ib4_c0_na
let ratio_c27 = ib1_c27_na/ib4_c27_na
let ratio_c63 = ib1_c63_na/ib4_c63_na
let ratio_err_c0_pct = 100*(ratio_c0/(64/66) - 1)
let ratio_err_c27_pct = 100*(ratio_c27/(91/93) - 1)
let ratio_err_c63_pct = 100*(ratio_c63/(127/129) - 1)
let gain_err_c63_pct = 100*(ib4_c63_na/ib4_c0_na/(127/64) - 1)
let gain_err_c27_pct = 100*(ib4_c27_na/ib4_c0_na/(91/64) - 1)
print iref_na ibase_err_pct ileak_pct
print ib1_c0_na ib2_c0_na ib3_c0_na ib4_c0_na ratio_c0 ratio_err_c0_pct
print ib1_c27_na ib2_c27_na ib3_c27_na ib4_c27_na ratio_c27 ratio_err_c27_pct
print ib1_c63_na ib2_c63_na ib3_c63_na ib4_c63_na ratio_c63 ratio_err_c63_pct
print gain_err_c27_pct gain_err_c63_pct
print ib1_c63_off_na ib4_c63_off_na ib1_c0_off_na ib4_c0_off_na ib1_c27_off_na ib4_c27_off_na
print ib1_c27_on_na ib4_c27_on_na vib1_c63 vib4_c0
* --- compliance: currents with the pins at 0.5 V against the diode-loaded copy (code 63, en 1)
meas tran ic1_c63 find i(vc1) at=79u
meas tran ic4_c0 find i(vc4) at=39u
let compl_ib1_c63_pct = 100*(ic1_c63*1e9/ib1_c63_na - 1)
let compl_ib4_c0_pct = 100*(ic4_c0*1e9/ib4_c0_na - 1)
print compl_ib1_c63_pct compl_ib4_c0_pct
* --- settling to 1%: the last time the current is outside +-1% of the state's final value, after the edge
let m1 = (abs(i1 - ib1_c27_na) gt 0.01*ib1_c27_na) * (time ge 40u) * (time le 59u)
let settle_0_27_us = vecmax(time*m1)*1e6 - 40
let m2 = (abs(i1 - ib1_c63_na) gt 0.01*ib1_c63_na) * (time ge 60u) * (time le 79u)
let settle_27_63_us = vecmax(time*m2)*1e6 - 60
let m3 = (abs(i1 - ib1_c0_off_na) gt 0.01*ib1_c0_off_na) * (time ge 100u) * (time le 119u)
let settle_63_0_us = vecmax(time*m3)*1e6 - 100
let m4 = (abs(i4 - ib4_c27_on_na) gt 0.01*ib4_c27_on_na) * (time ge 140u) * (time le 159u)
let settle_en_us = vecmax(time*m4)*1e6 - 140
let m5 = (abs(i1 - ib1_c0_na) gt 0.01*ib1_c0_na) * (time le 39u)
let startup_us = vecmax(time*m5)*1e6
print settle_0_27_us settle_27_63_us settle_63_0_us settle_en_us startup_us
* --- power (uW): the DAC's own branches, and the delivered currents for reference
meas tran vsup find v(vdda) at=59u
meas tran idd_c27 avg idd from=50u to=59u
let power_own_uw = (idd_c27 - ib1_c27_na - ib2_c27_na - ib3_c27_na - ib4_c27_na)*1e-9*vsup*1e6
let power_delivered_uw = (ib1_c27_na + ib2_c27_na + ib3_c27_na + ib4_c27_na)*1e-9*vsup*1e6
meas tran idd_parked avg idd from=130u to=139u
let power_own_parked_uw = (idd_parked - 3*ib1_c27_off_na - ib4_c27_off_na)*1e-9*vsup*1e6
print power_own_uw power_delivered_uw power_own_parked_uw
.endc
.end
