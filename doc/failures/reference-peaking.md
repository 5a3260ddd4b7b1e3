# VREF to VOUT peaking with two soft-start nodes

The first ldo_ref had one RC for the REF input (300 kOhm into 10 pF) and another for the
return of R_HP and C_bottom (5 kOhm into 200 pF). The psrr bench read a VREF to VOUT gain of
5.5 dB at 10 kHz with a peak of 19 dB, where 1.6 dB (a gain of 1.2) is expected (schematic,
tt, a working run whose output was not kept).

Cause: the loop holds REF equal to the mean of FB and CP. Any difference between the two
soft-start nodes reaches VOUT through the shaped divider, whose gain rises to 1/c (about 20)
between its pole and zero. The two RCs differ because the 200 pF branch loads the 10 kOhm
source of the VREF pin.

Fix: one soft-start node feeds REF, returns R_HP and holds C_bottom. In the run of `signoff
run signoff/notaf_ldo.toml` of 2026-12-25 that the datasheet gives (schematic), the gain at
10 kHz is 1.33 to 1.45 dB over the five corners, with its peak at DC. The high-frequency current returned to that node now reaches
all three inputs alike and cancels in the pair, so the margin rose by 2 to 3 degrees
in the working runs of that change (schematic, output not kept).
