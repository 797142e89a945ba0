tune_op: what current do the step sinks and sources of the tune cell carry, against ib/2 and ib/4, and are they saturated?
* One tune cell, biased from a DAC-like source Ibase (1 + code/64), Ibase = 100 nA T/300.15, through
* 100 MOhm || 0.5 pF; phi1 and phi2 both high (Csc and the hold unit tied to the reference: a DC path for
* chold), step low then high, codes 0, 32, 63 by a DC sweep of the code.
.param vdd=0.9
.temp 27
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $ROOT/ip/cdba.spice
.include $ROOT/ip/tune.spice
VDD vdd 0 {vdd}
VSS vss 0 0
VEN en vss {vdd}
VP1 phi1 vss {vdd}
VP2 phi2 vss {vdd}
VST step vss 0
VCODE code 0 32
BI0 vdd ib0 I = 100n*(temper+273.15)/300.15*(1 + v(code)/64)
R0 ib0 vss 100Meg
XT0 ib0 phi1 phi2 step csc0 chold0 vrep0 vsc0 en vdd vss tune
XK0 csc0 vss cap_cmim w=40.8u l=40.8u
XH0 chold0 vss cap_cmim w=40.8u l=40.8u
.control
set num_threads=1
foreach st 0 1
alter VST dc = $st
foreach c 0 32 63
alter VCODE dc = $c
op
let ibp = @n.xt0.xrbi.xmb0.nsg13_lv_nmos[ids]
let isn1 = @n.xt0.xmsna1.nsg13_lv_nmos[ids]
let isn2 = @n.xt0.xmsnb1.nsg13_lv_nmos[ids]
let isd = @n.xt0.xmsd1.nsg13_lv_nmos[ids]/12
let isp1 = @n.xt0.xmspa4.nsg13_lv_pmos[ids]
let isp2 = @n.xt0.xmspb4.nsg13_lv_pmos[ids]
let r1 = isn1/ibp
let r2 = isn2/ibp
let rp1 = isp1/ibp
let rp2 = isp2/ibp
let rd = isd/ibp
let vrfx = v(xt0.vrf)
let m12 = (isn1/isn2 - 1)*100
echo "step $st code $c ib $&ibp sink1/ib $&r1 sink2/ib $&r2 diode/ib $&rd src1/ib $&rp1 src2/ib $&rp2 sinks_diff_pct $&m12"
echo "   v(sg) $&v(xt0.sg) v(msd1) $&v(xt0.msd1) v(sn1) $&v(xt0.sn1) v(sn2) $&v(xt0.sn2) v(zr) $&v(xt0.zr) v(chold) $&v(chold0) v(vref) $&v(xt0.vref) v(vddi) $&v(xt0.vddi) v(vrf) $&vrfx"
end
end
.endc
.end
