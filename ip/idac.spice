.subckt idac iref b0 b1 b2 b3 b4 b5 ib1 ib2 ib3 ib4 en vdd vss

* REFERENCE
* small pin diode: the pin node settles fast, and its mismatch is common to all outputs
XMP0 iref iref vdd vdd sg13_lv_pmos w=2u l=20u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* four fingers of the pin diode: the line's diode gets four times the gm
XMP1 n0 iref vdd vdd sg13_lv_pmos w=8u l=20u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
* w/l = 4/40: moderate inversion lifts n0 near MN1's drain level
XMN0 n0 n0 vss vss sg13_lv_nmos w=4u l=40u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
* l = 40u keeps the mirror's DIBL small
XMN1 g n0 vss vss sg13_lv_nmos w=4u l=40u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
* line diode at the output units' density, so Ibase = I(iref)
XMREF g g vdd vdd sg13_lv_pmos w=128u l=30u ng=256 ad=24.32p as=24.47p pd=225.3u ps=226.9u

* START-UP
* sense, 32 unit fingers
XMSU x g vdd vdd sg13_lv_pmos w=16u l=30u ng=32 ad=3.04p as=3.19p pd=28.16u ps=29.76u
* 1/16 of MN0: x rises once the line passes half its current
XMND x n0 vss vss sg13_lv_nmos w=0.3u l=48u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* inverter x to k
XMKN k x vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMKP k x vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* kick: pulls the line's 60 pF down in microseconds, off once started
XMKICK g k vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* OUTPUT IB1
* base, 64 units: their area sets the tracking sigma
XM1BASE s1 g vdd vdd sg13_lv_pmos w=32u l=30u ng=64 ad=6.08p as=6.23p pd=56.32u ps=57.92u
* dummy LSB unit: the replica carries the offset units (ib4)
XM1LSB vss g vdd vdd sg13_lv_pmos w=0.5u l=30u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* bits steered to s1 or to vss, so each unit drain keeps its level
* steering w/l = 1/0.3: l = 0.3u keeps the off leakage low
* bit 0, 1 unit
XM1B0 d10 g vdd vdd sg13_lv_pmos w=0.5u l=30u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS1O0 s1 b0n d10 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS1D0 vss b0 d10 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bit 1, 2 units
XM1B1 d11 g vdd vdd sg13_lv_pmos w=1u l=30u ng=2 ad=0.19p as=0.34p pd=1.76u ps=3.36u
XS1O1 s1 b1n d11 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS1D1 vss b1 d11 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bit 2, 4 units
XM1B2 d12 g vdd vdd sg13_lv_pmos w=2u l=30u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u
XS1O2 s1 b2n d12 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS1D2 vss b2 d12 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bit 3, 8 units
XM1B3 d13 g vdd vdd sg13_lv_pmos w=4u l=30u ng=8 ad=0.76p as=0.91p pd=7.04u ps=8.64u
XS1O3 s1 b3n d13 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS1D3 vss b3 d13 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bit 4, 16 units
XM1B4 d14 g vdd vdd sg13_lv_pmos w=8u l=30u ng=16 ad=1.52p as=1.67p pd=14.08u ps=15.68u
XS1O4 s1 b4n d14 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS1D4 vss b4 d14 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bit 5, 32 units
XM1B5 d15 g vdd vdd sg13_lv_pmos w=16u l=30u ng=32 ad=3.04p as=3.19p pd=28.16u ps=29.76u
XS1O5 s1 b5n d15 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS1D5 vss b5 d15 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series switch held on, the same path as ib4's enable
XS1O ib1 vss s1 vdd sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* OUTPUT IB2
* base, 64 units: their area sets the tracking sigma
XM2BASE s2 g vdd vdd sg13_lv_pmos w=32u l=30u ng=64 ad=6.08p as=6.23p pd=56.32u ps=57.92u
* dummy LSB unit: the replica carries the offset units (ib4)
XM2LSB vss g vdd vdd sg13_lv_pmos w=0.5u l=30u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* bits steered to s2 or to vss, so each unit drain keeps its level
* steering w/l = 1/0.3: l = 0.3u keeps the off leakage low
* bit 0, 1 unit
XM2B0 d20 g vdd vdd sg13_lv_pmos w=0.5u l=30u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS2O0 s2 b0n d20 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS2D0 vss b0 d20 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bit 1, 2 units
XM2B1 d21 g vdd vdd sg13_lv_pmos w=1u l=30u ng=2 ad=0.19p as=0.34p pd=1.76u ps=3.36u
XS2O1 s2 b1n d21 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS2D1 vss b1 d21 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bit 2, 4 units
XM2B2 d22 g vdd vdd sg13_lv_pmos w=2u l=30u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u
XS2O2 s2 b2n d22 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS2D2 vss b2 d22 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bit 3, 8 units
XM2B3 d23 g vdd vdd sg13_lv_pmos w=4u l=30u ng=8 ad=0.76p as=0.91p pd=7.04u ps=8.64u
XS2O3 s2 b3n d23 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS2D3 vss b3 d23 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bit 4, 16 units
XM2B4 d24 g vdd vdd sg13_lv_pmos w=8u l=30u ng=16 ad=1.52p as=1.67p pd=14.08u ps=15.68u
XS2O4 s2 b4n d24 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS2D4 vss b4 d24 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bit 5, 32 units
XM2B5 d25 g vdd vdd sg13_lv_pmos w=16u l=30u ng=32 ad=3.04p as=3.19p pd=28.16u ps=29.76u
XS2O5 s2 b5n d25 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS2D5 vss b5 d25 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series switch held on, the same path as ib4's enable
XS2O ib2 vss s2 vdd sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* OUTPUT IB3
* base, 64 units: their area sets the tracking sigma
XM3BASE s3 g vdd vdd sg13_lv_pmos w=32u l=30u ng=64 ad=6.08p as=6.23p pd=56.32u ps=57.92u
* dummy LSB unit: the replica carries the offset units (ib4)
XM3LSB vss g vdd vdd sg13_lv_pmos w=0.5u l=30u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* bits steered to s3 or to vss, so each unit drain keeps its level
* steering w/l = 1/0.3: l = 0.3u keeps the off leakage low
* bit 0, 1 unit
XM3B0 d30 g vdd vdd sg13_lv_pmos w=0.5u l=30u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS3O0 s3 b0n d30 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS3D0 vss b0 d30 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bit 1, 2 units
XM3B1 d31 g vdd vdd sg13_lv_pmos w=1u l=30u ng=2 ad=0.19p as=0.34p pd=1.76u ps=3.36u
XS3O1 s3 b1n d31 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS3D1 vss b1 d31 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bit 2, 4 units
XM3B2 d32 g vdd vdd sg13_lv_pmos w=2u l=30u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u
XS3O2 s3 b2n d32 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS3D2 vss b2 d32 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bit 3, 8 units
XM3B3 d33 g vdd vdd sg13_lv_pmos w=4u l=30u ng=8 ad=0.76p as=0.91p pd=7.04u ps=8.64u
XS3O3 s3 b3n d33 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS3D3 vss b3 d33 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bit 4, 16 units
XM3B4 d34 g vdd vdd sg13_lv_pmos w=8u l=30u ng=16 ad=1.52p as=1.67p pd=14.08u ps=15.68u
XS3O4 s3 b4n d34 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS3D4 vss b4 d34 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bit 5, 32 units
XM3B5 d35 g vdd vdd sg13_lv_pmos w=16u l=30u ng=32 ad=3.04p as=3.19p pd=28.16u ps=29.76u
XS3O5 s3 b5n d35 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS3D5 vss b5 d35 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series switch held on, the same path as ib4's enable
XS3O ib3 vss s3 vdd sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* OUTPUT IB4
* base, 64 units: their area sets the tracking sigma
XM4BASE s4 g vdd vdd sg13_lv_pmos w=32u l=30u ng=64 ad=6.08p as=6.23p pd=56.32u ps=57.92u
* two always-on LSB units: the filter cells carry two units less than the replica, which takes out
* the calibration's measured systematic f0 error (+1.6 to +5 % with the units equal, ff_hot the largest;
* doc/datasheet.md, Calibration); a fixed current, so its share is largest at the low codes
XM4LSB s4 g vdd vdd sg13_lv_pmos w=1u l=30u ng=2 ad=0.34p as=0.34p pd=3.36u ps=3.36u
* bits steered to s4 or to vss, so each unit drain keeps its level
* steering w/l = 1/0.3: l = 0.3u keeps the off leakage low
* bit 0, 1 unit
XM4B0 d40 g vdd vdd sg13_lv_pmos w=0.5u l=30u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS4O0 s4 b0n d40 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS4D0 vss b0 d40 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bit 1, 2 units
XM4B1 d41 g vdd vdd sg13_lv_pmos w=1u l=30u ng=2 ad=0.19p as=0.34p pd=1.76u ps=3.36u
XS4O1 s4 b1n d41 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS4D1 vss b1 d41 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bit 2, 4 units
XM4B2 d42 g vdd vdd sg13_lv_pmos w=2u l=30u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u
XS4O2 s4 b2n d42 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS4D2 vss b2 d42 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bit 3, 8 units
XM4B3 d43 g vdd vdd sg13_lv_pmos w=4u l=30u ng=8 ad=0.76p as=0.91p pd=7.04u ps=8.64u
XS4O3 s4 b3n d43 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS4D3 vss b3 d43 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bit 4, 16 units
XM4B4 d44 g vdd vdd sg13_lv_pmos w=8u l=30u ng=16 ad=1.52p as=1.67p pd=14.08u ps=15.68u
XS4O4 s4 b4n d44 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS4D4 vss b4 d44 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* bit 5, 32 units
XM4B5 d45 g vdd vdd sg13_lv_pmos w=16u l=30u ng=32 ad=3.04p as=3.19p pd=28.16u ps=29.76u
XS4O5 s4 b5n d45 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS4D5 vss b5 d45 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* ENABLE
* w/l = 2/0.3 passes 230 nA with a few mV
XS4O ib4 enn s4 vdd sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* park s4 to vss, so the gate line sees no step
XS4D vss en s4 vdd sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* COMPLEMENTS
* small long-channel inverters: four switch gates each, low leakage
XMIb0N b0n b0 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIb0P b0n b0 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIb1N b1n b1 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIb1P b1n b1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIb2N b2n b2 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIb2P b2n b2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIb3N b3n b3 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIb3P b3n b3 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIb4N b4n b4 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIb4P b4n b4 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIb5N b5n b5 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIb5P b5n b5 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIenN enn en vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIenP enn en vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends idac
