# PGOOD high for 0.6 us in a fast brown-out

The por bench drops VIN to 1.8 V in 1 us with 1 mA of load. VOUT then falls out of regulation
shortly after VIN passes the lockout's falling level (2.39 V), first from the line edge itself
and then as the pass device drops out. With the lockout of commit 4ef9b83, VIN_OK fell about
1.1 us after VIN passed that level, and PGOOD, which follows VIN_OK through the sequencer's reset,
stayed high for about 0.6 us while VOUT was below 93 %. The row por_pgood_early read 1.03 of VDDD
at tt and 1.04 at ss_cold (`signoff sim signoff/notaf_ldo.toml por`, extracted core). The
comparator's falling threshold of 87 % is set by the undershoot that the specification allows, so
it cannot catch VOUT between 93 % and 87 %.

Cause, found by saving the lockout's inner nodes in a copy of the tt deck of that run:

- TAP lagged VIN by about 4 us. The 26 MOhm divider carries about 0.35 pF at TAP (the rhigh
  segments' own capacitance to the substrate and the gates of the input pair), against 6.6 MOhm
  seen from TAP. When VIN reached 1.8 V, TAP was still 0.34 V above VREF, and the lockout tripped
  only on its coarse VIN-present detector.
- With TAP following, the comparator still needed 0.56 us at tt: the gate charge of the long
  mirror rides on VIN and holds the mirror on while VIN falls, and the decision node, fed by
  71 nA, had to swing from VIN down to the NAND's threshold near VIN/2.

Attempts:

1. The lockout as designed (sign-off run of commit 4ef9b83): not met, figures above.
2. A capacitive divider of 0.2 pF and 0.2 pF in parallel with the resistive one, and five times
   the comparator's tail and decision current while BIAS_EN_H is high (a scratch copy). Still
   1.027 at tt (`signoff sim signoff/notaf_ldo.toml por --corner tt`). The 0.2 pF plates were
   too small against the parasitic 0.35 pF, so TAP still lagged, and the switched decision
   current did not track the switched tail, which broke the hysteresis in the uvlo bench.
3. Capacitors across both halves of the divider (1.35 pF and 1.44 pF, ratio set with the
   parasitic capacitance counted), the mirror cut to 0.5 um by 4 um, 24 fF from the mirror's
   gate to ground, which cuts the mirror's current by the capacitance times VIN's slope, 0.15 pF
   on the comparator's reference input, which the reference side's drains pulled 20 mV down at
   1.8 V/us, and a PMOS sense stage (BELOW) that clears VIN_OK through the VDDD follower's gate
   once the decision node is a threshold under VIN. A scratch bench of the lockout alone (VIN
   to 1.8 V in 1 us) gives VIN_OK 0.11 to 0.18 us after VIN passes the falling level at the
   five corners, against 0.94 us before.

Each part was needed. Capacitors alone gave 0.56 us at tt, and ff_hot, where VOUT falls below
93 % about 0.17 us after the crossing because at 1.8 V/us the loop lets VOUT sag before
dropout, needed the rest. Two versions on the way were dropped because ngspice's operating
point suffered. With BELOW driving the lockout gate, 2 of 150 mismatch operating points of the
dc bench failed at ss_cold (`signoff run` on commit 6dc2add), because gmin stepping pulled the
decision node that far under VIN and the whole regulator toggled on the way. With twice the
tail current and its sink instead of the slope capacitor, every operating point at ss_cold and
2.7 V fell back to the transient operating point and 3 of 150 failed (commit 4723c90); hand runs
of four of them at 1 mA found 1.5 times the tail enough for the fallback.

Cost: the slope capacitor makes the lockout trip early on any steep fall. By hand, with VIN
well above the falling level it holds up to about 2.2 V/us at tt (54 nA between the tail's
125 nA and the sink's 71 nA, against 24 fF); in the scratch bench a dip from 3.6 to 2.5 V in 1 us
did not trip at any corner, while 7 um a side did at ff. The lockout's current is unchanged.
The slow-ramp levels moved by a few mV (2.568 to 2.570 V and 2.394 to 2.397 V at the five
corners, 2.550 to 2.587 V and 2.378 to 2.411 V with mismatch at tt), and the uvlo bench's
falling delay is 0.23 to 0.31 us (1.05 us before, at tt). A 20 us ramp releases at 2.60 to
2.73 V, where the lagging TAP had released near 3.2 V at tt.

In the final circuit VOUT no longer leaves 93 % first. VIN_OK, with PGOOD, falls 0.12 to 0.26 us
after VIN passes 2.39 V, the sequencer's reset then powers the regulator down, and VOUT passes
93 % 2 to 14 ns after PGOOD (por waveforms of the CI run on commit a48e43f). The small lead is
not a race between two paths, since the same reset drives both; a scratch run with 37 fF more on
the lockout's FORCE node, to delay its own power-down, gave the same times and was not kept.
