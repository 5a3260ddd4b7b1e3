# PGOOD high for 0.6 us in a fast brown-out

The por bench drops VIN from 3.3 V to 1.8 V in 1 us with 1 mA of load. VOUT then falls out of
regulation about 0.45 us after VIN passes the lockout's falling level (2.39 V at tt), as the pass
device drops out, while VIN_OK falls about 1.1 us after it. PGOOD follows VIN_OK through the
sequencer's reset, and the comparator holds it until VOUT reaches its falling threshold of 87 %,
so PGOOD stays high for about 0.6 us while VOUT is below 93 %. The row por_pgood_early reads 1.03
of VDDD at tt and 1.04 at ss_cold (`signoff sim signoff/notaf_ldo.toml por`, extracted core).
Power-on and the dip to 2.5 V are clean: PGOOD stays low until VOUT is in regulation.

Cause: the lockout's comparator runs on 125 nA with long mirror devices, and its divider of
26 MOhm lags VIN by tens of nanoseconds more, because the lockout must stay within 0.6 uA in every
state, power-down included. Its falling delay is 1.05 us at tt and up to 3.6 us hot on a slow
ramp (uvlo bench). The comparator's falling threshold of 87 % is set by the undershoot that the
specification allows, so it cannot catch VOUT between 93 % and 87 %.

Attempts:
1. The lockout as designed (sign-off run of commit 4ef9b83): not met, figures above.
2. A capacitive divider of 0.2 pF and 0.2 pF in parallel with the resistive one, so that the tap
   follows a fast VIN edge, and five times the comparator's tail and decision current while
   BIAS_EN_H is high (a scratch copy, not committed). The por bench at tt still read 1.027 of
   VDDD (`signoff sim signoff/notaf_ldo.toml por --corner tt`, extracted core), so the
   comparator is not what holds VIN_OK; the path from its decision through the lockout's gates and
   the VDDD follower was not traced. The uvlo bench at tt also fell back at 2.569 V, near the
   release level, because the added decision current does not track the added tail closely
   enough to keep the hysteresis; 8 of its 10 mismatch runs stopped on a time step.

The row stays in `signoff/pending`. A third attempt starts by tracing the delay from the
comparator's decision to VIN_OK and PGOOD in the brown-out.
