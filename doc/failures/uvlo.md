# VIN lockout: four faults of its first versions

Each fault below was met in hand runs of the uvlo bench (ngspice on the schematic of
ldo_lvlshift at the corner named, output not kept) while the lockout was designed.

- Release at 2.582 V instead of 2.571 V (tt). The first version switched the comparator between
  two taps of the divider. While the decision flipped both tap switches were off, the input
  floated and held the comparator half-way. The hysteresis now shorts a bottom segment of the
  divider, so the input never leaves it.
- VIN_OK pulsed to 1.2 V with VIN at 2.34 V when VREF stepped up after VIN. The VREF-present
  detector released within nanoseconds, before the comparator had turned round. The detector is
  now current-limited, with 0.15 pF on its output, so it releases 22 to 37 us after VREF while the
  comparator needs 1.1 to 1.6 us.
- A threshold spread of 7.4 mV (one sigma, at VIN) from the input pair. Each side of the pair is
  now two 4 um by 4 um devices, which gives 4.5 mV from the transistors and 2.9 mV from the
  resistors.
- 0.62 uA from VIN at ff_hot with a 15 MOhm divider, against 0.6 uA for the lockout and its
  detectors. The divider is now 26 MOhm, and the block draws 0.48 uA there.
- VIN_OK rose at 2.34 V of VIN with VREF absent, when VIN came up in 20 us (tt, ss_hot and
  ff_hot, in a scratch bench of the lockout alone with VREF stepped in 80 us later). The delay
  capacitor of the VREF-present detector charges at 7.5 nA (50 mV/us), so its output lagged the
  ramp of 0.12 V/us and read VREF as present; the uvlo bench's ramp of 25 mV/us without VREF
  is followed. A second copy of the detector without the
  capacitor, either one holding the lockout, closed it in that bench, but 2 of 4 mismatch
  operating points of the dc bench at ss_cold then failed (hand runs of the sign-off decks at
  1 mA), so it was taken out. This case is open and stands among the operating conditions.

A slow VREF ramp is not covered: with VIN held at 2.34 V and VREF rising over 1 ms, VIN_OK is
high while VREF lies between the detector's threshold (0.66 V at ff_hot to 0.90 V at ss_cold) and
0.98 V. A coarse detector cannot close this; it would need a second reference near 0.91 V. The
datasheet lists it among the operating conditions: VREF must be present before VIN passes
2.35 V, or come up within tens of microseconds.
