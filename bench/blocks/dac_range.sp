dac_range: with the code forced, at which code does the replica's resistance at its z node equal 1/(f_clk Csc)?
* Question: the calibration keeps a bit while the replica's resistance is above the switched-capacitor
* resistor's Rsc = 1/(f_clk Csc); at which code does the replica, biased by the DAC's ib4 from the PTAT
* reference, reach Rsc at this deck's corner, and does that code lie inside 4..59?
* Set-up: the DAC (idac) fed by the PTAT reference as in f0_code.sp, its bits forced through the logic's
* 1 kOhm, en high; ib1..ib3 each into a filter cell's ib input (its pin diode, 1u/4u NMOS); ib4 into the
* tune cell, en high, phi1 and phi2 both high (Csc and the hold unit on the reference: a DC path for the SC
* node, as tune_op.sp), its own step sinks and sources steering their nominal -ib/4 (step low) and +ib/4
* (step high) into the replica's z node zr; Csc and the hold unit are 2.5 pF cap_cmim units as in the array.
* Measures, at each code, by two operating points: dv = V(zr, step high) - V(zr, step low); di_rep = the
* change of the current the replica pair steers into zr (its source XMSPA4 less its sink switch XMW1, from
* the devices' own currents); di_sc = the same for the SC node's pair (XMSPB4, XMW2); dv_hold = the SC node's
* step with both phases high (the switches' and the reference's series resistance times di_sc, which the
* switched Csc adds to in use); ib4 = the DAC's ib4 current; ib_rep = the replica's pin diode current;
* reff = dv/di_rep.
* csc is the capacitance of the Csc unit at this corner, fclk 1 MHz. The codes: 0, 8, ..., 56, 63, then every
* code of the coarse pair whose reff brackets 1/(fclk csc). The crossing is found by scripts/dac_range.py.
* Not covered: the SC node's own settling and parasitics (30 fF of wire, switch junctions), the comparator,
* the logic buffers (the bits reach the DAC at full logic levels either way).
.param vdd=0.9
.temp 27
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $ROOT/ip/cdba.spice
.include $ROOT/ip/idac.spice
.include $ROOT/ip/tune.spice
* 1 TOhm from every node, as f0_code.sp
.option reltol=1e-4 klu rshunt=1e12

* SUPPLY
VDD vdd 0 {vdd}
VSS vss 0 0
* PTAT REFERENCE
* a bandgap core's PTAT sink behind its 100 MOhm || 0.5 pF
BIREF iref vss I = 100n*(temper+273.15)/300.15
RIREF iref vss 100Meg
CIREF iref vss 0.5p
* FORCED CODE
* logic levels set in the control block, through the logic's 1 kOhm output impedance
VB0 b0s 0 0
VB1 b1s 0 0
VB2 b2s 0 0
VB3 b3s 0 0
VB4 b4s 0 0
VB5 b5s 0 0
RL0 b0s b0 1k
RL1 b1s b1 1k
RL2 b2s b2 1k
RL3 b3s b3 1k
RL4 b4s b4 1k
RL5 b5s b5 1k
* CALIBRATION ENABLED, PHASES HELD
VEN ens 0 {vdd}
REN ens en 1k
VP1 p1s 0 {vdd}
RP1 p1s phi1 1k
VP2 p2s 0 {vdd}
RP2 p2s phi2 1k
VST sts 0 0
RST sts step 1k
* DAC
XDAC iref b0 b1 b2 b3 b4 b5 ib1 ib2 ib3 ib4 en vdd vss idac
* FILTER CELLS' IB INPUTS
* each cell's pin diode, 4u/100u as in cdba_bias; its pin switch is on
XL1 ib1 ib1 vss vss sg13_lv_nmos w=4u l=100u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XL2 ib2 ib2 vss vss sg13_lv_nmos w=4u l=100u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XL3 ib3 ib3 vss vss sg13_lv_nmos w=4u l=100u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* TUNE CELL
* 20 fF of wire on ib4, as in the macro
CW_IB4 ib4 vss 20f
XT ib4 phi1 phi2 step csc chold vrep vsc en vdd vss tune
* Csc and the hold unit: the array's 2.5 pF units, 30 fF of wire each
XCSC csc vss cap_cmim w=40.8u l=40.8u
XCHOLD chold vss cap_cmim w=40.8u l=40.8u
CW_CSC csc vss 30f
CW_CHOLD chold vss 30f

.control
set num_threads=1
option numdgt=7
* BOOKKEEPING
* kept in the const plot, which outlives each analysis
setplot const
let vsup = @vdd[dc]
let fclk = 1e6
op
setplot const
let csc = @c.xcsc.c1[capacitance]
let rsc = 1/(fclk*csc)
echo "dac_range: vdd = $&vsup"
echo "dac_range: csc = $&csc"
echo "dac_range: fclk = $&fclk"
echo "dac_range: rsc = $&rsc"
compose coarse values 0 8 16 24 32 40 48 56 63
let ncoarse = length(coarse)
let rcoarse = unitvec(ncoarse) * 0
let todo = coarse
let ntodo = ncoarse
let stage = 0
let ic = 0
let code = 0
let reff = 0
let opok = 0
let skip = 0
let lo = -1
let vz = vector(2)
let vh = vector(2)
let ir = vector(2)
let is = vector(2)
let vzs = 0
let vhs = 0
let irs = 0
let iss = 0
let ib4 = 0
let ibr = 0
* CODE SWEEP
* stage 0 the coarse codes; stage 1 every code strictly between the coarse pair that brackets rsc
while stage < 2
  let ic = 0
  while ic < ntodo
    setplot const
    let code = todo[ic]
    let reff = 0
    let skip = 0
    if stage = 1
      if code - 8 * floor(code / 8) = 0
        let skip = 1
      end
      if code = 63
        let skip = 1
      end
    end
    if skip = 0
      let bit = code
      let k = 0
      while k < 6
        let lv = (bit - 2 * floor(bit / 2)) * vsup
        alter vb$&k dc = $&lv
        let bit = floor(bit / 2)
        let k = k + 1
      end
      let opok = 1
      let st = 0
      while st < 2
        setplot const
        let sv = st * vsup
        alter vst dc = $&sv
        set before = "$curplot"
        op
        strcmp same "$curplot" "$before"
        if $same <> 0
          let const.vzs = v(xt.zr)
          let const.vhs = v(chold)
          let const.irs = abs(@n.xt.xmspa4.nsg13_lv_pmos[ids]) - abs(@n.xt.xmw1.nsg13_lv_nmos[ids])
          let const.iss = abs(@n.xt.xmspb4.nsg13_lv_pmos[ids]) - abs(@n.xt.xmw2.nsg13_lv_nmos[ids])
          let const.ib4 = abs(@n.xdac.xs4o.nsg13_lv_pmos[ids])
          let const.ibr = abs(@n.xt.xrbi.xmb0.nsg13_lv_nmos[ids])
          setplot const
          let vz[st] = vzs
          let vh[st] = vhs
          let ir[st] = irs
          let is[st] = iss
        else
          setplot const
          let opok = 0
        end
        let st = st + 1
      end
      setplot const
      if opok = 0
        echo "dac_range: op failed at code = $&code"
      else
        let dv = vz[1] - vz[0]
        let dir = ir[1] - ir[0]
        let dis = is[1] - is[0]
        let dvh = vh[1] - vh[0]
        let reff = dv / dir
        let vz0 = vz[0]
        echo "dac_range: code = $&code vzr_lo = $&vz0 dv = $&dv di_rep = $&dir di_sc = $&dis dv_hold = $&dvh ib4 = $&ib4 ib_rep = $&ibr reff = $&reff"
      end
      if stage = 0
        let rcoarse[ic] = reff
      end
    end
    let ic = ic + 1
  end
  setplot const
  let stage = stage + 1
  if stage = 1
    let ib = 0
    let lo = -1
    while ib < ncoarse - 1
      if lo < 0
        if rcoarse[ib] > 0
          if rcoarse[ib + 1] > 0
            if rcoarse[ib] >= rsc
              if rcoarse[ib + 1] < rsc
                let lo = ib
              end
            end
          end
        end
      end
      let ib = ib + 1
    end
    if lo < 0
      echo "dac_range: no coarse pair brackets rsc"
      let stage = 2
    else
      let clo = coarse[lo]
      let ntodo = coarse[lo + 1] - clo + 1
      let todo = vector(ntodo) + clo
    end
  end
end
echo "dac_range: done"
.endc
.end
