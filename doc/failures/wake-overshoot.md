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
pair's input range, so that the loop finds FB at VREFS with VOUT at 0 V and VOUT rises from
below its target with the divider's 2 us. The wake peak fell to 1.198 V at every corner. A
later review of the saved waveforms at ss_cold showed that this first detector (0.5 um by 4 um
at five times the inputs' current density, 125 nA of pull-up) opened only at 0.82 V of VREFS,
after the pair conducted; the peak was met only because VOUT drifted up slowly while the loop
was held. A DC sweep of VREF against the pair (now `benches/blocks/hold.sp`) gave, for that
detector, openings 0.17 to 0.25 V after the pair's tail reached a tenth of its current.

Fix, second attempt: the detector is 40 um by 2 um (the inputs' length, about 1/100 of their
current density) against 30 nA of pull-up. It opens 66 to 131 mV of VREFS before the pair's
tail reaches a tenth of its current (hold bench, five corners, schematic). With 30 nA the
pull-up alone took about 1 us to raise HOLD, and at ff_hot VREFS passed the trip point first,
so HOLD is now held at VIN in power-down by a PMOS on PD_HB and is high when the soft start
begins. In regulation VREFS is 1.0 V and HOLD sits at tens of uV, so the switch stays open.

Result (schematic, `signoff sim signoff/notaf_ldo.toml wake pd` at the five corners): VOUT
peak 1.198 V at the worst corner (ff_cold), wake-up time 18.6 us at ss_cold against 30 us,
VIN peak 1.01 mA. The rows wake_peak, hold_release and hold_open are met.
