.subckt caparray c1 c2 csc chold vss
* C1
* 2.5 pF unit, 40.8 um square at 1.5 fF/um2; top plate (PLUS) first, on the signal
XC1U1 c1 vss cap_cmim w=40.8u l=40.8u
XC1U2 c1 vss cap_cmim w=40.8u l=40.8u
XC1U3 c1 vss cap_cmim w=40.8u l=40.8u
XC1U4 c1 vss cap_cmim w=40.8u l=40.8u
XC1U5 c1 vss cap_cmim w=40.8u l=40.8u
XC1U6 c1 vss cap_cmim w=40.8u l=40.8u
XC1U7 c1 vss cap_cmim w=40.8u l=40.8u
XC1U8 c1 vss cap_cmim w=40.8u l=40.8u
XC1U9 c1 vss cap_cmim w=40.8u l=40.8u
XC1U10 c1 vss cap_cmim w=40.8u l=40.8u
XC1U11 c1 vss cap_cmim w=40.8u l=40.8u
XC1U12 c1 vss cap_cmim w=40.8u l=40.8u
XC1U13 c1 vss cap_cmim w=40.8u l=40.8u
XC1U14 c1 vss cap_cmim w=40.8u l=40.8u
XC1U15 c1 vss cap_cmim w=40.8u l=40.8u
XC1U16 c1 vss cap_cmim w=40.8u l=40.8u
* C2
XC2U1 c2 vss cap_cmim w=40.8u l=40.8u
XC2U2 c2 vss cap_cmim w=40.8u l=40.8u
XC2U3 c2 vss cap_cmim w=40.8u l=40.8u
XC2U4 c2 vss cap_cmim w=40.8u l=40.8u
* CSC AND HOLD
XCSC csc vss cap_cmim w=40.8u l=40.8u
XCHOLD chold vss cap_cmim w=40.8u l=40.8u
* DUMMIES
* 2 in the core, 24 on the edge; both plates on vss, as drawn
XDUM1 vss vss cap_cmim w=40.8u l=40.8u
XDUM2 vss vss cap_cmim w=40.8u l=40.8u
XDUM3 vss vss cap_cmim w=40.8u l=40.8u
XDUM4 vss vss cap_cmim w=40.8u l=40.8u
XDUM5 vss vss cap_cmim w=40.8u l=40.8u
XDUM6 vss vss cap_cmim w=40.8u l=40.8u
XDUM7 vss vss cap_cmim w=40.8u l=40.8u
XDUM8 vss vss cap_cmim w=40.8u l=40.8u
XDUM9 vss vss cap_cmim w=40.8u l=40.8u
XDUM10 vss vss cap_cmim w=40.8u l=40.8u
XDUM11 vss vss cap_cmim w=40.8u l=40.8u
XDUM12 vss vss cap_cmim w=40.8u l=40.8u
XDUM13 vss vss cap_cmim w=40.8u l=40.8u
XDUM14 vss vss cap_cmim w=40.8u l=40.8u
XDUM15 vss vss cap_cmim w=40.8u l=40.8u
XDUM16 vss vss cap_cmim w=40.8u l=40.8u
XDUM17 vss vss cap_cmim w=40.8u l=40.8u
XDUM18 vss vss cap_cmim w=40.8u l=40.8u
XDUM19 vss vss cap_cmim w=40.8u l=40.8u
XDUM20 vss vss cap_cmim w=40.8u l=40.8u
XDUM21 vss vss cap_cmim w=40.8u l=40.8u
XDUM22 vss vss cap_cmim w=40.8u l=40.8u
XDUM23 vss vss cap_cmim w=40.8u l=40.8u
XDUM24 vss vss cap_cmim w=40.8u l=40.8u
XDUM25 vss vss cap_cmim w=40.8u l=40.8u
XDUM26 vss vss cap_cmim w=40.8u l=40.8u
.ends caparray
