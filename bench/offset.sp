ELBIQ offset: untrimmed z-terminal current offset of one CDBA
* Question: with no signal at p and n, what current does z sink, as a share of the follower bias?
* One CDBA biased at the nominal code 27 as the DAC feeds the filter (ib1: I0 T/300.15 (1 + 28/64),
* I0 = 100 nA), from a source behind 100 MOhm || 0.5 pF. p and n idle (open, as p3 and n2 in the filter).
* z is held at the quiescent level of the idle n terminal by a bench instrument (E, unity gain), which reads
* the current; w drives its own wiring only.
* Figure: iz_offset_pct = 100 x (current sunk by z) / Ibias; the row judges it over 30 fixed-seed mismatch
* samples (3 sigma about the mean). Sign: positive when z sinks current.
* Not covered: the offset of zc (printed as izc_offset_pct for the record), temperature drift.
VDD vdd 0 {vdd}
VSS vss 0 0
BIB vdd ibs I = 100n*(temper+273.15)/300.15*(1 + 28/64)
VIB ibs ib 0
RIB ibs vss 100Meg
CIB ibs vss 0.5p
* z held at the idle terminal level; the current z sinks flows out of EZ's plus node
EZ zh 0 n 0 1
VZ zh z 0
* zc into the same level through its own meter
EZC zch 0 n 0 1
VZC zch zc 0
CW w vss 20f
XA p n z zc w ib vdd vdd vss cdba
.save i(vib) i(vz) i(vzc) v(n) v(p) v(w)
.control
set num_threads=1
* a transient, not an operating point alone: a failed operating point would pass silently
tran 100n 40u 0 100n
meas tran iz avg i(vz) from=30u to=40u
meas tran izc avg i(vzc) from=30u to=40u
meas tran vn avg v(n) from=30u to=40u
meas tran vp avg v(p) from=30u to=40u
meas tran ib_now avg i(vib) from=30u to=40u
let iz_offset_pct = 100 * iz / ib_now
let izc_offset_pct = 100 * izc / ib_now
echo "iz_offset_pct = $&iz_offset_pct"
echo "izc_offset_pct = $&izc_offset_pct"
echo "terminal_v = $&vn"
.endc
.end
