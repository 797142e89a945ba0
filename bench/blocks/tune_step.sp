tune_step: do the replica's and the SC node's held steps cross inside the code range, settled after L and H cycles?
* Three tune cells, phases from nonovl (1 MHz clock), each biased from a DAC-like source
* Ibase (1 + code/64), Ibase = 100 nA T/300.15, through 100 MOhm || 0.5 pF and 20 fF of wire. The protocol:
* en at the first rising edge (1 us), SETTLE 52 cycles at code 32 (rtl/elbiq_sar.sv), LOW 9 cycles (the trial
* code 0, 32 or 63 applied at its first edge, 53 us), HIGH 8 cycles (step = 1 from 62 us), DECIDE (step = 0
* from 70 us). Held levels are read in phi2 (clk high, 0.45 us after each rising edge): the low level at
* 62.45 us (sampled at the edge that starts HIGH), the high level at 70.45 us (the level the strobe of DECIDE
* sees).
* Csc and the hold unit are 2.5 pF cap_cmim units with 30 fF of wire, as in the macro; vrep and vsc each
* carry 2.05 pF to a 0.45 V level (the comparator's storage capacitors with the preamp in unity feedback).
* Figures: rep_step_mv_cN, sc_step_mv_cN at codes 0, 32, 63; eq_code (where the held steps are equal, by
* interpolation of ln(rep/sc) against ln(1 + code/64)); rep_kN, sc_kN (held steps after N high cycles, each
* cell, with each as a fraction of its own step after 8 cycles); zr_v, chold_v, vrf_v (levels at code 32, step
* low); per cell at 31.9 us (step low) each step sink's current over the ib pin's, their difference in %, and
* the replica sink's change since 52.9 us (the trial code's settling). Not covered: mismatch (tune_pair.sp),
* the comparator's own loading while it compares.
.param vdd=0.9
.temp 27
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $ROOT/ip/cdba.spice
.include $ROOT/ip/nonovl.spice
.include $ROOT/ip/tune.spice
VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clks vss PULSE(0 {vdd} 0.995u 10n 10n 490n 1u)
RCLK clks clk 1k
VEN ens vss PWL(0 0 1.012u 0 1.014u {vdd})
REN ens en 1k
VST sts vss PWL(0 0 62.012u 0 62.014u {vdd} 70.012u {vdd} 70.014u 0)
RST sts step 1k
XPH clk en phi1 phi2 latch vdd vss nonovl
CLAT latch vss 20f
* codes: 32 until the LOW's first edge, then the trial code
VC0 c0 0 PWL(0 32 53.012u 32 53.014u 0)
VC1 c1 0 32
VC2 c2 0 PWL(0 32 53.012u 32 53.014u 63)
BI0 vdd ib0 I = 100n*(temper+273.15)/300.15*(1 + v(c0)/64)
BI1 vdd ib1 I = 100n*(temper+273.15)/300.15*(1 + v(c1)/64)
BI2 vdd ib2 I = 100n*(temper+273.15)/300.15*(1 + v(c2)/64)
R0 ib0 vss 100Meg
R1 ib1 vss 100Meg
R2 ib2 vss 100Meg
C0 ib0 vss 0.52p
C1 ib1 vss 0.52p
C2 ib2 vss 0.52p
VCM vcm 0 0.45
XT0 ib0 phi1 phi2 step csc0 chold0 vrep0 vsc0 en vdd vss tune
XK0 csc0 vss cap_cmim w=40.8u l=40.8u
XH0 chold0 vss cap_cmim w=40.8u l=40.8u
CW0A csc0 vss 30f
CW0B chold0 vss 30f
XS0R vrep0 vcm cap_cmim w=37u l=37u
XS0S vsc0 vcm cap_cmim w=37u l=37u
XT1 ib1 phi1 phi2 step csc1 chold1 vrep1 vsc1 en vdd vss tune
XK1 csc1 vss cap_cmim w=40.8u l=40.8u
XH1 chold1 vss cap_cmim w=40.8u l=40.8u
CW1A csc1 vss 30f
CW1B chold1 vss 30f
XS1R vrep1 vcm cap_cmim w=37u l=37u
XS1S vsc1 vcm cap_cmim w=37u l=37u
XT2 ib2 phi1 phi2 step csc2 chold2 vrep2 vsc2 en vdd vss tune
XK2 csc2 vss cap_cmim w=40.8u l=40.8u
XH2 chold2 vss cap_cmim w=40.8u l=40.8u
CW2A csc2 vss 30f
CW2B chold2 vss 30f
XS2R vrep2 vcm cap_cmim w=37u l=37u
XS2S vsc2 vcm cap_cmim w=37u l=37u
* 1 TOhm from every node: the held nodes have no DC path with their switches open, and the operating
* point failed at ss_cold without it (gmin and source stepping; make crossings)
.options reltol=1e-4 method=gear rshunt=1e12
.control
set num_threads=1
save v(vrep0) v(vsc0) v(vrep1) v(vsc1) v(vrep2) v(vsc2) v(xt1.zr) v(chold1) v(xt1.vrf) v(phi1) v(xt1.sg) v(xt1.sd)
save @n.xt0.xmsna1.nsg13_lv_nmos[ids] @n.xt0.xmsnb1.nsg13_lv_nmos[ids] @n.xt0.xrbi.xmb0.nsg13_lv_nmos[ids]
save @n.xt1.xmsna1.nsg13_lv_nmos[ids] @n.xt1.xmsnb1.nsg13_lv_nmos[ids] @n.xt1.xrbi.xmb0.nsg13_lv_nmos[ids]
save @n.xt2.xmsna1.nsg13_lv_nmos[ids] @n.xt2.xmsnb1.nsg13_lv_nmos[ids] @n.xt2.xrbi.xmb0.nsg13_lv_nmos[ids]
tran 5n 70.6u 0 10n
wrdata tune_held.txt v(vsc1) v(vrep1)
meas tran r0l find v(vrep0) at=62.45u
meas tran s0l find v(vsc0) at=62.45u
meas tran r0h find v(vrep0) at=70.45u
meas tran s0h find v(vsc0) at=70.45u
meas tran r1l find v(vrep1) at=62.45u
meas tran s1l find v(vsc1) at=62.45u
meas tran r1h find v(vrep1) at=70.45u
meas tran s1h find v(vsc1) at=70.45u
meas tran r2l find v(vrep2) at=62.45u
meas tran s2l find v(vsc2) at=62.45u
meas tran r2h find v(vrep2) at=70.45u
meas tran s2h find v(vsc2) at=70.45u
meas tran zr_v find v(xt1.zr) at=61.9u
meas tran chold_v find v(chold1) at=61.9u
meas tran vrf_v find v(xt1.vrf) at=61.9u
let rep_step_mv_c0 = (r0h - r0l)*1e3
let sc_step_mv_c0 = (s0h - s0l)*1e3
let rep_step_mv_c32 = (r1h - r1l)*1e3
let sc_step_mv_c32 = (s1h - s1l)*1e3
let rep_step_mv_c63 = (r2h - r2l)*1e3
let sc_step_mv_c63 = (s2h - s2l)*1e3
print rep_step_mv_c0 sc_step_mv_c0 rep_step_mv_c32 sc_step_mv_c32 rep_step_mv_c63 sc_step_mv_c63
print zr_v chold_v vrf_v
* sink currents against the ib pin, step low (sinks on their nodes), just before each sample
meas tran sa find @n.xt0.xmsna1.nsg13_lv_nmos[ids] at=61.9u
meas tran sb find @n.xt0.xmsnb1.nsg13_lv_nmos[ids] at=61.9u
meas tran ip find @n.xt0.xrbi.xmb0.nsg13_lv_nmos[ids] at=61.9u
meas tran sa0 find @n.xt0.xmsna1.nsg13_lv_nmos[ids] at=52.9u
let ra = sa/ip
let rb = sb/ip
let dab = (sa/sb - 1)*100
let dset = (sa/sa0 - 1)*100
echo "cell 0 sink_rep_over_ib = $&ra sink_sc_over_ib = $&rb sinks_diff_pct = $&dab sink_change_pct_since_52.9us = $&dset"
meas tran sa find @n.xt1.xmsna1.nsg13_lv_nmos[ids] at=61.9u
meas tran sb find @n.xt1.xmsnb1.nsg13_lv_nmos[ids] at=61.9u
meas tran ip find @n.xt1.xrbi.xmb0.nsg13_lv_nmos[ids] at=61.9u
meas tran sa0 find @n.xt1.xmsna1.nsg13_lv_nmos[ids] at=52.9u
let ra = sa/ip
let rb = sb/ip
let dab = (sa/sb - 1)*100
let dset = (sa/sa0 - 1)*100
echo "cell 1 sink_rep_over_ib = $&ra sink_sc_over_ib = $&rb sinks_diff_pct = $&dab sink_change_pct_since_52.9us = $&dset"
meas tran sa find @n.xt2.xmsna1.nsg13_lv_nmos[ids] at=61.9u
meas tran sb find @n.xt2.xmsnb1.nsg13_lv_nmos[ids] at=61.9u
meas tran ip find @n.xt2.xrbi.xmb0.nsg13_lv_nmos[ids] at=61.9u
meas tran sa0 find @n.xt2.xmsna1.nsg13_lv_nmos[ids] at=52.9u
let ra = sa/ip
let rb = sb/ip
let dab = (sa/sb - 1)*100
let dset = (sa/sa0 - 1)*100
echo "cell 2 sink_rep_over_ib = $&ra sink_sc_over_ib = $&rb sinks_diff_pct = $&dab sink_change_pct_since_52.9us = $&dset"
let d0 = rep_step_mv_c0 - sc_step_mv_c0
let d1 = rep_step_mv_c32 - sc_step_mv_c32
let d2 = rep_step_mv_c63 - sc_step_mv_c63
* ln(rep/sc) is near linear in ln(1 + code/64): interpolate inside the bracketing pair
let l0 = ln(rep_step_mv_c0/sc_step_mv_c0)
let l1 = ln(rep_step_mv_c32/sc_step_mv_c32)
let l2 = ln(rep_step_mv_c63/sc_step_mv_c63)
let x0 = 0
let x1 = ln(1.5)
let x2 = ln(1 + 63/64)
if (d0 gt 0) and (d1 le 0)
  let xe = x0 + (x1 - x0)*l0/(l0 - l1)
  let eq_code = 64*(exp(xe) - 1)
else
  if (d1 gt 0) and (d2 le 0)
    let xe = x1 + (x2 - x1)*l1/(l1 - l2)
    let eq_code = 64*(exp(xe) - 1)
  else
    let eq_code = -1
  end
end
print eq_code
let k = 1
while k le 8
  let tk = 62.45e-6 + k*1e-6
  meas tran rk find v(vrep0) at=$&tk
  meas tran sk find v(vsc0) at=$&tk
  let rep_k = (rk - r0l)*1e3
  let sc_k = (sk - s0l)*1e3
  let rep_n = rep_k/rep_step_mv_c0
  let sc_n = sc_k/sc_step_mv_c0
  let dn = (rep_n - sc_n)*100
  echo "cell 0 cycle $&k rep_step_mv = $&rep_k sc_step_mv = $&sc_k rep_frac = $&rep_n sc_frac = $&sc_n frac_diff_pct = $&dn"
  let k = k + 1
end
let k = 1
while k le 8
  let tk = 62.45e-6 + k*1e-6
  meas tran rk find v(vrep1) at=$&tk
  meas tran sk find v(vsc1) at=$&tk
  let rep_k = (rk - r1l)*1e3
  let sc_k = (sk - s1l)*1e3
  let rep_n = rep_k/rep_step_mv_c32
  let sc_n = sc_k/sc_step_mv_c32
  let dn = (rep_n - sc_n)*100
  echo "cell 1 cycle $&k rep_step_mv = $&rep_k sc_step_mv = $&sc_k rep_frac = $&rep_n sc_frac = $&sc_n frac_diff_pct = $&dn"
  let k = k + 1
end
let k = 1
while k le 8
  let tk = 62.45e-6 + k*1e-6
  meas tran rk find v(vrep2) at=$&tk
  meas tran sk find v(vsc2) at=$&tk
  let rep_k = (rk - r2l)*1e3
  let sc_k = (sk - s2l)*1e3
  let rep_n = rep_k/rep_step_mv_c63
  let sc_n = sc_k/sc_step_mv_c63
  let dn = (rep_n - sc_n)*100
  echo "cell 2 cycle $&k rep_step_mv = $&rep_k sc_step_mv = $&sc_k rep_frac = $&rep_n sc_frac = $&sc_n frac_diff_pct = $&dn"
  let k = k + 1
end
.endc
.end
