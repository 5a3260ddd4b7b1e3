# Operating point lost to the lockout

With the first VIN lockout in ldo_lvlshift, ngspice's Newton operating point of the whole
regulator never converged directly: every op of the dc, loop, step and psrr benches fell back to
the transient operating point, 15 to 20 s each, and a few did not converge at all ("timestep too
small" at the VIN_OK follower). Hand runs of one op at 1 mA (tt, schematic with the extracted
core, output not kept) converged with the previous level shifter and failed with the new one.

Causes, found by cutting paths in hand runs:
- A stack of four long NMOS as the VIN_OK leak left three floating inner nodes, on which the
  transient operating point stalled. One 400 um device replaces it.
- Gmin stepping pulls every node towards 0 V, and the 26 MOhm divider fades much sooner than
  VREF behind its 10 kOhm source. Half-way through the stepping the lockout tripped, forced
  power-down, and released again with the whole regulator turning on in one step, which failed.

Fix: VREF reaches the comparator's reference side through 7 units of the divider's resistor, so
both inputs fade alike; the comparator's decision is a current against half its tail, held up
by a small load from the PMOS reference while the IBIAS pin is still starved; the hysteresis
switch is driven from inverted VALID_H, so the whole lockout flips at once; and the force
NAND's pull-ups are long, so FORCE cannot rise in the first steps. At tt the dc bench's 120
operating points and the loop bench's 6 then converged by gmin stepping with no fallback
(`signoff sim` at tt, schematic with the extracted core). A sweep of 32 mismatch seeds at tt
(384 ops, hand runs) still found 4 that fall back, as many as with the previous level shifter.
