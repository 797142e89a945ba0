f0_code: with the code forced, at which code does the filter's band-pass ibp/iin peak at 20 kHz, and with what Q?
.param vdd=0.9
.temp 27
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $ROOT/ip/cdba.spice
.include $ROOT/ip/idac.spice
.include $ROOT/ip/caparray.spice
.include $ROOT/ip/drv.spice
.include $ROOT/ip/nonovl.spice
.include $ROOT/ip/preamp.spice
.include $ROOT/ip/strongarm.spice
.include $ROOT/ip/tune.spice
.include $ROOT/ip/comp.spice
.include $ROOT/ip/elbiq.spice
* 1 TOhm from every node (4e-7 of a filter node's 2.5 uS): without it the operating point at ss_cold
* code 0 failed by every method, NaN at every node
.option reltol=1e-4 klu rshunt=1e12

* SUPPLY
VDD vdd 0 {vdd}
VSS vss 0 0
* CLOCK HELD LOW
VCLK clks 0 0
RCLK clks clk 1k
* PTAT REFERENCE
* a bandgap core's PTAT sink behind its 100 MOhm || 0.5 pF
BIREF iref vss I = 100n*(temper+273.15)/300.15
RIREF iref vss 100Meg
CIREF iref vss 0.5p
* INPUT SOURCE
* the most source capacitance the datasheet allows, 1 GOhm to mid-supply
VCM vcm 0 {vdd/2}
RSRC iin vcm 1G
CSRC iin vss 0.2p
IIN vss iin dc 0 ac 1
* OUTPUT LOADS
* the next stage's current input: 10 kOhm to mid-supply; VBP reads the band-pass current
RBP ibp bpm 10k
VBP bpm vcm 0
RHP ihp hpm 10k
VHP hpm vcm 0
RLP ilp lpm 10k
VLP lpm vcm 0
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
* CALIBRATION PARKED
* en, az and step low: replica, step and comparator off
VAZ azs 0 0
VST steps 0 0
VEN ens 0 0
RLA azs az 1k
RLS steps step 1k
RLE ens en 1k
* the logic's input pin on cmp
CCMP cmp vss 5f
XDUT iin ihp ibp ilp iref clk b0 b1 b2 b3 b4 b5 az step en cmp vdd vss elbiq

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(iin) v(ibp) v(ihp) v(ilp) v(iref) i(vbp) i(vdd)
* BOOKKEEPING
* kept in the const plot, which outlives each analysis
setplot const
let vsup = @vdd[dc]
echo "f0_code: vdd = $&vsup"
compose coarse values 0 8 16 24 32 40 48 56 63
let ncoarse = length(coarse)
let fcoarse = unitvec(ncoarse) * 0
let todo = coarse
let ntodo = ncoarse
let stage = 0
let ic = 0
let code = 0
let fpk = 0
let opok = 0
let skip = 0
let lo = -1
* CODE SWEEP
* stage 0 the coarse codes; stage 1 every other code from two below to two above
* the pair that brackets 20 kHz
while stage < 2
  let ic = 0
  while ic < ntodo
    setplot const
    let code = todo[ic]
    set cs = "$&code"
    let fpk = 0
    let opok = 0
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
      echo "f0_code: begin code = $&code"
      let bit = code
      let k = 0
      while k < 6
        let lv = (bit - 2 * floor(bit / 2)) * vsup
        alter vb$&k dc = $&lv
        let bit = floor(bit / 2)
        let k = k + 1
      end
      set before = "$curplot"
      op
      strcmp same "$curplot" "$before"
      if $same <> 0
        if length(v(iin)) > 0
          if v(iin) > 0
            let const.opok = 1
          end
        end
      end
      if opok = 0
        echo "f0_code: op failed at code = $&code"
      else
        echo "f0_code: op code = $&code viin = $&v(iin) vibp = $&v(ibp) vihp = $&v(ihp) vilp = $&v(ilp) viref = $&v(iref) idd = $&i(vdd)"
        set before = "$curplot"
        ac dec 40 5k 80k
        strcmp same "$curplot" "$before"
        if $same = 0
          echo "f0_code: ac failed at code = $&code"
        else
          let h = mag(i(vbp))
          let n = length(h)
          let j = 1
          let jm = 0
          while j < n
            if h[j] > h[jm]
              let jm = j
            end
            let j = j + 1
          end
          let const.fpk = real(frequency[jm])
          wrdata f0_coarse_{$cs}.txt h
          let flo = fpk * 0.6
          let fhi = fpk * 1.6
          set before = "$curplot"
          ac lin 401 $&flo $&fhi
          strcmp same "$curplot" "$before"
          if $same = 0
            echo "f0_code: ac failed at code = $&code"
          else
            let h = mag(i(vbp))
            let n = length(h)
            let j = 1
            let jm = 0
            while j < n
              if h[j] > h[jm]
                let jm = j
              end
              let j = j + 1
            end
            let const.fpk = real(frequency[jm])
            wrdata f0_fine_{$cs}.txt h
            echo "f0_code: ac code = $&code fpk = $&fpk"
          end
        end
      end
      setplot const
      if stage = 0
        let fcoarse[ic] = fpk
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
        if fcoarse[ib] > 0
          if fcoarse[ib + 1] > 0
            if fcoarse[ib] <= 20e3
              if fcoarse[ib + 1] > 20e3
                let lo = ib
              end
            end
          end
        end
      end
      let ib = ib + 1
    end
    if lo < 0
      echo "f0_code: no coarse pair brackets 20 kHz"
      let stage = 2
    else
      let clo = coarse[lo] - 2
      if clo < 0
        let clo = 0
      end
      let chi = coarse[lo + 1] + 2
      if chi > 63
        let chi = 63
      end
      let ntodo = chi - clo + 1
      let todo = vector(ntodo) + clo
    end
  end
end
echo "f0_code: done"
.endc
.end
