* caparray: the filter's and the calibration's capacitors as one common-centroid array of cap_cmim units.
* C1 = 16 units (40 pF), C2 = 4 units (10 pF), Csc = 1 unit (2.5 pF), hold = 1 unit (2.5 pF).
* Q = sqrt(C1/C2) and f0 = f_clk Csc / (2 pi sqrt(C1 C2)) depend on unit ratios only, so every capacitor
* is made of the same 2.5 pF unit, each its own instance (each unit its own mismatch draw).
* Unit: 40.8 um x 40.8 um of cap_cmim at 1.5 fF/um2 = 2.497 pF (+-10% at the kit's corners, which
* calibration removes; the ratios do not move).
* Plan of the array (drawn later): the 22 units in a 4 x 6 core with 2 core dummies, placed
* common-centroid (C1 in the four quadrants, C2 and Csc/hold about the centre), ringed by 24 edge
* dummies, so that every active unit sees the same neighbours. Dummies have both plates on vss.
* Top plate (PLUS) to the signal, bottom plate (MINUS, the one with the larger substrate parasitic) to vss.
* Ports: c1 c2 csc chold vss
.subckt caparray c1 c2 csc chold vss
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
XC2U1 c2 vss cap_cmim w=40.8u l=40.8u
XC2U2 c2 vss cap_cmim w=40.8u l=40.8u
XC2U3 c2 vss cap_cmim w=40.8u l=40.8u
XC2U4 c2 vss cap_cmim w=40.8u l=40.8u
XCSC csc vss cap_cmim w=40.8u l=40.8u
XCHOLD chold vss cap_cmim w=40.8u l=40.8u
* Dummies (2 in the core, 24 on the edge): both plates on vss, no electrical effect; kept so the
* schematic lists what the layout will draw.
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
