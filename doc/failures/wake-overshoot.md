# VOUT overshoot during wake-up

The wake bench reads a VOUT peak of 1.379 V at ss_cold and 1.33 V at ff_cold, against the
project's own limit of 1.32 V (10 % over 1.2 V). At tt the peak is 1.25 V, and at the hot
corners there is none.

Cause: the input pair conducts only once VREFS passes about 0.55 V (0.65 V at ss_cold). Until
then VOUT stays at 0 V, and FB, which follows VREFS through C_bottom, falls behind it by its
share c of VOUT and by what it loses through R_bottom, about 53 mV at ff_cold. When the pair
turns on, the loop removes that lag through the divider's high-frequency ratio c, so VOUT runs
about lag/c above its target before the divider's resistive path (2 us) pulls it back.

Fix: not made in the first cut. The row stands in `signoff/pending`. Ways to try are a
shorter dead time before the pair conducts, a slew limit on VOUT while the soft start runs,
and a larger c where the margin allows.
