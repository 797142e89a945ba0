.subckt cdba p n z zc w ib en vdd vss
* BIAS
XBI ib en nb pb vref nc pc nx vg vddi vdd vss cdba_bias
* FOLLOWERS
* identical devices and bias, so Rp = Rn
XFP p p dap dbp pdp vref vg pb nc pc vddi vss cdba_fol
XFN n n dan dbn pdn vref vg pb nc pc vddi vss cdba_fol

* COPIES INTO Z AND ZC
XCP z zc dbp dan pdp dbn nc pc vddi vss cdba_copy
* BUFFER W = V(Z)
XB z w w nb pb nx vddi vss cdba_buf
.ends cdba

.subckt cdba_bias ib en nb pb vref nc pc nx vg vddi vdd vss
* EN INVERTER
* minimum devices, no static current
XMEP enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* SUPPLY HEADER
* two w=10u: a few mV on, and parked every leakage path ends at one off PMOS
XMH1 vddi enb vdd vdd sg13_lv_pmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMH2 vddi enb vdd vdd sg13_lv_pmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.68u ps=20.68u
* PIN SWITCH
* opens when parked, so the DAC's source leaves saturation and stops
XMSW ib en nb vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* IB DIODE
* long for the matching of the NMOS current-source units
XMB0 nb nb vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* PARKING PULL-DOWNS AND PULL-UPS
XMOFN nb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMOFP pb en vddi vddi sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* on the cascode gates too: stacked off devices leak far less at ff 70 C
XMOFNC nc enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMOFPC pc en vddi vddi sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* PMOS BIAS GATE
XMB1 pb nb vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP0 pb pb vddi vddi sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* VREF REPLICA
* the pair device at the pair's current, so the pairs' bulks sit near zero bias
XMRS vref pb vddi vddi sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMR vss vg vref vref sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* PAIR GATE BIAS VG
* a unit at a quarter of the diode density lifts V_X0 by nUt ln 4 for the z cascodes' headroom
XMQ vddi nx vg vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
XMQS vg nb vss vss sg13_lv_nmos w=0.5u l=8u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* NMOS CASCODE GATE
* a unit diode under a cascode-density diode holds each output at its diode's drain voltage
XMNS nc pb vddi vddi sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN2 nc nc nx vss sg13_lv_nmos w=1.5u l=0.5u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMN1 nx nx vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
* PMOS CASCODE GATE
XMPS pc nb vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP2 pc pc px vddi sg13_lv_pmos w=3u l=0.5u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMP1 px px vddi vddi sg13_lv_pmos w=2.8u l=0.7u ad=0.952p as=0.952p pd=6.28u ps=6.28u

.ends cdba_bias

.subckt cdba_copy z zc dbp dan pdp dbn nc pc vdd vss
* SOURCING COPY OF IB_N
XMQN sqn dbn vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
XMQC pbn nc sqn vss sg13_lv_nmos w=1.5u l=0.5u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMQP pbn pbn vdd vdd sg13_lv_pmos w=2.8u l=0.7u ad=0.952p as=0.952p pd=6.28u ps=6.28u

* Z OUTPUT
* three units a group, as the shunts: copy gain 1
XZ1 szn dbp vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
XZ2 szn dbp vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
XZ3 szn dbp vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
XZ4 szn dan vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
XZ5 szn dan vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
XZ6 szn dan vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
* w=6.2u balances sinks and sources at idle: a wider lv NMOS sits lower in threshold
XZCN z nc szn vss sg13_lv_nmos w=6.2u l=0.5u ad=2.108p as=2.108p pd=13.08u ps=13.08u
XZ7 szp pdp vdd vdd sg13_lv_pmos w=2.8u l=0.7u ad=0.952p as=0.952p pd=6.28u ps=6.28u
XZ8 szp pdp vdd vdd sg13_lv_pmos w=2.8u l=0.7u ad=0.952p as=0.952p pd=6.28u ps=6.28u
XZ9 szp pdp vdd vdd sg13_lv_pmos w=2.8u l=0.7u ad=0.952p as=0.952p pd=6.28u ps=6.28u
XZ10 szp pbn vdd vdd sg13_lv_pmos w=2.8u l=0.7u ad=0.952p as=0.952p pd=6.28u ps=6.28u
XZ11 szp pbn vdd vdd sg13_lv_pmos w=2.8u l=0.7u ad=0.952p as=0.952p pd=6.28u ps=6.28u
XZ12 szp pbn vdd vdd sg13_lv_pmos w=2.8u l=0.7u ad=0.952p as=0.952p pd=6.28u ps=6.28u
XZCP z pc szp vdd sg13_lv_pmos w=18u l=0.5u ad=6.12p as=6.12p pd=36.68u ps=36.68u

* ZC OUTPUT, AN INDEPENDENT COPY
XC1 scn dbp vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
XC2 scn dbp vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
XC3 scn dbp vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
XC4 scn dan vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
XC5 scn dan vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
XC6 scn dan vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
* w=6.2u, as z's cascode
XCCN zc nc scn vss sg13_lv_nmos w=6.2u l=0.5u ad=2.108p as=2.108p pd=13.08u ps=13.08u
XC7 scp pdp vdd vdd sg13_lv_pmos w=2.8u l=0.7u ad=0.952p as=0.952p pd=6.28u ps=6.28u
XC8 scp pdp vdd vdd sg13_lv_pmos w=2.8u l=0.7u ad=0.952p as=0.952p pd=6.28u ps=6.28u
XC9 scp pdp vdd vdd sg13_lv_pmos w=2.8u l=0.7u ad=0.952p as=0.952p pd=6.28u ps=6.28u
XC10 scp pbn vdd vdd sg13_lv_pmos w=2.8u l=0.7u ad=0.952p as=0.952p pd=6.28u ps=6.28u
XC11 scp pbn vdd vdd sg13_lv_pmos w=2.8u l=0.7u ad=0.952p as=0.952p pd=6.28u ps=6.28u
XC12 scp pbn vdd vdd sg13_lv_pmos w=2.8u l=0.7u ad=0.952p as=0.952p pd=6.28u ps=6.28u
XCCP zc pc scp vdd sg13_lv_pmos w=18u l=0.5u ad=6.12p as=6.12p pd=36.68u ps=36.68u

.ends cdba_copy

.subckt cdba_fol x xs da db pd vref vg pb nc pc vdd vss
* TAIL 2 IB
* w=2.02u, 1% above the unit, keeps Reff at 398 kOhm near 143 nA
XMT1 t pb vdd vdd sg13_lv_pmos w=2.02u l=4u ad=0.687p as=0.687p pd=4.72u ps=4.72u
XMT2 t pb vdd vdd sg13_lv_pmos w=2.02u l=4u ad=0.687p as=0.687p pd=4.72u ps=4.72u
* BULK-DRIVEN PAIR
* w=8u l=1u: weak inversion at 143 nA for the largest bulk gm per current
XMA da vg t xs sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMB db vg t vref sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* NMOS DIODES
XMNA da da vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
XMNB db db vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
* NMOS SHUNT HALF
* cascoded, so each unit sees its diode's drain voltage
XM4A s4 db vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
XM4B s4 db vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
XM4C s4 db vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
XMC4 x nc s4 vss sg13_lv_nmos w=4.5u l=0.5u ad=1.53p as=1.53p pd=9.68u ps=9.68u
* IA INTO PMOS DIODE
XMNA2 s2 da vss vss sg13_lv_nmos w=1.4u l=0.7u ad=0.476p as=0.476p pd=3.48u ps=3.48u
XMC2 pd nc s2 vss sg13_lv_nmos w=1.5u l=0.5u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMPD pd pd vdd vdd sg13_lv_pmos w=2.8u l=0.7u ad=0.952p as=0.952p pd=6.28u ps=6.28u
* PMOS SHUNT HALF
XM3A s3 pd vdd vdd sg13_lv_pmos w=2.8u l=0.7u ad=0.952p as=0.952p pd=6.28u ps=6.28u
XM3B s3 pd vdd vdd sg13_lv_pmos w=2.8u l=0.7u ad=0.952p as=0.952p pd=6.28u ps=6.28u
XM3C s3 pd vdd vdd sg13_lv_pmos w=2.8u l=0.7u ad=0.952p as=0.952p pd=6.28u ps=6.28u
XMC3 x pc s3 vdd sg13_lv_pmos w=9u l=0.5u ad=3.06p as=3.06p pd=18.68u ps=18.68u
* TERMINAL CAPACITOR
* 80 fF puts the follower loop's crossover near 3 MHz, below the mirror poles
XCX x vss cap_cmim w=7.3u l=7.3u
.ends cdba_fol

.subckt cdba_buf inp fbn out nb pb ng vdd vss
* TAIL 5 IB
* 2 ib a side of the pair and 1 ib for the FVF shunt
XMT1 tb pb vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMT2 tb pb vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMT3 tb pb vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMT4 tb pb vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMT5 tb pb vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* BULK-DRIVEN PAIR
* long for the first stage's gain; gates at ng keep the bulks' forward bias under 0.25 V
XMC a ng tb fbn sg13_lv_pmos w=16u l=2u ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMD b ng tb inp sg13_lv_pmos w=16u l=2u ad=5.44p as=5.44p pd=32.68u ps=32.68u
* SINKS 2 IB A DRAIN
XMSA1 a nb vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSA2 a nb vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSB1 b nb vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSB2 b nb vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* FVF SHUNT
* w=2u l=1u keeps its gate more than 0.1 V below the tail
XMS tb a vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* OUTPUT STAGE
* class A at 4 ib, 8 times the largest load current at ib/2
XM16 out b vss vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMO1 out pb vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMO2 out pb vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMO3 out pb vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMO4 out pb vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* Miller capacitor, 5.5u x 5.5u of cap_cmim (45 fF): splits the poles for the loop into two terminals + 50 fF.
XCC out b cap_cmim w=5.5u l=5.5u
.ends cdba_buf
