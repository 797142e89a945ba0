cdba: is the SC resistor's 399 kOhm (1 MHz, 2.5 pF) inside the cell's effective resistance over the DAC's 110 to 190 nA?
* Each cell is wired as the tune cell's replica: w on its own p and on a dummy terminal (381 kOhm, the
* nominal Rp, to the cell's own quiescent level read from its idle n), n idle, zc held at that level
* through 10 Ohm, ib from a current source with 100 MOhm across it. Reff = dV(z)/dI for a step of
* -ib/4 to +ib/4 into z, the replica's step (two operating points).
* One cell at 110 nA and one at 190 nA; both must straddle 399 kOhm.
VDD vdd 0 {vdd}
VST stp 0 0
* --- ib = 110 nA ---
IA vdd iba 110n
RA vdd iba 100Meg
XA wa na za zca wa iba vdd vdd 0 cdba
EQA qa 0 na 0 1
RDA wa qa 381k
RZA qa zca 10
GZA 0 za stp 0 27.5n
* --- ib = 190 nA ---
IB vdd ibb 190n
RB vdd ibb 100Meg
XB wb nb zb zcb wb ibb vdd vdd 0 cdba
EQB qb 0 nb 0 1
RDB wb qb 381k
RZB qb zcb 10
GZB 0 zb stp 0 47.5n
.control
set num_threads=1
alter VST dc=-1
op
let za0 = v(za)
let zb0 = v(zb)
setplot const
let za0c = op1.za0
let zb0c = op1.zb0
alter VST dc=1
op
let reff_ib110_kohm = (v(za) - const.za0c)/55n/1k
let reff_ib190_kohm = (v(zb) - const.zb0c)/95n/1k
print reff_ib110_kohm
print reff_ib190_kohm
.endc
.end
