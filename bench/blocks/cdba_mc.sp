cdba_mc: mismatch of the effective resistance and the untrimmed z offset of the ZC-CC-CDBA (fixed seed)
* Question: over fixed-seed mismatch samples at the deck's corner, how far apart are the effective
* resistances (Rp + 2 Rw)/copy gain of two CDBAs at the same ib, as the calibration sees them (replica
* against a filter cell), and how large is the untrimmed z offset of one cell?
* Set-up: 30 samples, each a pair of CDBAs (subckt mcpair; every instance draws its own mismatch from the
* kit's mos_tt_mismatch section, seed fixed by .option seed). Each cell has its own bias source of 143 nA
* with 100 MOhm across it (the DAC's outputs stand as equal ideal sources: the DAC's own mismatch is not
* in this figure). Each cell is wired as used in the replica: w on its own p (through a switch conductance
* of 1 S) and on one dummy terminal (a resistor of the nominal Rp, 381 kOhm, to the cell's own quiescent
* level, read from its idle n terminal by a unity-gain bench instrument); n idle; zc held at the quiescent
* level through 10 Ohm; a bench current of +-25 nA (the replica's +-dI/2) into z, z otherwise free.
* Measures: Reff = dV(z)/dI from the two steps (the secant the calibration measures); per pair the ratio
* Reff_A/Reff_B; reff_ratio_sigma_pct = standard deviation of the 30 ratios, in %. Offset: a second
* operating point with p released (switch conductance 1 nS) and z held at the idle n terminal's level
* through 10 Ohm (as in bench/offset.sp); iz_offset = current sunk by z over the cell's ib pin current,
* over all 60 cells: mean, standard deviation and |mean| + 3 sigma in % of ib.
* The switches and the level followers are bench instruments (behavioural conductances, E sources), not
* part of the IP. Not covered: the DAC's output mismatch, the capacitors, noise. At ss_cold and ff_hot
* run_block.sh turns mos_tt_mismatch into the kit's mos_ss_mismatch / mos_ff_mismatch sections.
.param vdd=0.9
.temp 27
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $ROOT/ip/cdba.spice
.option seed=20261223

* One sample: cells A and B, each with its bias source, its as-used wiring and its meters.
.subckt mcpair sel stp vdd
* --- cell a ---
iiba vdd iba 143n
riba vdd iba 100Meg
Xa pa na za zca wa iba vdd vdd 0 cdba
* w to p: 1 S when sel = 1, 1 nS when sel = 0
bpwa wa pa I = V(wa,pa)*(V(sel) + 1e-9)
* dummy terminal: nominal Rp to the cell's own quiescent level
eqa qa 0 na 0 1
rduma wa qa 381k
* +-25 nA into z (stp = -1, 0, 1)
gza 0 za stp 0 25n
* z hold (sel = 0): 10 Ohm to the quiescent level; vmza reads the current z sinks
vmza qa zma 0
bzha zma za I = V(zma,za)*(1 - V(sel))*0.1
rzca qa zca 10
* --- cell b ---
iibb vdd ibb 143n
ribb vdd ibb 100Meg
Xb pb nb zb zcb wb ibb vdd vdd 0 cdba
* w to p: 1 S when sel = 1, 1 nS when sel = 0
bpwb wb pb I = V(wb,pb)*(V(sel) + 1e-9)
* dummy terminal: nominal Rp to the cell's own quiescent level
eqb qb 0 nb 0 1
rdumb wb qb 381k
* +-25 nA into z (stp = -1, 0, 1)
gzb 0 zb stp 0 25n
* z hold (sel = 0): 10 Ohm to the quiescent level; vmzb reads the current z sinks
vmzb qb zmb 0
bzhb zmb zb I = V(zmb,zb)*(1 - V(sel))*0.1
rzcb qb zcb 10
.ends mcpair

vdd vdd 0 {vdd}
vsel sel 0 1
vstp stp 0 0
X1 sel stp vdd mcpair
X2 sel stp vdd mcpair
X3 sel stp vdd mcpair
X4 sel stp vdd mcpair
X5 sel stp vdd mcpair
X6 sel stp vdd mcpair
X7 sel stp vdd mcpair
X8 sel stp vdd mcpair
X9 sel stp vdd mcpair
X10 sel stp vdd mcpair
X11 sel stp vdd mcpair
X12 sel stp vdd mcpair
X13 sel stp vdd mcpair
X14 sel stp vdd mcpair
X15 sel stp vdd mcpair
X16 sel stp vdd mcpair
X17 sel stp vdd mcpair
X18 sel stp vdd mcpair
X19 sel stp vdd mcpair
X20 sel stp vdd mcpair
X21 sel stp vdd mcpair
X22 sel stp vdd mcpair
X23 sel stp vdd mcpair
X24 sel stp vdd mcpair
X25 sel stp vdd mcpair
X26 sel stp vdd mcpair
X27 sel stp vdd mcpair
X28 sel stp vdd mcpair
X29 sel stp vdd mcpair
X30 sel stp vdd mcpair

.control
set num_threads=1
option reltol=1e-4 method=gear
let ns = 30
* --- Reff of every cell: dc steps of the z current, p on w -------------------------------------------
dc vstp -1 1 1
let rat = vector(ns)
let ra = vector(ns)
let k = 0
while k < ns
  let kk1 = k + 1
  set kk = "$&kk1"
  let dza = v(x{$kk}.za)
  let dzb = v(x{$kk}.zb)
  let ra[k] = abs(dza[2] - dza[0])/50e-9
  let rat[k] = (abs(dza[2] - dza[0]))/(abs(dzb[2] - dzb[0]))
  let k = k + 1
end
let rmean = mean(ra)/1000
let ratm = mean(rat)
let rats = 100*sqrt(mean((rat - ratm)^2))
echo "reff_mean_kohm = $&rmean"
echo "reff_ratio_sigma_pct = $&rats"
* --- untrimmed z offset: p released, z held ------------------------------------------------------------
alter vsel dc=0
alter vstp dc=0
op
let off = vector(2*ns)
let k = 0
while k < ns
  let kk1 = k + 1
  set kk = "$&kk1"
  let iba = 143e-9 + (v(vdd) - v(x{$kk}.iba))/100e6
  let ibb = 143e-9 + (v(vdd) - v(x{$kk}.ibb))/100e6
  let off[2*k] = 100*i(v.x{$kk}.vmza)/iba
  let off[2*k+1] = 100*i(v.x{$kk}.vmzb)/ibb
  let k = k + 1
end
let offm = mean(off)
let offs = sqrt(mean((off - offm)^2))
let off3 = abs(offm) + 3*offs
echo "iz_offset_mean_pct = $&offm"
echo "iz_offset_sigma_pct = $&offs"
echo "iz_offset_3sigma_pct = $&off3"
.endc
.end
