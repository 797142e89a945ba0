comp_tran: does the comparator decide right to 0.1 mV on the tune cell's own held levels, phi1 jumps included?
* The real tune cell (replica, SC resistor, track-and-holds) and phase generator feed the comparator, so
* its inputs carry the SC node's real phi1 waveform (design review V1). The calibration's own sequence at
* 1 MHz, as rtl/elbiq_sar.sv runs it: SETTLE with az = 1, then four bits of LOW (9 cycles, az = 1, step
* low), HIGH (8 cycles, step high) and DECIDE (1 cycle, az = 0, step low: the one strobe of the bit, at
* clk's fall). Logic from sources that switch 10 ns after each rising clock edge through 1 kOhm, as the
* SAR's outputs reach the macro's buffers. The tune cell is biased at code 32's current of a DAC-like source
* 100 nA T/300.15 (1 + 32/64) behind 100 MOhm || 0.5 pF; Csc and the hold unit are 2.5 pF units with 30 fF
* of wire, as in the macro.
* A series source vd (outside the IP) adds d_k to the replica's side after az falls in bit k, so that the
* comparator sees X_k + d_k, where X_k = (vrep at the strobe - vrep when the preamp's az falls) - (the same
* for vsc) is the cell's own held difference. A first run with d = 0 measures X_k; the second sets
* d_k = -X_k + s_k 0.1 mV with s = +, -, -, +, so each decision is on a residue of 0.1 mV of a known sign.
* Figures: x_uv_k (first run), cmp_k (second run, read just before the edge that ends DECIDE),
* want_k, errors (wrong decisions of the second run; 0 is right), azd_delay_ns (az falling at the comparator,
* from the clock's rising edge, bit 0), t_strobe_ns (strobe rise from clk's fall, bit 0).
* Not covered: mismatch (the kit's mismatch sections are not loaded), noise, codes other than 32.
.param vdd=0.9
.temp 27
.param d0=0 d1=0 d2=0 d3=0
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
VAZ azs 0 pwl(0 0 1.010u 0 1.012u {vdd} 22.010u {vdd} 22.012u 0 31.010u 0 31.012u {vdd} 40.010u {vdd} 40.012u 0
+ 49.010u 0 49.012u {vdd} 58.010u {vdd} 58.012u 0 67.010u 0 67.012u {vdd} 76.010u {vdd} 76.012u 0)
RAZ azs az 1k
VST sts 0 pwl(0 0 22.010u 0 22.012u {vdd} 30.010u {vdd} 30.012u 0 40.010u 0 40.012u {vdd} 48.010u {vdd} 48.012u 0
+ 58.010u 0 58.012u {vdd} 66.010u {vdd} 66.012u 0 76.010u 0 76.012u {vdd} 84.010u {vdd} 84.012u 0)
RST sts step 1k
* tune cell at code 32's current
BIB vdd ib I = 100n*(temper+273.15)/300.15*(1 + 32/64)
RIB ib vss 100Meg
CIB ib vss 0.52p
XPH clk en phi1 phi2 latch vdd vss nonovl
XT ib phi1 phi2 step csc chold vrep vsc en vdd vss tune
XK csc vss cap_cmim w=40.8u l=40.8u
XH chold vss cap_cmim w=40.8u l=40.8u
CWA csc vss 30f
CWB chold vss 30f
CWR vrep vss 10f
CWS vsc vss 10f
* d_k on the replica's side, stepped 0.5 us after each bit's az falls, back to 0 in the next LOW
VD vrep inpc pwl(0 0 22.5u 0 22.6u {-d0} 31.5u {-d0} 31.6u 0 40.5u 0 40.6u {-d1} 49.5u {-d1} 49.6u 0
+ 58.5u 0 58.6u {-d2} 67.5u {-d2} 67.6u 0 76.5u 0 76.6u {-d3} 85.5u {-d3} 85.6u 0)
XC inpc vsc az step latch en cmp vdd vss comp
* the SAR's input pin
CCMP cmp vss 5f
* 1 TOhm from every node: the held nodes have no DC path with their switches open, and the operating
* point failed at ss_cold without it (gmin and source stepping; make crossings)
.options reltol=1e-4 method=gear rshunt=1e12
.control
set num_threads=1
save v(vdd) v(vrep) v(vsc) v(cmp) v(clk) v(latch) v(az) v(inpc) v(phi1)
tran 5n 85.8u 0 10n
meas tran vsup find v(vdd) at=1u
let vh = vsup/2
* bit 0 timing
meas tran tazd when v(az)=$&vh fall=1 td=21.9u
let azd_delay_ns = (tazd - 22.005e-6)*1e9
meas tran tckf when v(clk)=$&vh fall=1 td=30.2u
meas tran tlat when v(latch)=$&vh rise=1 td=30.2u
let t_strobe_ns = (tlat - tckf)*1e9
echo "azd_delay_ns = $&azd_delay_ns"
echo "t_strobe_ns = $&t_strobe_ns"
* first run: the cell's own held difference per bit
let xs = vector(4)
let k = 0
while k < 4
  let t0 = 21.9e-6 + 18e-6*k
  let ts = 30.45e-6 + 18e-6*k
  meas tran ta when v(az)=$&vh fall=1 td=$&t0
  meas tran ra find v(vrep) at=$&ta
  meas tran sa find v(vsc) at=$&ta
  meas tran rs find v(vrep) at=$&ts
  meas tran ss find v(vsc) at=$&ts
  let xs[k] = (rs - ra) - (ss - sa)
  let xuv = xs[k]*1e6
  echo "x_uv_$&k = $&xuv"
  let k = k + 1
end
* second run: residues of +-0.1 mV around each bit's own difference
let sgn = vector(4)
let sgn[0] = 1
let sgn[1] = -1
let sgn[2] = -1
let sgn[3] = 1
let dd = -xs + sgn*1e-4
let dd0 = dd[0]
let dd1 = dd[1]
let dd2 = dd[2]
let dd3 = dd[3]
alterparam d0 = $&dd0
alterparam d1 = $&dd1
alterparam d2 = $&dd2
alterparam d3 = $&dd3
reset
tran 5n 85.8u 0 10n
meas tran vsup2 find v(vdd) at=1u
let vh2 = vsup2/2
let sg2 = vector(4)
let sg2[0] = 1
let sg2[1] = -1
let sg2[2] = -1
let sg2[3] = 1
let errors = 0
let k = 0
while k < 4
  let tr = 30.99e-6 + 18e-6*k
  meas tran vc find v(cmp) at=$&tr
  let c = vc gt vh2
  let w = sg2[k] gt 0
  echo "cmp_$&k = $&c"
  echo "want_$&k = $&w"
  let errors = errors + (c ne w)
  let k = k + 1
end
echo "errors = $&errors"
.endc
.end
