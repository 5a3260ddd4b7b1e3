# Model droop not proportional to the load step

A droop per mA taken from a small load ramp does not carry to the 10 uA to 1 mA step. Every
transistor figure here simulates the extracted ldo_ea and ldo_pgood with the other blocks as
schematics. In the tt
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

The bench at ff_cold then missed the undershoot row: 39.7 mV in the model against 48.1 mV
(-17.4 %), with the model's small-ramp droop short by the same share (14.9 mV against 18.0 mV).
Fitting the settling time constant to the small droop instead of the recovery would have brought
ff_cold to about 48 mV, but at ff_hot the same fit put the undershoot at 109 mV against 78.4 mV in
a hand check (scratch script, not kept). With a gain that grows with the square root of the
current, neither rule meets both fast corners. Cause: the pass device leaves square-law operation
at light load, where its transconductance grows faster than the square root of the current, and
by how much differs between the corners. The gain at 10 uA, which sets the start of a ramp,
cannot be read from one ramp to 200 uA.

Fix: the loop gain grows with the pass current raised to an exponent of its own at each corner,
and a second block run (`benches/model/light.sp`, 10 to 40 uA in 5 us on the same bench as
`loop.sp`) gives the light-load droop. The gain at 200 uA still comes from the end of the 10 to
200 uA ramp, and the exponent and the settling time constant are the pair with which the model's
equations droop on both ramps closest to the transistors (a grid of exponents from 0.3 to 1.5 and
of time constants from a tenth to ten times the recovery's, then refined). The recovery after the
ramp is no longer fitted and is printed for comparison. Two other rules were tried first in hand
checks with the same equations on block runs at every corner (scratch scripts, not kept). The
exponent taken from the gains at the ends of the two ramps, with the settling time constant still
fitted to the recovery, left ff_cold at 39.7 mV and put ff_hot at 96 mV. Fitting the pair to
both droops and the recovery at once left ff_cold at 39.8 mV and put ff_hot at 110 mV.

Result, each corner run alone with `signoff sim signoff/notaf_ldo.toml model --corner C`:

| Corner | Exponent | tau_z (us) | Wake-up error | PGOOD ramp error | Undershoot, transistors / model | Undershoot error | Recovery, transistors / model |
|---|---|---|---|---|---|---|---|
| tt | 0.650 | 2.12 | 7.0 % | 0.03 % | 52.6 / 50.0 mV | 4.9 % | 1.45 / 1.34 us |
| ss_cold | 0.600 | 6.98 | 1.3 % | 0.02 % | 56.7 / 53.1 mV | 6.4 % | 2.94 / 3.14 us |
| ss_hot | 0.725 | 3.73 | 11.0 % | 2.96 % | 70.1 / 65.0 mV | 7.2 % | 1.43 / 1.64 us |
| ff_cold | 0.575 | 0.78 | 8.1 % | 0.03 % | 48.1 / 46.3 mV | 3.6 % | 1.14 / 0.86 us |
| ff_hot | 1.025 | 4.93 | 10.6 % | 3.89 % | 78.4 / 70.5 mV | 10.0 % | 0.34 / 0.72 us |

The undershoot row is now met at every corner, and ff_cold's error fell from 17.4 % to 3.6 %.
The wake-up errors grew (tt from 0.7 % to 7.0 %, ss_hot from 1.6 % to 11.0 %, ff_hot from 6.9 % to
10.6 %), and the model now wakes early at tt, ss_hot and ff_hot. The loop starts from zero current
on the same gain law, which is the likely link, but it was not examined further. At ff_hot the fit
takes an exponent near 1, the value of weak inversion, with a settling time constant of 4.9 us,
and the model recovers from the small ramp in 0.72 us against the transistors' 0.34 us.
