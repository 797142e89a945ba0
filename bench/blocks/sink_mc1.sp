sink_mc1: how well do two step sinks of 24 series NMOS units w=4u l=10u match (fixed seed)?
.param vdd=0.9
.temp 27
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.option seed=20261224
.subckt s24 d g s
X1 d g n1 s sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
X2 n1 g n2 s sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
X3 n2 g n3 s sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
X4 n3 g n4 s sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
X5 n4 g n5 s sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
X6 n5 g n6 s sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
X7 n6 g n7 s sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
X8 n7 g n8 s sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
X9 n8 g n9 s sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
X10 n9 g n10 s sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
X11 n10 g n11 s sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
X12 n11 g n12 s sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
X13 n12 g n13 s sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
X14 n13 g n14 s sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
X15 n14 g n15 s sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
X16 n15 g n16 s sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
X17 n16 g n17 s sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
X18 n17 g n18 s sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
X19 n18 g n19 s sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
X20 n19 g n20 s sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
X21 n20 g n21 s sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
X22 n21 g n22 s sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
X23 n22 g n23 s sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
X24 n23 g s s sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
.ends s24
.subckt ps24 vd
IB 0 g 75n
XD g g 0 s24
X1 d1 g 0 s24
X2 d2 g 0 s24
V1 vd d1 0
V2 vd d2 0
.ends
VD vd 0 0.36
Xs24_0 vd ps24
Xs24_1 vd ps24
Xs24_2 vd ps24
Xs24_3 vd ps24
Xs24_4 vd ps24
Xs24_5 vd ps24
Xs24_6 vd ps24
Xs24_7 vd ps24
Xs24_8 vd ps24
Xs24_9 vd ps24
Xs24_10 vd ps24
Xs24_11 vd ps24
Xs24_12 vd ps24
Xs24_13 vd ps24
Xs24_14 vd ps24
Xs24_15 vd ps24
Xs24_16 vd ps24
Xs24_17 vd ps24
Xs24_18 vd ps24
Xs24_19 vd ps24
Xs24_20 vd ps24
Xs24_21 vd ps24
Xs24_22 vd ps24
Xs24_23 vd ps24
Xs24_24 vd ps24
Xs24_25 vd ps24
Xs24_26 vd ps24
Xs24_27 vd ps24
Xs24_28 vd ps24
Xs24_29 vd ps24
Xs24_30 vd ps24
Xs24_31 vd ps24
Xs24_32 vd ps24
Xs24_33 vd ps24
Xs24_34 vd ps24
Xs24_35 vd ps24
Xs24_36 vd ps24
Xs24_37 vd ps24
Xs24_38 vd ps24
Xs24_39 vd ps24
.control
set num_threads=1
op
let rs24 = vector(40)
let rs24[0] = i(v.xs24_0.v1)/i(v.xs24_0.v2)
let rs24[1] = i(v.xs24_1.v1)/i(v.xs24_1.v2)
let rs24[2] = i(v.xs24_2.v1)/i(v.xs24_2.v2)
let rs24[3] = i(v.xs24_3.v1)/i(v.xs24_3.v2)
let rs24[4] = i(v.xs24_4.v1)/i(v.xs24_4.v2)
let rs24[5] = i(v.xs24_5.v1)/i(v.xs24_5.v2)
let rs24[6] = i(v.xs24_6.v1)/i(v.xs24_6.v2)
let rs24[7] = i(v.xs24_7.v1)/i(v.xs24_7.v2)
let rs24[8] = i(v.xs24_8.v1)/i(v.xs24_8.v2)
let rs24[9] = i(v.xs24_9.v1)/i(v.xs24_9.v2)
let rs24[10] = i(v.xs24_10.v1)/i(v.xs24_10.v2)
let rs24[11] = i(v.xs24_11.v1)/i(v.xs24_11.v2)
let rs24[12] = i(v.xs24_12.v1)/i(v.xs24_12.v2)
let rs24[13] = i(v.xs24_13.v1)/i(v.xs24_13.v2)
let rs24[14] = i(v.xs24_14.v1)/i(v.xs24_14.v2)
let rs24[15] = i(v.xs24_15.v1)/i(v.xs24_15.v2)
let rs24[16] = i(v.xs24_16.v1)/i(v.xs24_16.v2)
let rs24[17] = i(v.xs24_17.v1)/i(v.xs24_17.v2)
let rs24[18] = i(v.xs24_18.v1)/i(v.xs24_18.v2)
let rs24[19] = i(v.xs24_19.v1)/i(v.xs24_19.v2)
let rs24[20] = i(v.xs24_20.v1)/i(v.xs24_20.v2)
let rs24[21] = i(v.xs24_21.v1)/i(v.xs24_21.v2)
let rs24[22] = i(v.xs24_22.v1)/i(v.xs24_22.v2)
let rs24[23] = i(v.xs24_23.v1)/i(v.xs24_23.v2)
let rs24[24] = i(v.xs24_24.v1)/i(v.xs24_24.v2)
let rs24[25] = i(v.xs24_25.v1)/i(v.xs24_25.v2)
let rs24[26] = i(v.xs24_26.v1)/i(v.xs24_26.v2)
let rs24[27] = i(v.xs24_27.v1)/i(v.xs24_27.v2)
let rs24[28] = i(v.xs24_28.v1)/i(v.xs24_28.v2)
let rs24[29] = i(v.xs24_29.v1)/i(v.xs24_29.v2)
let rs24[30] = i(v.xs24_30.v1)/i(v.xs24_30.v2)
let rs24[31] = i(v.xs24_31.v1)/i(v.xs24_31.v2)
let rs24[32] = i(v.xs24_32.v1)/i(v.xs24_32.v2)
let rs24[33] = i(v.xs24_33.v1)/i(v.xs24_33.v2)
let rs24[34] = i(v.xs24_34.v1)/i(v.xs24_34.v2)
let rs24[35] = i(v.xs24_35.v1)/i(v.xs24_35.v2)
let rs24[36] = i(v.xs24_36.v1)/i(v.xs24_36.v2)
let rs24[37] = i(v.xs24_37.v1)/i(v.xs24_37.v2)
let rs24[38] = i(v.xs24_38.v1)/i(v.xs24_38.v2)
let rs24[39] = i(v.xs24_39.v1)/i(v.xs24_39.v2)
let ms24 = mean(rs24)
let sds24 = sqrt(mean((rs24-ms24)*(rs24-ms24)))*100
print ms24 sds24
.endc
.end
