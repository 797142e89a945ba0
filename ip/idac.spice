* idac: bias current DAC of the filter and the replica. A PTAT reference current sunk from iref sets the
* base current Ibase = I(iref) (1:1). Six binary bits b5 (MSB)..b0 add code/64 of Ibase in units of
* Ibase/64 (1.56 nA at 27 C):
*   ib4       = Ibase (1 + code/64)       the replica CDBA's bias; en = 0 turns it off (replica parked)
*   ib1..ib3  = Ibase (1 + (code+1)/64)   the three filter CDBAs' bias: one LSB unit more, always on
* Must reach: ib1..ib3 against ib4 tracking within 0.5% (1 sigma); 1% settling within 3 us after a code
* step; output compliance with the ib pin at 0.16..0.5 V at every corner (0.85 V ss 0 C to 1.0 V ff 70 C);
* the DAC's own branches (reference diode, dumped bit currents, bit inverters) within 3 uW at tt. The
* currents delivered into the CDBAs are counted in the CDBAs' budget.
* Circuit: a small PMOS diode takes I(iref) at the pin; a 4x copy feeds an NMOS mirror that sinks 4 I(iref)
* from the gate line's diode (256 unit fingers), so the line, loaded by about 60 pF of unit gates, is
* driven by 4x the gm of a 1:1 diode (time constant about 5 us instead of 15 us). Every output is a copy
* of that line from unit fingers (w = 0.5u, l = 30u, Ibase/64 each): a 64-finger base, an always-on
* 1-finger unit (a dummy to vss on ib4) and bit k with 2^k fingers. Each bit is steered by a PMOS pair
* either into its output's sum node or into vss, so the unit drains stay near 0.3..0.5 V in both states
* and a code step does not kick the shared gate line. The sum node reaches the pin through one series
* PMOS: held on for ib1..ib3, a steering pair (pin or vss) on ib4 controlled by en, so the four paths
* are alike. The errors of the pin diode and the NMOS mirror are common to all four outputs: they move
* Ibase (removed by calibration), not the tracking.
* Start-up: no self-biased loop. After a fast supply ramp the line sits near vdd (its gates couple to
* the n-well), and 400 nA would need about 45 us to pull 60 pF down; a sense device (32 units) against
* 1/16 of the NMOS mirror's current drives an inverter and a kick device that pulls the line down until
* the line passes half its current, then lets go (pA).
* Matching: a ratio scheme, each bit of each output one multi-finger device of unit fingers (the kit's
* mismatch scales with the device's total area, 1/sqrt(w l)); 64 units of 15 um2 give ib1/ib4 a sigma
* near 0.25% at code 0 (weak to moderate inversion; kit sigma(Vt) 2.2 mV um for the lv pmos).
* Logic levels on b0..b5 and en: 0 / vdd from the drv buffers. Local inverters make the complements.
* Run (bench/blocks/idac_dc.sp, tt, ss_cold, ff_hot): ib1/ib4 within 0.005% of (65+code)/(64+code) at
* codes 0, 27, 63; 1% settling 0.06..0.17 us; start-up to 1% within 31..34 us of a 10 us supply ramp;
* compliance to 0.5 V within 0.13%; DAC's own power 1.10 uW at tt. Mismatch (kit's mos_tt_mismatch,
* 25 instances a code, 75 ratios, seed 11): sigma of ib1..3/ib4 0.22% at code 0, 0.19% at code 27.
* Ibase against the ideal PTAT sink: +7.9% at tt (+11.2% ff_hot): the reference's own 100 MOhm draws
* v(iref)/100 MOhm (+4.2%) and MN1 sits at a higher drain voltage than MN0 (about +3.5%); common to all
* outputs, so calibration absorbs it, but it shifts the final code.
* Not run: noise, supply rejection, the full-range DNL over mismatch.
* status: first working version
* Ports (architecture order): iref b0 b1 b2 b3 b4 b5 ib1 ib2 ib3 ib4 en vdd vss
.subckt idac iref b0 b1 b2 b3 b4 b5 ib1 ib2 ib3 ib4 en vdd vss

* --- reference: the pin's diode, a x4 copy into an nmos mirror, and the gate line's diode
* pin diode: takes I(iref); small (40 um2) so the pin node settles in under 1 us; its mismatch is common to all outputs
XMP0 iref iref vdd vdd sg13_lv_pmos w=2u l=20u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 4 fingers of MP0: 4 I(iref) into the nmos mirror (x4: the line's diode then has 4x the gm, 3x faster line)
XMP1 n0 iref vdd vdd sg13_lv_pmos w=8u l=20u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
* nmos diode at 4 I(iref); w/l = 4/40: moderate inversion lifts n0 to about 0.35 V (less drain mismatch with MN1), 160 um2 for about 1% (1 sigma)
XMN0 n0 n0 vss vss sg13_lv_nmos w=4u l=40u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
* copy of MN0: sinks 4 I(iref) from the line's diode; its drain sits near 0.55 V, in saturation; l = 40u keeps its DIBL small
XMN1 g n0 vss vss sg13_lv_nmos w=4u l=40u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
* line diode: 256 unit fingers at 4 I(iref), the same density as every output unit, so Ibase = I(iref)
XMREF g g vdd vdd sg13_lv_pmos w=128u l=30u ng=256 ad=24.32p as=24.47p pd=225.3u ps=226.9u

* --- start-up: pulls the gate line down while its current is under half its final value
* sense: 32 unit fingers, 50 nA when the line is at its final level
XMSU x g vdd vdd sg13_lv_pmos w=16u l=30u ng=32 ad=3.04p as=3.19p pd=28.16u ps=29.76u
* reference for the sense: MN0 x (0.3/48)/(4/40) = 1/16, 25 nA: x goes high once the line passes half its current
XMND x n0 vss vss sg13_lv_nmos w=0.3u l=48u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* inverter x -> k, nmos
XMKN k x vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* inverter x -> k, pmos
XMKP k x vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* kick: a few uA pull the line (about 60 pF) down in microseconds at power-up; off (pA) once started
XMKICK g k vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* --- output ib1: sum node s1
* base: 64 units = Ibase; 960 um2 sets the tracking sigma
XM1BASE s1 g vdd vdd sg13_lv_pmos w=32u l=30u ng=64 ad=6.08p as=6.23p pd=56.32u ps=57.92u
* the always-on +1 LSB unit of the filter biases
XM1LSB s1 g vdd vdd sg13_lv_pmos w=0.5u l=30u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* bit 0: 1 unit finger
XM1B0 d10 g vdd vdd sg13_lv_pmos w=0.5u l=30u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* steer bit 0 to the output when b0 = 1 (gate b0n low); w/l = 1/0.3 carries 1.56 nA near its threshold, l = 0.3u keeps the off leakage low
XS1O0 s1 b0n d10 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* steer bit 0 to vss when b0 = 0 (keeps the unit drain near its on-state level)
XS1D0 vss b0 d10 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bit 1: 2 unit fingers
XM1B1 d11 g vdd vdd sg13_lv_pmos w=1u l=30u ng=2 ad=0.19p as=0.34p pd=1.76u ps=3.36u
* steer bit 1 to the output when b1 = 1 (gate b1n low); w/l = 1/0.3 carries 3.12 nA near its threshold, l = 0.3u keeps the off leakage low
XS1O1 s1 b1n d11 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* steer bit 1 to vss when b1 = 0 (keeps the unit drain near its on-state level)
XS1D1 vss b1 d11 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bit 2: 4 unit fingers
XM1B2 d12 g vdd vdd sg13_lv_pmos w=2u l=30u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u
* steer bit 2 to the output when b2 = 1 (gate b2n low); w/l = 1/0.3 carries 6.24 nA near its threshold, l = 0.3u keeps the off leakage low
XS1O2 s1 b2n d12 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* steer bit 2 to vss when b2 = 0 (keeps the unit drain near its on-state level)
XS1D2 vss b2 d12 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bit 3: 8 unit fingers
XM1B3 d13 g vdd vdd sg13_lv_pmos w=4u l=30u ng=8 ad=0.76p as=0.91p pd=7.04u ps=8.64u
* steer bit 3 to the output when b3 = 1 (gate b3n low); w/l = 1/0.3 carries 12.5 nA near its threshold, l = 0.3u keeps the off leakage low
XS1O3 s1 b3n d13 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* steer bit 3 to vss when b3 = 0 (keeps the unit drain near its on-state level)
XS1D3 vss b3 d13 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bit 4: 16 unit fingers
XM1B4 d14 g vdd vdd sg13_lv_pmos w=8u l=30u ng=16 ad=1.52p as=1.67p pd=14.08u ps=15.68u
* steer bit 4 to the output when b4 = 1 (gate b4n low); w/l = 1/0.3 carries 25 nA near its threshold, l = 0.3u keeps the off leakage low
XS1O4 s1 b4n d14 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* steer bit 4 to vss when b4 = 0 (keeps the unit drain near its on-state level)
XS1D4 vss b4 d14 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bit 5: 32 unit fingers
XM1B5 d15 g vdd vdd sg13_lv_pmos w=16u l=30u ng=32 ad=3.04p as=3.19p pd=28.16u ps=29.76u
* steer bit 5 to the output when b5 = 1 (gate b5n low); w/l = 1/0.3 carries 49.9 nA near its threshold, l = 0.3u keeps the off leakage low
XS1O5 s1 b5n d15 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* steer bit 5 to vss when b5 = 0 (keeps the unit drain near its on-state level)
XS1D5 vss b5 d15 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series switch held on: the same path as ib4's enable, so the four outputs stay alike
XS1O ib1 vss s1 vdd sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* --- output ib2: sum node s2
* base: 64 units = Ibase; 960 um2 sets the tracking sigma
XM2BASE s2 g vdd vdd sg13_lv_pmos w=32u l=30u ng=64 ad=6.08p as=6.23p pd=56.32u ps=57.92u
* the always-on +1 LSB unit of the filter biases
XM2LSB s2 g vdd vdd sg13_lv_pmos w=0.5u l=30u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* bit 0: 1 unit finger
XM2B0 d20 g vdd vdd sg13_lv_pmos w=0.5u l=30u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* steer bit 0 to the output when b0 = 1 (gate b0n low); w/l = 1/0.3 carries 1.56 nA near its threshold, l = 0.3u keeps the off leakage low
XS2O0 s2 b0n d20 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* steer bit 0 to vss when b0 = 0 (keeps the unit drain near its on-state level)
XS2D0 vss b0 d20 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bit 1: 2 unit fingers
XM2B1 d21 g vdd vdd sg13_lv_pmos w=1u l=30u ng=2 ad=0.19p as=0.34p pd=1.76u ps=3.36u
* steer bit 1 to the output when b1 = 1 (gate b1n low); w/l = 1/0.3 carries 3.12 nA near its threshold, l = 0.3u keeps the off leakage low
XS2O1 s2 b1n d21 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* steer bit 1 to vss when b1 = 0 (keeps the unit drain near its on-state level)
XS2D1 vss b1 d21 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bit 2: 4 unit fingers
XM2B2 d22 g vdd vdd sg13_lv_pmos w=2u l=30u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u
* steer bit 2 to the output when b2 = 1 (gate b2n low); w/l = 1/0.3 carries 6.24 nA near its threshold, l = 0.3u keeps the off leakage low
XS2O2 s2 b2n d22 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* steer bit 2 to vss when b2 = 0 (keeps the unit drain near its on-state level)
XS2D2 vss b2 d22 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bit 3: 8 unit fingers
XM2B3 d23 g vdd vdd sg13_lv_pmos w=4u l=30u ng=8 ad=0.76p as=0.91p pd=7.04u ps=8.64u
* steer bit 3 to the output when b3 = 1 (gate b3n low); w/l = 1/0.3 carries 12.5 nA near its threshold, l = 0.3u keeps the off leakage low
XS2O3 s2 b3n d23 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* steer bit 3 to vss when b3 = 0 (keeps the unit drain near its on-state level)
XS2D3 vss b3 d23 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bit 4: 16 unit fingers
XM2B4 d24 g vdd vdd sg13_lv_pmos w=8u l=30u ng=16 ad=1.52p as=1.67p pd=14.08u ps=15.68u
* steer bit 4 to the output when b4 = 1 (gate b4n low); w/l = 1/0.3 carries 25 nA near its threshold, l = 0.3u keeps the off leakage low
XS2O4 s2 b4n d24 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* steer bit 4 to vss when b4 = 0 (keeps the unit drain near its on-state level)
XS2D4 vss b4 d24 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bit 5: 32 unit fingers
XM2B5 d25 g vdd vdd sg13_lv_pmos w=16u l=30u ng=32 ad=3.04p as=3.19p pd=28.16u ps=29.76u
* steer bit 5 to the output when b5 = 1 (gate b5n low); w/l = 1/0.3 carries 49.9 nA near its threshold, l = 0.3u keeps the off leakage low
XS2O5 s2 b5n d25 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* steer bit 5 to vss when b5 = 0 (keeps the unit drain near its on-state level)
XS2D5 vss b5 d25 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series switch held on: the same path as ib4's enable, so the four outputs stay alike
XS2O ib2 vss s2 vdd sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* --- output ib3: sum node s3
* base: 64 units = Ibase; 960 um2 sets the tracking sigma
XM3BASE s3 g vdd vdd sg13_lv_pmos w=32u l=30u ng=64 ad=6.08p as=6.23p pd=56.32u ps=57.92u
* the always-on +1 LSB unit of the filter biases
XM3LSB s3 g vdd vdd sg13_lv_pmos w=0.5u l=30u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* bit 0: 1 unit finger
XM3B0 d30 g vdd vdd sg13_lv_pmos w=0.5u l=30u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* steer bit 0 to the output when b0 = 1 (gate b0n low); w/l = 1/0.3 carries 1.56 nA near its threshold, l = 0.3u keeps the off leakage low
XS3O0 s3 b0n d30 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* steer bit 0 to vss when b0 = 0 (keeps the unit drain near its on-state level)
XS3D0 vss b0 d30 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bit 1: 2 unit fingers
XM3B1 d31 g vdd vdd sg13_lv_pmos w=1u l=30u ng=2 ad=0.19p as=0.34p pd=1.76u ps=3.36u
* steer bit 1 to the output when b1 = 1 (gate b1n low); w/l = 1/0.3 carries 3.12 nA near its threshold, l = 0.3u keeps the off leakage low
XS3O1 s3 b1n d31 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* steer bit 1 to vss when b1 = 0 (keeps the unit drain near its on-state level)
XS3D1 vss b1 d31 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bit 2: 4 unit fingers
XM3B2 d32 g vdd vdd sg13_lv_pmos w=2u l=30u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u
* steer bit 2 to the output when b2 = 1 (gate b2n low); w/l = 1/0.3 carries 6.24 nA near its threshold, l = 0.3u keeps the off leakage low
XS3O2 s3 b2n d32 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* steer bit 2 to vss when b2 = 0 (keeps the unit drain near its on-state level)
XS3D2 vss b2 d32 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bit 3: 8 unit fingers
XM3B3 d33 g vdd vdd sg13_lv_pmos w=4u l=30u ng=8 ad=0.76p as=0.91p pd=7.04u ps=8.64u
* steer bit 3 to the output when b3 = 1 (gate b3n low); w/l = 1/0.3 carries 12.5 nA near its threshold, l = 0.3u keeps the off leakage low
XS3O3 s3 b3n d33 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* steer bit 3 to vss when b3 = 0 (keeps the unit drain near its on-state level)
XS3D3 vss b3 d33 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bit 4: 16 unit fingers
XM3B4 d34 g vdd vdd sg13_lv_pmos w=8u l=30u ng=16 ad=1.52p as=1.67p pd=14.08u ps=15.68u
* steer bit 4 to the output when b4 = 1 (gate b4n low); w/l = 1/0.3 carries 25 nA near its threshold, l = 0.3u keeps the off leakage low
XS3O4 s3 b4n d34 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* steer bit 4 to vss when b4 = 0 (keeps the unit drain near its on-state level)
XS3D4 vss b4 d34 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bit 5: 32 unit fingers
XM3B5 d35 g vdd vdd sg13_lv_pmos w=16u l=30u ng=32 ad=3.04p as=3.19p pd=28.16u ps=29.76u
* steer bit 5 to the output when b5 = 1 (gate b5n low); w/l = 1/0.3 carries 49.9 nA near its threshold, l = 0.3u keeps the off leakage low
XS3O5 s3 b5n d35 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* steer bit 5 to vss when b5 = 0 (keeps the unit drain near its on-state level)
XS3D5 vss b5 d35 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series switch held on: the same path as ib4's enable, so the four outputs stay alike
XS3O ib3 vss s3 vdd sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* --- output ib4: sum node s4
* base: 64 units = Ibase; 960 um2 sets the tracking sigma
XM4BASE s4 g vdd vdd sg13_lv_pmos w=32u l=30u ng=64 ad=6.08p as=6.23p pd=56.32u ps=57.92u
* dummy of the +1 unit, drain to vss: same gate load and layout as ib1..ib3
XM4LSB vss g vdd vdd sg13_lv_pmos w=0.5u l=30u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* bit 0: 1 unit finger
XM4B0 d40 g vdd vdd sg13_lv_pmos w=0.5u l=30u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* steer bit 0 to the output when b0 = 1 (gate b0n low); w/l = 1/0.3 carries 1.56 nA near its threshold, l = 0.3u keeps the off leakage low
XS4O0 s4 b0n d40 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* steer bit 0 to vss when b0 = 0 (keeps the unit drain near its on-state level)
XS4D0 vss b0 d40 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bit 1: 2 unit fingers
XM4B1 d41 g vdd vdd sg13_lv_pmos w=1u l=30u ng=2 ad=0.19p as=0.34p pd=1.76u ps=3.36u
* steer bit 1 to the output when b1 = 1 (gate b1n low); w/l = 1/0.3 carries 3.12 nA near its threshold, l = 0.3u keeps the off leakage low
XS4O1 s4 b1n d41 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* steer bit 1 to vss when b1 = 0 (keeps the unit drain near its on-state level)
XS4D1 vss b1 d41 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bit 2: 4 unit fingers
XM4B2 d42 g vdd vdd sg13_lv_pmos w=2u l=30u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u
* steer bit 2 to the output when b2 = 1 (gate b2n low); w/l = 1/0.3 carries 6.24 nA near its threshold, l = 0.3u keeps the off leakage low
XS4O2 s4 b2n d42 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* steer bit 2 to vss when b2 = 0 (keeps the unit drain near its on-state level)
XS4D2 vss b2 d42 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bit 3: 8 unit fingers
XM4B3 d43 g vdd vdd sg13_lv_pmos w=4u l=30u ng=8 ad=0.76p as=0.91p pd=7.04u ps=8.64u
* steer bit 3 to the output when b3 = 1 (gate b3n low); w/l = 1/0.3 carries 12.5 nA near its threshold, l = 0.3u keeps the off leakage low
XS4O3 s4 b3n d43 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* steer bit 3 to vss when b3 = 0 (keeps the unit drain near its on-state level)
XS4D3 vss b3 d43 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bit 4: 16 unit fingers
XM4B4 d44 g vdd vdd sg13_lv_pmos w=8u l=30u ng=16 ad=1.52p as=1.67p pd=14.08u ps=15.68u
* steer bit 4 to the output when b4 = 1 (gate b4n low); w/l = 1/0.3 carries 25 nA near its threshold, l = 0.3u keeps the off leakage low
XS4O4 s4 b4n d44 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* steer bit 4 to vss when b4 = 0 (keeps the unit drain near its on-state level)
XS4D4 vss b4 d44 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bit 5: 32 unit fingers
XM4B5 d45 g vdd vdd sg13_lv_pmos w=16u l=30u ng=32 ad=3.04p as=3.19p pd=28.16u ps=29.76u
* steer bit 5 to the output when b5 = 1 (gate b5n low); w/l = 1/0.3 carries 49.9 nA near its threshold, l = 0.3u keeps the off leakage low
XS4O5 s4 b5n d45 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* steer bit 5 to vss when b5 = 0 (keeps the unit drain near its on-state level)
XS4D5 vss b5 d45 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* enable: sum node to the pin when en = 1; w/l = 2/0.3 carries up to 230 nA with a few mV
XS4O ib4 enn s4 vdd sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* park: sum node to vss when en = 0, so the shared gate line sees no step
XS4D vss en s4 vdd sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* --- complements of the bits and of en: small, long-channel inverters (low leakage, static between codes)
* inverter b0 -> b0n, nmos
XMIb0N b0n b0 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* inverter b0 -> b0n, pmos; it drives only 4 switch gates
XMIb0P b0n b0 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* inverter b1 -> b1n, nmos
XMIb1N b1n b1 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* inverter b1 -> b1n, pmos; it drives only 4 switch gates
XMIb1P b1n b1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* inverter b2 -> b2n, nmos
XMIb2N b2n b2 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* inverter b2 -> b2n, pmos; it drives only 4 switch gates
XMIb2P b2n b2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* inverter b3 -> b3n, nmos
XMIb3N b3n b3 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* inverter b3 -> b3n, pmos; it drives only 4 switch gates
XMIb3P b3n b3 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* inverter b4 -> b4n, nmos
XMIb4N b4n b4 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* inverter b4 -> b4n, pmos; it drives only 4 switch gates
XMIb4P b4n b4 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* inverter b5 -> b5n, nmos
XMIb5N b5n b5 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* inverter b5 -> b5n, pmos; it drives only 4 switch gates
XMIb5P b5n b5 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* inverter en -> enn, nmos
XMIenN enn en vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* inverter en -> enn, pmos; it drives only 4 switch gates
XMIenP enn en vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends idac
