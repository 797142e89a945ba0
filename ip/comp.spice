.subckt comp inp inn az step latch en out vdd vss
* STROBE ARMING
* arm = NOR(az, step): one strobe a bit, in DECIDE
XAN1 arm az vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XAN2 arm step vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XAP1 ma az vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XAP2 arm step ma vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
* PREAMP AND LATCH
* fbp = outn, fbn = outp: the preamp is non-inverting
XPRE inp inn outn outp outp outn az en vdd vss preamp
XLAT outp outn latch arm en out vdd vss strongarm
.ends comp
