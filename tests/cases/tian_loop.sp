Known-answer loop for the stab bench's loop-gain method (Tian's double injection)
* An amplifier e = -A(s) v(b), A(s) = 1000 / ((1 + s/2pi 1k)(1 + s/2pi 1Meg)), drives node a through
* Ro = 10 kOhm; node b carries RL = 10 kOhm to ground and is the amplifier's input. The true returned
* ratio is T = A(s) RL / (Ro + RL) = A(s) / 2, which the test computes by hand and compares. The loop is
* broken between a (driver side) and b (load side) by VINJ (plus at b) and IINJ (into b), as in bench/stab.sp.
* Run 1: voltage injection, Tv = -v(a)/v(b). Run 2: current injection, Ti = -i_d/(i_d + 1) with
* i_d = -i(VINJ) the driver's current into the junction. T = (Tv Ti - 1) / (Tv + Ti + 2).
E1 x1 0 0 b 1000
R1 x1 x2 1k
C1 x2 0 159.155n
E2 x3 0 x2 0 1
R2 x3 e 1k
C2 e 0 159.155p
RO e4 a 10k
E4 e4 0 e 0 1
VINJ b a dc 0 ac 1
IINJ 0 b dc 0 ac 0
RL b 0 10k
.control
set num_threads=1
ac dec 50 10 100Meg
let tv = -v(a)/v(b)
alter VINJ acmag=0
alter IINJ acmag=1
ac dec 50 10 100Meg
let id = -i(vinj)
let ti = -id/(id + 1)
let tl = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
wrdata tian_loop.txt tl
.endc
.end
