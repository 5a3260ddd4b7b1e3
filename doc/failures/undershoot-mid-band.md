# Undershoot with a divider ratio of 0.03

With the divider shaped to a high-frequency ratio c of 0.03, the 10 uA to 1 mA step drooped by
109 mV at ff_hot and 100 mV at ss_hot, against the specification's 100 mV (schematic, step
bench in working runs whose output was not kept).

Cause: the droop comes 0.7 us into the 5 us ramp, while the load is still light. Above the
divider's zero, FB sees only c of VOUT's change, so GATE moves 0.3 V on a few millivolts of
error at the pair. The droop scales with the GATE node's capacitance over c times the input
transconductance.

Fix: c raised to 0.05 (C_bottom from 33 pF to 19 pF) and the GATE wire estimate trimmed from
40 fF to 15 fF. The undershoot fell to 42 to 72 mV in the working runs of that change, at a cost of
about 3 degrees of margin at 10 uA. In the run of `signoff run signoff/notaf_ldo.toml` of
2026-12-25 that the datasheet gives (schematic), it is 47 to 76 mV over the five corners.
