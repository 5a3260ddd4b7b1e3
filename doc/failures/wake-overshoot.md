# VOUT overshoot during wake-up

The first wake runs read a VOUT peak of 1.379 V at ss_cold and 1.33 V at ff_cold against the
project's own limit of 1.32 V (10 % over 1.2 V); at tt the peak was 1.25 V, at the hot corners
there was none. With C_HP at 1.25 pF the ss_cold peak was 1.393 V (schematic, `signoff sim
signoff/notaf_ldo.toml wake pd` at the five corners).

Cause: the input pair conducts only once VREFS passes about 0.55 V (0.65 V at ss_cold). Until
then VOUT stays at 0 V, and FB, which follows VREFS through C_bottom, falls behind it by its
share c of VOUT and by what R_top and R_bottom drain from it, about 53 mV at ff_cold. When the
pair turns on, the loop removes that lag through the divider's high-frequency ratio c = 0.05, so
VOUT runs about 20 times the lag above its target before R_top (2 us with C_top) pulls it back.

Fix, first attempt: a divider hold in `ldo_ref` shorts FB to VREFS while VREFS is below the
pair's input range. Its detector is the inputs' own device type at five times their current
density, so it opens under the pair's start at every corner, and the loop then finds FB at
VREFS with VOUT at 0 V: VOUT rises from below its target with the divider's 2 us and never
above it. In regulation VREFS is 1.0 V and the switch stays open; it costs about 375 nA.

Result (schematic, same command): VOUT peak 1.198 V at the worst corner (ff_cold), wake-up time
20.97 us at ss_cold against 30 us (it was 15.4 us), VIN peak 1.01 mA. The row is met.
