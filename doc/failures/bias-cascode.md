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
locked corner (ff_hot the least, ss_cold 612 mV).

The crossing runs (`doc/crossings.md`) then found 97.8 mV of margin at ss with bcs resistors at
125 C, where the resistor is lowest while the cascodes' source-gate voltage is not. The resistor
is now 1.67 MOhm (0.5 um by 540 um): hand runs read 122 mV there and 143 mV at ff_hot, while the
reference cascode keeps 0.11 V of source-drain voltage at ss_cold.

The crossing run at ss_cold (`signoff sim` of the bias bench, the same corner as the locked one)
then read 1.03 us of settling against the 1 us of the bias_ready row: the consumers' diodes, about
0.5 pF on the amplifier's line, slew at their 500 nA. A 54 fF capacitor from an inverted enable
now kicks the mirror gate down at enable, once its pull-up has let go, so the outputs start with
more than their current. Hand runs read 0.82 us at ss_cold and 0.46 to 0.78 us at the other
corners. The sign-off figures are those of the bias bench's rows bias_ready and bias_margin.
