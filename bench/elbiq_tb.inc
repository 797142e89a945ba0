* elbiq_tb.inc: the surroundings of the whole circuit, shared by the cal and thd decks.
* Each deck includes this file, defines sar_model (d_cosim, path under $ROOT) and drives iin.
* - Supply {vdd}; 1 MHz clock with 10 ns edges (clk_1mhz.inc): during the calibration a PWL with a corner
*   every 1 ns along each edge (design review R4: ngspice then crosses the first gate's threshold in small
*   steps), after done the same edges with only their two ends; the active-low reset; both through 1 kOhm
*   (the logic's output impedance); reset released at 5.5 us, mid-cycle.
* - iref: a PTAT reference current I0 T / 300.15 K (I0 = 100 nA), as a bandgap core supplies it, behind
*   100 MOhm || 0.5 pF.
* - iin: the deck's source feeds node iin; here its impedance, 0.2 pF (the most the datasheet allows,
*   second review case 2) and 1 GOhm to mid-supply.
* - Outputs ibp, ihp, ilp each into 10 kOhm to mid-supply (the next stage's current input); the band-pass
*   current is read in VBP.
* - The SAR (rtl/elbiq_sar.sv) in d_cosim, bridged at 40 / 60 % of the supply, its outputs through 1 kOhm
*   into the macro's buffers; cmp loaded by 5 fF (the logic's input pin).
VDD vdd 0 {vdd}
VSS vss 0 0
.include clk_1mhz.inc
VRST rsts 0 pwl(0 0 5.5u 0 5.51u {vdd})
RRST rsts rst_n 1k
BIREF iref vss I = 100n*(temper+273.15)/300.15
RIREF iref vss 100Meg
CIREF iref vss 0.5p
VCM vcm 0 {vdd/2}
RSRC iin vcm 1G
CSRC iin vss 0.2p
RBP ibp bpm 10k
VBP bpm vcm 0
RHP ihp hpm 10k
VHP hpm vcm 0
RLP ilp lpm 10k
VLP lpm vcm 0
XDUT iin ihp ibp ilp iref clk b0 b1 b2 b3 b4 b5 az step en cmp vdd vss elbiq
.model adc_sar adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd})
.model dac_sar dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
AADC [clk rst_n cmp] [clk_d rst_d cmp_d] adc_sar
ASAR [clk_d rst_d cmp_d] [oor_d done_d en_d step_d az_d b5_d b4_d b3_d b2_d b1_d b0_d] sar_model
ADAC [oor_d done_d en_d step_d az_d b5_d b4_d b3_d b2_d b1_d b0_d] [oor done ens steps azs b5s b4s b3s b2s b1s b0s] dac_sar
RL0 b0s b0 1k
RL1 b1s b1 1k
RL2 b2s b2 1k
RL3 b3s b3 1k
RL4 b4s b4 1k
RL5 b5s b5 1k
RLA azs az 1k
RLS steps step 1k
RLE ens en 1k
CCMP cmp vss 5f
