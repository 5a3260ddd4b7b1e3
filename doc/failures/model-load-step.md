# Model droop not proportional to the load step

A droop per mA taken from a small load ramp does not carry to the 10 uA to 1 mA step. In the tt
loop run of the model bench (`benches/model/loop.sp`, 10 to 200 uA in 5 us) VOUT fell 21.2 mV,
0.112 mV/uA; scaled to 990 uA that is 110 mV, while the step run (`benches/model/step.sp`) fell
52.6 mV. The droop's lowest point comes about 1 us into the ramp in both runs, and the error
left at the end of each ramp (12.4 mV at 200 uA, 29 mV at 1 mA, less the load regulation) gives
a loop gain 2.2 times higher at 1 mA than at 200 uA: the pass device's transconductance grows
with the square root of its current.

Fix: the model's gate integrates the loop error with a gain that grows with the square root of
the pass current, and a load step droops VOUT by what the decap gives before the gate has moved.
The gain at 200 uA and the settling time constant come from the small ramp. In a hand check (a
scratch script, not kept) at tt with these equations and a gain exponent of 0.5, the small ramp
gave 21.1 mV and the 1 mA step 55.8 mV; with exponents of 0.7 and 1.0 the small ramp alone
already missed (29.6 and 56.0 mV).

At ff_hot the first bench run missed the undershoot row: 90.6 mV in the model against 78.4 mV
(+15.6 %), with the wake-up at +6.9 % and the PGOOD ramp at +3.9 % (`signoff sim
signoff/notaf_ldo.toml model --corner ff_hot`). The settling time constant had been taken as the
transistors' recovery time constant after the small ramp (0.34 us), but at ff_hot the loop is
not far enough overdamped for its slow pole to equal the zero. Fix: the bench now searches the
settling time constant with which the model's own equations recover from the same ramp closest
to the transistors (0.37 us at ff_hot, 1.64 us at tt instead of 1.45 us), refitting the loop
gain at each step. A first version searched by bisection for an exact match and stopped the
bench at ss_cold: there the divider's recharge (3.4 us) sets the recovery, and the model's
recovery never falls below 2.98 us against the transistors' 2.94 us. The search now takes the
closest value on a logarithmic grid and refines it, and fails only if that misses by more than
10 %. The bench at ff_hot then gave an undershoot of 87.3 mV against 78.4 mV (+11.4 %). The
small ramp's droop still differs at ff_hot (30.1 mV in the model against 36.9 mV), so the
equations do not reproduce the light-load start of a ramp at that corner.
