# Cascoded bias: slow enable and no headroom when hot

The first current-mode ldo_bias copied 250 nA from the pin into a PMOS reference of 2 um by
4 um units, with a 1.5 MOhm rhigh between the mirror gate and the cascode gate. Its block bench
(hand runs of benches/blocks/bias.sp with ngspice at the five corners, schematic, output not
kept) read two faults:

- The tail units reached 2 % of their final current 1.67 us after BIAS_EN_H at tt, against the
  1 us of the bias_ready row. The 250 nA had to slew about 0.25 pF of mirror gates through 0.9 V
  before any consumer diode began to charge.
- The mirror devices kept only -6 mV of source-drain voltage above their saturation voltage at
  ff_hot (102 mV at ss_hot). The cascodes' source-gate voltage exceeds the mirror's by 0.1 to
  0.15 V through their body effect, and rhigh's resistance falls when hot, so the resistor's
  drop of 0.29 V at ff_hot no longer covers the mirror's saturation voltage.

Fix: the reference branch carries one full unit, 500 nA, the PMOS units are 1 um by 2 um (the
same ratio, a quarter of the gate area), and the resistor is 1.55 MOhm (0.5 um by 500 um). The
same hand runs then read a settling of 0.72 to 0.93 us and a margin of at least 117 mV at every
corner (ff_hot the least, ss_cold 612 mV). The reference cascode keeps 0.16 V of source-drain
voltage at ss_cold, where the resistor's drop is largest. The sign-off figures are those of the
bias bench's rows bias_ready and bias_margin.
