tune_seq: where does the tune cell with its comparator balance, taken through the whole calibration's own trial codes?
* The tune cell, phase generator and comparator as in comp_tran.sp, with az and step on the SAR's schedule for
* six bits (SETTLE from 1 us, then LOW 9, HIGH 8, DECIDE 1 cycles a bit). The bias is a DAC-like source
* Ibase T/300.15 (1 + (code + 2)/64.5) behind 100 MOhm || 0.52 pF, Ibase the DAC's own at the corner (idac_dc:
* 107.9 nA at tt, 105.3 at ss_cold, 111.2 at ff_hot); the code steps through the trial codes that the whole
* calibration took at the corner (make decisions: tt 32 16 24 28 30 29, ss_cold 32 48 56 52 54 53, ff_hot
* 32 16 8 12 10 9), chosen by the supply. Csc and the hold unit are 2.5 pF units, Csc with cwcsc of wire
* (default 30 fF), the hold unit with 30 fF.
* Prints per bit, as the cal bench does: x_uv, the held change of vrep - vsc from az's fall to just before
* the strobe (positive: current too small, the bit is kept), each side's held step, the last LOW cycle's
* drift of the first rank's difference, and cmp. The balance code is read between the trial codes whose x
* change sign. Not covered: the DAC's own dynamics, the extracted array's wiring, mismatch.
.param vdd=0.9
.temp 27
.param cwcsc=30f
.param ss={vdd < 0.875} ff={vdd > 0.95}
.param c5=32
.param c4={ss ? 48 : 16}
.param c3={ss ? 56 : (ff ? 8 : 24)}
.param c2={ss ? 52 : (ff ? 12 : 28)}
.param c1={ss ? 54 : (ff ? 10 : 30)}
.param c0={ss ? 53 : (ff ? 9 : 29)}
.param ibase={ss ? 105.3n : (ff ? 111.2n : 107.9n)}
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $ROOT/ip/cdba.spice
.include $ROOT/ip/nonovl.spice
.include $ROOT/ip/tune.spice
.include $ROOT/ip/preamp.spice
.include $ROOT/ip/strongarm.spice
.include $ROOT/ip/comp.spice
VDD vdd 0 {vdd}
VSS vss 0 0
.include $ROOT/bench/clk_1mhz.inc
* en from the edge at 1 us; az high from 1 us to the end of LOW of each bit; step high in HIGH
* bit k: LOW ends at 22 + 18 k us, HIGH 22 + 18 k to 30 + 18 k, DECIDE 30 + 18 k to 31 + 18 k
VEN ens 0 pwl(0 0 1.010u 0 1.012u {vdd})
REN ens en 1k
VAZ azs 0 pwl(0 0 1.010u 0 1.012u {vdd} 22.010u {vdd} 22.012u 0 31.010u 0 31.012u {vdd} 40.010u {vdd} 40.012u 0 49.010u 0 49.012u {vdd} 58.010u {vdd} 58.012u 0 67.010u 0 67.012u {vdd} 76.010u {vdd} 76.012u 0 85.010u 0 85.012u {vdd} 94.010u {vdd} 94.012u 0 103.010u 0 103.012u {vdd} 112.010u {vdd} 112.012u 0 121.010u 0 121.012u {vdd})
RAZ azs az 1k
VST sts 0 pwl(0 0 22.010u 0 22.012u {vdd} 30.010u {vdd} 30.012u 0 40.010u 0 40.012u {vdd} 48.010u {vdd} 48.012u 0 58.010u 0 58.012u {vdd} 66.010u {vdd} 66.012u 0 76.010u 0 76.012u {vdd} 84.010u {vdd} 84.012u 0 94.010u 0 94.012u {vdd} 102.010u {vdd} 102.012u 0 112.010u 0 112.012u {vdd} 120.010u {vdd} 120.012u 0)
RST sts step 1k
* DAC-law current through the trial codes, 1/64.5 of Ibase a code (idac_dc at each corner), with ib4's two
* always-on units
VCC cc 0 pwl(0 {c5} 31.010u {c5} 31.012u {c4} 49.010u {c4} 49.012u {c3} 67.010u {c3} 67.012u {c2} 85.010u {c2} 85.012u {c1} 103.010u {c1} 103.012u {c0})
BIB vdd ib I = {ibase}*(temper+273.15)/300.15*(1 + (v(cc) + 2)/64.5)
RIB ib vss 100Meg
CIB ib vss 0.52p
XPH clk en phi1 phi2 latch vdd vss nonovl
XT ib phi1 phi2 step csc chold vrep vsc en vdd vss tune
XK csc vss cap_cmim w=40.8u l=40.8u
XH chold vss cap_cmim w=40.8u l=40.8u
CWA csc vss {cwcsc}
CWB chold vss 30f
CWR vrep vss 10f
CWS vsc vss 10f
XC vrep vsc az step latch en cmp vdd vss comp
CCMP cmp vss 5f
.options reltol=1e-4 method=gear
.control
set num_threads=1
save v(cc) v(vrep) v(vsc) v(cmp) v(az) v(xt.zr) v(chold) v(xt.vr1) v(xt.vs1)
tran 5n 120.8u 0 10n
let k = 0
while k < 6
  let ta = 22.01e-6 + 18e-6*k
  let ts = 30.45e-6 + 18e-6*k
  let tr = 30.99e-6 + 18e-6*k
  let tl = 21.99e-6 + 18e-6*k
  let tl2 = 20.99e-6 + 18e-6*k
  meas tran ra find v(vrep) at=$&ta
  meas tran sa find v(vsc) at=$&ta
  meas tran rs find v(vrep) at=$&ts
  meas tran ss find v(vsc) at=$&ts
  meas tran r1a find v(xt.vr1) at=$&tl
  meas tran s1a find v(xt.vs1) at=$&tl
  meas tran r1b find v(xt.vr1) at=$&tl2
  meas tran s1b find v(xt.vs1) at=$&tl2
  meas tran vc find v(cmp) at=$&tr
  meas tran cd find v(cc) at=$&ts
  let xuv = ((rs - ra) - (ss - sa))*1e6
  let ruv = (rs - ra)*1e6
  let suv = (ss - sa)*1e6
  let driftuv = ((r1a - r1b) - (s1a - s1b))*1e6
  let bitno = 5 - k
  echo "bit $&bitno code $&cd x_uv $&xuv rep_uv $&ruv sc_uv $&suv lastlow_drift_uv $&driftuv cmp $&vc"
  let k = k + 1
end
.endc
.end
