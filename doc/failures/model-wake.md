# Model wake-up too slow

The first versions of the real-number model woke up late against the transistors at tt (the
model bench's transistor runs simulate the extracted ldo_ea and ldo_pgood with the other blocks
as schematics). Each
attempt below was run by hand at tt with the parameters of the model bench's block runs and
compared with the transistor wake and power-on runs of the same bench (`benches/model/wake.sp`,
`benches/model/por.sp`: 14.52 us and 29.50 us).

- First model: the loop started when the hold opened, and VOUT followed 1.2 VREFS through a
  first-order lag of the divider (C_top recharged by R_top, 2.19 us) that started from VOUT at
  0 V. Wake-up 16.50 us (+13.6 %), power-on PGOOD 32.50 us (+10.2 %). The transistor VOUT
  started 0.3 us later but rose to 0.45 V within 1 us. Cause: the pair conducts only once VREFS
  is past the hold (its tail reaches half its current about 0.13 V of VREFS later), and in the
  meantime FB, carried by C_bottom and drained by R_top and R_bottom, falls behind VREFS. The
  loop then removes that lag through the divider's high-frequency ratio of 0.05, which lifts VOUT
  by twenty times the lag at once.
- Second model: FB is a state of its own, held at VREFS by the hold and then driven by the
  divider's coupling and resistors; the loop starts where the tail reaches half its current and
  works on FB's error over 0.05. Wake-up 14.50 us, but the undershoot of the 10 uA to 1 mA step
  fell to 39.5 mV against 52.6 mV (-25 %), because the loop gain was still fitted as if the error
  were VOUT's alone. With FB closed through the divider the slow path adds gain, so the gain is
  now fitted to the same equations: FB is rebuilt from the measured VOUT of the small load ramp
  and the gain is the ramp's slope over the model's drive at the ramp's end.
- Third model, the divider's lag started from FB's lag but recharged as an open first-order lag:
  wake-up 17.50 us (+20 %). Dropped.
- Fourth model, the second with the loop gain refitted and the offset and load regulation of the
  loop run: VOUT settled in 14.87 us, but PGOOD rose 2 us after the transistors' (15.50 against
  13.50 us). Cause: the soft start draws its current from VREF through the source's 10 kOhm, so
  the VREF pin, and the comparator's thresholds with it, sag by about two thirds of VREF - VREFS,
  and CMP rises near 1.05 V of VOUT. The ref block run now measures that share (REF_SAG), and the
  model scales the thresholds with the pin.

Result at tt, with the loop's gain exponent and settling time constant fitted to the two block
ramps as the note on the model's droop (Model droop not proportional to the load step) describes
(`signoff sim signoff/notaf_ldo.toml model --corner tt`): wake-up 13.50 us against 14.52 us
(7.0 %), power-on PGOOD 29.50 us against 29.50 us (0.03 %), undershoot 50.0 mV against 52.6 mV
(4.9 %). With the earlier fit of the settling time constant to the recovery the wake-up was
14.42 us (0.7 %), and the undershoot at ff_cold missed its row.
