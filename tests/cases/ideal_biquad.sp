ideal current-mode biquad: known answer for the ring-down measurement
* The specification's biquad with ideal elements (a test case, not the IP): z1 node C1 = 40 pF, z2 node
* C2 = 10 pF, R = 398 kOhm, w0 = 1/(R sqrt(C1 C2)), Q = sqrt(C1/C2) = 2; f0 = 19.995 kHz.
* sC1 V1 = -V1/R + Iin + V2/R ; sC2 V2 = -V1/R. The band-pass output is the current V1/R.
.param r=398k c1=40p c2=10p
iin 0 n1 pwl(0 0 100u 0 100.1u 5n)
c1 n1 0 {c1}
g1 n1 0 n1 0 {1/r}
g3 0 n1 n2 0 {1/r}
c2 n2 0 {c2}
g2 n2 0 n1 0 {1/r}
.control
set num_threads=1
tran 50n 300u 0 50n
let ibp = v(n1)/398k
wrdata ideal_biquad.txt ibp
.endc
.end
