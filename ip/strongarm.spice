.subckt strongarm inp inn latch arm en out vdd vss
* STROBE GATING
* latch AND en AND arm (arm: az and step both low)
XG1PA clkb latch vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XG1PB clkb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XG1PC clkb arm vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* Series NMOS stack of three: 0.6u each so that the pull-down matches one 0.3u device at about 0.5x.
XG1NA clkb latch g1a vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XG1NB g1a en g1b vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XG1NC g1b arm vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* Clock driver: drives the tail and four reset switches (~10 fF).
XCKP clk clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCKN clk clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* --- StrongARM latch
* Tail 1u/0.13u: switch, current limited by the input pair at its low gate overdrive.
XMT tail clk vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Input pair 4u/0.5u (2 um2): sigma(dVt) = 3.9 mV/sqrt(2) = 2.8 mV a device, 3.9 mV the pair.
XMIP x1 inp tail vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMIN x2 inn tail vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* Cross-coupled pairs 1u/0.25u: regeneration; their offset is divided by the input pair's early gain.
XMN1 q1 q2 x1 vss sg13_lv_nmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN2 q2 q1 x2 vss sg13_lv_nmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP1 q1 q2 vdd vdd sg13_lv_pmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP2 q2 q1 vdd vdd sg13_lv_pmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Reset switches 0.5u/0.13u: precharge q1, q2, x1, x2 to vdd while clk = 0 (no memory between strobes).
XRS1 q1 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRS2 q2 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRS3 x1 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRS4 x2 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* --- SR latch (NAND pair, active-low set/reset): q1 falls when V(inp) > V(inn) and sets Q = 1; both high
* (reset phase) hold. Minimum devices; equal loads on q1 and q2.
XS1PA qq q1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS1PB qq qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS1NA qq q1 s1m vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XS1NB s1m qb vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XS2PA qb q2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS2PB qb qq vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS2NA qb q2 s2m vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XS2NB s2m qq vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* Output inverter from qb (out = Q, buffered; the latch's own nodes stay equally loaded).
XOP out qb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XON out qb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* Dummy load on qq equal to the output inverter's gate, so q1/q2's latch halves stay symmetric.
XDP vdd qq vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XDN vss qq vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends strongarm
