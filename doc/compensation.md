# Compensation

notaf_ldo is compensated by active feedback after H. Faraji Baghtash and Kh. Monfaredi, "A
Novel Active Feedback Frequency Compensation Scheme for Two-Stage OTA", Iranian Journal of
Electrical and Electronic Engineering, 2019. A high-pass copy of VSENSE, through C_HP into
R_HP, drives the third input (CP) of the error amplifier, on the same side as FB. The GATE
node carries no Miller capacitor, so it stays light (about 90 fF) and the pass device's pole
stays high at every load.

## Loop model

`scripts/compensation.tcl` holds the reference's closed form (Section 2, equations 7 and 10)
and the loop model of this regulator: the error amplifier's half transconductance into the
GATE node, the pass device into VOUT with 200 pF, the divider with its high-frequency ratio
c = C_top / (C_top + C_bottom) and its pole and zero, the high-pass path R_HP C_HP, and a
floor of the return node. It scans tau = R_HP C_HP and gives the margin at each load, and
maps each load onto the reference's alpha and beta0. Its tests are in
`tests/test_compensation.tcl` with their inputs in `tests/cases/`.

`make compensation` runs it on `scripts/ldo_loop.txt`, which holds the drawn divider and C_HP
and hand estimates of the transconductances. Output of that run (model):

| tau (ns) | PM at 10 uA | PM at 200 uA | PM at 2 mA |
|---|---|---|---|
| 10.0 | 56.9 | 71.5 | 69.9 |
| 12.5 | 63.8 | 70.4 | 64.7 |
| 15.0 | 69.9 | 67.0 | 58.7 |
| 17.5 | 75.1 | 62.7 | 53.1 |

The model's best tau is 12.5 ns (R_HP 10 kOhm with C_HP 1.25 pF), worst margin 63.8 degrees.
Mapped onto the reference's form at that tau, alpha is 0.057, 0.53 and 0.93 and beta0 is 20
at 10 uA, 200 uA and 2 mA. Equation 7 (unity gain) is not met there (residuals 312, 4.1 and
-0.9), and at 10 uA equation 10 is outside its domain (D(s) has real roots). The closed form
describes a two-stage amplifier with one feedback factor; this loop has the shaped divider
and the third input in parallel with it, so its numeric margins, not equation 10, set the
choice.

## The reference's worked example

Section 4 gives beta0 = 0.66, p1 = 162 kHz, p2 = 18.75 MHz, a 60 dB gain and alpha = 2.23 for
50 degrees. The script reproduces alpha = 2.23 from equation 10 only with A0 = 679 (56.6 dB);
with 60 dB equation 10 gives alpha = 3.15. At A0 = 679 equation 7 is not met (residual -1.07),
and the exact margin of A/(1 + A beta) is 47.7 degrees. So the worked example is reproduced
with A0 = 679, not with the stated 60 dB.

## C_HP sweep on the transistors

`make chp-sweep` runs the loop bench (Tian's two-run injection between VOUT and VSENSE) at tt
on the schematic for each C_HP, with R_HP at its drawn 13.2 kOhm (rsil 0.5 um by 960 um).
Output of that run, margins in degrees (schematic, tt):

| C_HP (pF) | side (um) | PM at 10 uA | PM at 200 uA | PM at 2 mA |
|---|---|---|---|---|
| 0.5 | 18.26 | 41.8 | 59.3 | 90.0 |
| 0.75 | 22.36 | 51.1 | 69.4 | 81.7 |
| 1.0 | 25.82 | 59.7 | 71.6 | 70.7 |
| 1.25 | 28.87 | 67.0 | 69.4 | 61.0 |
| 1.5 | 31.62 | 72.7 | 65.4 | 53.2 |
| 2.0 | 36.51 | 78.7 | 56.0 | 42.0 |

Light load wants more C_HP and heavy load less. C_HP = 1.25 pF (tau 16.5 ns) gives the
highest worst-case margin at tt, 61.0 degrees, and more at 10 uA than 1.0 pF, where the cold
fast corner loses most; at the five corners of the locked limits the worst margin is 57.1 degrees
(ff_cold, 10 uA), against 45, from `signoff run signoff/notaf_ldo.toml` on the schematic. The
transistors prefer a longer tau than the model (16.5 ns against 12.5 ns) because the model's
gate-node capacitance and pass transconductances are hand estimates.

## Resistor body capacitance

Magic's capacitance-only extraction, which the sign-off tool simulates, puts the capacitance of
each rsil segment's body of R_HP on a node of its own that no resistor terminal touches. In ldo_ea
that is 63.8 fF to other nodes (mostly VSS) and 68.0 fF between the 30 segments, and the
simulation loses it. `make loop-rsil` stands in for it. It extracts the drawn ldo_ea the same way
(Magic, GDS flattened, capacitance only), moves each body's capacitance half onto each end of its
segment with `scripts/rsil_body.tcl`, and runs the loop bench at tt on both netlists. A quarter of
the capacitance between neighbouring segments then lands between their shared end and itself
(17.7 fF) and is dropped. The script's tests are in `tests/test_rsil_body.tcl`.

Output of `make loop-rsil` on commit 9f92d16, margins in degrees (extracted layout of ldo_ea,
the other blocks as schematics, tt, 39 s for both netlists and the three loads):

| netlist | PM at 10 uA | PM at 200 uA | PM at 2 mA |
|---|---|---|---|
| as extracted, bodies floating | 66.25 | 68.98 | 60.47 |
| bodies on their segments' ends | 66.22 | 68.76 | 60.23 |

The first row equals the tt figures of `signoff run signoff/notaf_ldo_ea.toml` on the same
layout and circuit. The body capacitance costs at most 0.24 degrees, against a
worst margin of 56.77 degrees in that run (ff_cold, 10 uA) and the specification's 45.
