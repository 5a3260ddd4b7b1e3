* Tian probe, two-pole loop with stages swapped
* The same poles and gain as tian_two_pole.sp, with the dominant pole in stage one; 48 pF of the output pole's 248 pF sit on VSENSE.

.param gm1=150u r1=1meg c1=248p
.param gm2=24.8m r2=403.2258 c2=200p
.param cs=48p

* Build stage one, non-inverting
G1 0 n1 VSENSE 0 {gm1}
R1 n1 0 {r1}
C1 n1 0 {c1}

* Build stage two, inverting onto VOUT
G2 VOUT 0 n1 0 {gm2}
R2 VOUT 0 {r2}
C2 VOUT 0 {c2}

* Load the network side
CS VSENSE 0 {cs}

.include ../../benches/tian_probe.inc
.end
