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
  seen from TAP. When VIN reached 1.8 V, TAP was still 0.25 V above VREF, and the lockout tripped
  only on its coarse VIN-present detector.
- With TAP following, the comparator still needed 0.35 to 0.4 us: the gate charge of the long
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
   parasitic capacitance counted), the mirror cut to 0.5 um by 4 um, the tail doubled to 250 nA
   with its decision sink, and a PMOS sense stage that flips once the decision node is a
   threshold under VIN. A scratch bench of the lockout alone (VIN to 1.8 V in 1 us) gives VIN_OK
   0.13 to 0.15 us after VIN passes the falling level at the five corners, against 0.94 us
   before. The por bench then met por_pgood_early at every corner.

Each part was needed. Capacitors alone gave 0.56 us at tt. With the mirror and the doubled tail,
ff_hot still gave 0.25 us, while its VOUT fell below 93 % about 0.17 us after the crossing,
because at 1.8 V/us the loop lets VOUT sag before dropout. The sense stage brought ff_hot to 0.13
us.

Cost: the lockout draws 0.57 uA from VIN at tt (0.36 uA before), within its budget of 0.6 uA at
the typical corner, and 0.69 uA at ff_hot. The power-down and quiescent rows take it in. The
slow-ramp levels are unchanged (2.570 and 2.397 V at every corner) and the uvlo bench's falling
delay is 0.22 to 0.27 us (was 1.05 us at tt). A 20 us ramp now releases at 2.55 to 2.66 V, where
the lagging TAP had released near 3.2 V at tt.
