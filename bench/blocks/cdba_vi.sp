cdba_vi: terminal V-I of one ZC-CC-CDBA (Rp, Rw, copy gain vs ib; HD2 of the p terminal at 20 kHz)
* Question: what is the p terminal's input resistance Rp, the buffer's output resistance Rw and the z copy
* gain at ib = 100, 143 and 200 nA, hence the effective (Rp + 2 Rw)/copy gain that the filter sees; and how
* large is the second harmonic of the terminal current when p is driven by a 20 kHz voltage through about
* 0 Ohm so that its current peaks at ib/4 (and ib/2)?
* Set-up: the DAC stands as a current source of ib with 100 MOhm across it, into the ib pin. p is driven by
* vp through 10 Ohm; n is idle (open, as p3/n2 in the filter); z and zc are held at the terminal's
* quiescent level V_X0 by sources through 10 Ohm (the sinks' currents are read there); w is loaded as in
* use by a second CDBA's p and n terminals (two terminals) and 50 fF of wiring.
* Measures: V_X0 = V(n) with n open. Rp = dV/dI of p at I = 0 (dc sweep of vp by +-30 mV). Copy gain =
* dI(z sink)/dI(p) on the same sweep. Rw = dV(w)/dI(w) from a +-20 nA dc sweep into w, with the load's
* two terminals (Rp each, the same cell at the same ib) removed from the parallel value. HD2: one period of
* settling, then the Fourier components at 20 and 40 kHz of i(p) over four whole periods (uniform 20 ns
* grid), HD2 = |I2|/|I1| in %. Power: supply current of the DUT alone at ib = 143 nA; parked current with
* en low. Not covered: mismatch, noise, the terminal in the filter (the thd bench), other corners than the
* one this deck is run at.
.param vdd=0.9
.temp 27
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $ROOT/ip/cdba.spice

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
* DAC stand-in for the DUT and for the load cell
iib vdd ib 143n
rib vdd ib 100Meg
iibl vddl ibl 143n
ribl vddl ibl 100Meg
ven en0 0 {vdd}
ren en0 en 1k
XD p n z zc w ib en vdd 0 cdba
* p driven through 10 Ohm
vp vpx 0 dc 0.3 sin(0.3 0 20k)
rp vpx p 10
* z and zc held at V_X0
vz vzx 0 0.3
rz vzx z 10
vzc vzcx 0 0.3
rzc vzcx zc 10
* w: test current (dc sweep only) and the load of the next stage
iw 0 w 0
cw w 0 50f
XL w w zl zcl wl ibl en vddl 0 cdba
vzl vzlx 0 0.3
rzl vzlx zl 10
vzcl vzclx 0 0.3
rzcl vzclx zcl 10
cwl wl 0 50f

.control
set num_threads=1
option reltol=1e-4 method=gear
* Scalars are kept as variables ($name), which outlive each analysis's plot.
* --- static figures at three bias currents ----------------------------------------------------------
foreach ibv 100n 143n 200n
  alter iib dc=$ibv
  alter iibl dc=$ibv
  alter vp dc=0.3
  op
  set x0 = "$&v(n)"
  alter vp dc=$x0
  alter vz dc=$x0
  alter vzc dc=$x0
  alter vzl dc=$x0
  alter vzcl dc=$x0
  let lo = $x0 - 0.03
  let hi = $x0 + 0.03
  dc vp $&lo $&hi 0.0005
  let ip = -i(vp)
  let gp = deriv(ip)
  let gz = deriv(-i(vz))/gp
  let gzc = deriv(-i(vzc))/gp
  meas dc gp0 find gp at=$x0
  meas dc cz0 find gz at=$x0
  meas dc czc0 find gzc at=$x0
  set rp = "$&gp0"
  set cz = "$&cz0"
  set czc = "$&czc0"
  alter vp dc=$x0
  dc iw -20n 20n 1n
  let gw = deriv(v(w))
  meas dc rwl find gw at=0
  let rpv = 1/$rp
  let rwv = 1/(1/rwl - 2*$rp)
  let reffk = (rpv + 2*rwv)/$cz/1000
  let rpk = rpv/1000
  let rwk = rwv/1000
  echo "at ib = $ibv: vx0 $x0 V, rp $&rpk kOhm, rw $&rwk kOhm, copy z $cz, copy zc $czc, reff $&reffk kOhm"
  if $ibv eq 143n
    set x0n = $x0
    set rpn = "$&rpv"
    echo "vx0_v = $x0"
    echo "rp_kohm = $&rpk"
    echo "rw_kohm = $&rwk"
    echo "copy_gain = $cz"
    echo "copy_gain_zc = $czc"
    echo "reff_kohm = $&reffk"
  end
  if $ibv eq 100n
    echo "rp_ib100_kohm = $&rpk"
    echo "reff_ib100_kohm = $&reffk"
  end
  if $ibv eq 200n
    echo "rp_ib200_kohm = $&rpk"
    echo "reff_ib200_kohm = $&reffk"
  end
end
* --- power and parking at 143 nA ---------------------------------------------------------------------
alter iib dc=143n
alter iibl dc=143n
alter vp dc=$x0n
alter vz dc=$x0n
alter vzc dc=$x0n
alter vzl dc=$x0n
alter vzcl dc=$x0n
op
let iddu = -i(vdd)*1e6
let pw = iddu*v(vdd)
echo "idd_ua = $&iddu"
echo "power_uw = $&pw"
set vddv = "$&v(vdd)"
* parked: en low, and the DAC parked with it (its own en), so no current is forced into the open pin
alter ven dc=0
alter iib dc=0
op
let ipark = -i(vdd)*1e9
echo "ipark_na = $&ipark"
alter ven dc=$vddv
alter iib dc=143n
* --- HD2 of the p terminal current at 20 kHz, peak ib/4 and ib/2 -------------------------------------
foreach div 4 2
  let amp = $rpn*143e-9/$div
  alter @vp[sin] = [ $x0n $&amp 20k 0 0 0 ]
  tran 20n 250u 50u 50n
  linearize i(vp)
  let ipt = -i(vp)
  let wt = 2*pi*20e3*time
  let nn = length(ipt) - 2
  let iw2 = ipt[0,nn]
  let w2 = wt[0,nn]
  let a1 = mean(iw2*cos(w2))
  let b1 = mean(iw2*sin(w2))
  let a2 = mean(iw2*cos(2*w2))
  let b2 = mean(iw2*sin(2*w2))
  let a3 = mean(iw2*cos(3*w2))
  let b3 = mean(iw2*sin(3*w2))
  let hd2 = 100*sqrt(a2*a2+b2*b2)/sqrt(a1*a1+b1*b1)
  let hd3 = 100*sqrt(a3*a3+b3*b3)/sqrt(a1*a1+b1*b1)
  let ipk = 2*sqrt(a1*a1+b1*b1)*1e9
  if $div eq 4
    echo "ipeak_na = $&ipk"
    echo "hd2_pct = $&hd2"
    echo "hd3_pct = $&hd3"
  else
    echo "ipeak_half_na = $&ipk"
    echo "hd2_half_pct = $&hd2"
    echo "hd3_half_pct = $&hd3"
  end
end
.endc
.end
