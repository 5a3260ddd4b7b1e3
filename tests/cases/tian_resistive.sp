* Tian probe, two-pole loop with a resistive network
* 100 kOhm on VSENSE against a 1 MOhm output, so single voltage injection reads the loop gain about 11 times high.

.param gm1=100u r1=100k c1=1p
.param gm2=150u r2=1meg c2=200p
.param cs=48p rs=100k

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
RS VSENSE 0 {rs}

.include ../../benches/tian_probe.inc
.end
