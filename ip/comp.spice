* comp: ELBIQ's calibration comparator (parent). Decides whether V(inp) > V(inn) for the held replica and
* switched-capacitor samples (tune's vrep, vsc), a few mV apart, to 0.2 mV (1% of a >= 20 mV step).
* A preamplifier with input offset storage (preamp.spice; design review O3): while az = 1 it is in unity
* feedback and its 2 pF storage capacitors take up both input levels and its offset, so each decision
* compares the CHANGE of V(inp) against the change of V(inn) since az fell. Then a StrongARM latch with an SR
* latch (strongarm.spice), fired by the strobe `latch` (a pulse from the phase generator inside phi2) only
* while az = 0 and en = 1; out holds the decision until the next strobe.
* Must reach: resolution 0.2 mV with its residual offset, preamp gain >= 250, az loop phase margin >= 50 deg,
* input common mode 0.3 to 0.6 V (any: the storage capacitors block it), parked (en = 0) < 50 nA from vdd.
* out = 1 means V(inp) > V(inn) (replica step above the SC step: keep the bit).
* status: first working version
* Ports: inp inn az latch en out vdd vss
.subckt comp inp inn az latch en out vdd vss
* Unity feedback while az: the preamp is non-inverting (outp - outn = A (gp - gn)), so outn returns to the
* p-side gate and outp to the n-side gate.
XPRE inp inn outn outp outp outn az en vdd vss preamp
XLAT outp outn latch az en out vdd vss strongarm
.ends comp
