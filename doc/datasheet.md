# notaf_ldo datasheet

Output-capacitorless 1.2 V low-dropout regulator, IHP SG13G2.

The error amplifier with its compensation network (ldo_ea) and the power-good comparator
(ldo_pgood) are drawn. Every figure below comes from the regulator's benches with those two
blocks as their extracted netlists (Magic, capacitance only) and the other blocks as schematics
(kit transistors with junction areas and estimated wire loads, the sequencer as kit cells at
transistor level). They come from the run of `signoff run signoff/notaf_ldo.toml` in the work tree at commit
e9fd38e, started on 2026-12-25 at 23:24 UTC, where every row was met but the five rows whose parts
are not built yet and the por rows at ss_cold, where that run stopped on a time step. The por
rows at every corner come from `signoff sim signoff/notaf_ldo.toml por` at commit 431d783, whose
bench takes a shorter maximum step and whose circuits are those of e9fd38e.
The drawn blocks' own configurations, `notaf_ldo_ea` and `notaf_ldo_pgood`, ended SIGNOFF PASS in
the run on a clean clone of commit 4ef9b83 (18:34 UTC); neither block has changed since. No figure
here comes from the real-number model, which is not built yet.

Corners are those of the locked limits: tt at 3.3 V and 27 C; ss_cold and ss_hot at 2.7 V and
-40 C and 125 C; ff_hot and ff_cold at 3.6 V and 125 C and -40 C; resistor and capacitor corners
follow the MOS corner. VDDD is 1.2 V at tt, 1.08 V at ss and 1.32 V at ff. The power-down bench
runs at 125 C at every MOS corner. Mismatch rows run 10 fixed-seed samples at tt. The crossing
corners are in `doc/crossings.md`.

## Conditions

VREF 1.0 V through 10 kOhm; IBIAS 500 nA with 20 MOhm and 1 pF of source shunt; 200 pF of
cap_cmim at VOUT, VSENSE joined to VOUT through 1 Ohm; CLK 1 MHz; logic inputs through 1 kOhm.
VREF and IBIAS must be present before VIN rises, or VIN must rise no faster than 25 mV/us until
they are. With VREF absent and VIN rising in 20 us to 2.34 V, VIN_OK rose early (tt, ss_hot and
ff_hot); with VIN held just under 2.35 V and VREF rising over a millisecond, VIN_OK can rise early
too (`doc/failures/uvlo.md`).

## Start-up and supplies

The macro stays in power-down until VIN is valid. A lockout compares a divider of VIN with VREF.
VIN_OK, at VDDD level, rises at 2.55 to 2.59 V of VIN and falls at 2.38 to 2.41 V (tt with
mismatch; 2.57 V and 2.39 to 2.40 V at every corner). On a 2 us step it falls 0.23 to 0.31 us
after VIN passes the falling level (uvlo bench, `signoff sim signoff/notaf_ldo.toml uvlo` at
e9fd38e). While it is low the sequencer is held in OFF, CMP is
held low and the analog blocks are forced into power-down, whatever EN says. You can therefore
raise EN before VIN. After a brown-out below the falling level the macro restarts with a soft
start.

| Figure (por bench: VIN from 0 V in 20 us with EN high, 1.8 V for 5 us, 2.5 V for 5 us, 1 mA) | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold | Unit |
|---|---|---|---|---|---|---|---|
| VOUT peak on power-on (own row) | at most 1.32 | 1.197 | 1.190 | 1.192 | 1.198 | 1.198 | V |
| VOUT peak after the brown-out (own row) | at most 1.32 | 1.197 | 1.190 | 1.193 | 1.198 | 1.198 | V |
| VOUT peak after the dip to 2.5 V (own row) | at most 1.32 | 1.220 | 1.203 | 1.205 | 1.228 | 1.223 | V |
| PGOOD while VOUT is below 93 %, share of VDDD (own row) | at most 0.1 | 0.000003 | 0.000002 | 0.000003 | 0.000043 | 0.000003 | |
| PGOOD before the dip and at the end (own rows) | at least 0.6 | 1.2 | 1.08 | 1.08 | 1.32 | 1.32 | V |
| FAULT, highest over the run (own row) | at most 0.1 | 0.0006 | 0.0005 | 0.0005 | 0.0008 | 0.0007 | V |

PGOOD is clean on power-on, through the brown-out and through the dip. In the brown-out VIN falls
at 0.9 to 1.8 V/us, and VIN_OK, with PGOOD, falls 0.12 to 0.26 us after VIN passes 2.39 V (read
from the por waveforms of the CI run on commit a48e43f, which has these circuits). The sequencer's
reset then powers the regulator down, and VOUT passes 93 % 2 to 14 ns after PGOOD has fallen; PGOOD
leads because the same reset drives both. With the earlier, slower lockout, VOUT sagged under 93 %
about 0.17 us after the crossing at ff_hot from the line edge alone
(`doc/failures/por-pgood-brownout.md`). Because its mirror's current drops with VIN's slope, the
lockout trips early on a steep fall, by hand from about 2 V/us at tt; a dip from 3.6 to 2.5 V in 1
us does not trip it. PGOOD first rises 25.5 to 37.5 us after VIN starts, so the brown-out at 42 us
starts from regulation.

## Regulation

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold | Unit |
|---|---|---|---|---|---|---|---|
| VOUT, 10 uA to 2 mA, both VIN ends, mismatch samples: least | at least 1.152 | 1.190 | 1.190 | 1.187 | 1.189 | 1.191 | V |
| VOUT, same: greatest | at most 1.248 | 1.208 | 1.207 | 1.209 | 1.210 | 1.207 | V |
| Phase margin, least of 10 uA, 200 uA and 2 mA | at least 45 | 60.1 | 62.3 | 60.9 | 64.8 | 57.3 | deg |
| Undershoot, 10 uA to 1 mA in 5 us | at most 100 | 52.6 | 56.7 | 70.1 | 78.4 | 48.1 | mV |
| Overshoot, 1 mA to 10 uA in 5 us (own row) | at most 120 | 67.1 | 79.8 | 87.1 | 62.7 | 55.5 | mV |
| PSRR at 1 kHz, 1 mA | at least 40 | 67.6 | 57.9 | 57.1 | 73.7 | 74.3 | dB |
| PSRR at 10 kHz, 1 mA (stretch) | at least 40 | 66.7 | 48.6 | 50.0 | 86.0 | 79.0 | dB |
| VREF to VOUT gain at 10 kHz (own row) | at most 3 | 1.40 | 1.34 | 1.33 | 1.44 | 1.45 | dB |
| Quiescent current at 10 uA and at 1 mA | at most 12 | 8.28 | | | | | uA |

## Wake-up and power-down

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold | Unit |
|---|---|---|---|---|---|---|---|
| Wake-up, EN to VOUT within 2 % and PGOOD high, 1 mA | at most 30 | 14.5 | 18.8 | 16.3 | 12.9 | 12.8 | us |
| VIN current peak during wake-up | at most 10 | 1.007 | 1.005 | 1.006 | 1.007 | 1.007 | mA |
| VOUT at the end of the wake-up run | 1.152 to 1.248 | 1.198 | 1.197 | 1.197 | 1.198 | 1.198 | V |
| VOUT peak during wake-up (own row) | at most 1.32 | 1.198 | 1.197 | 1.197 | 1.198 | 1.198 | V |
| Power-down VIN current, 125 C | at most 1 | 0.294 | 0.228 | 0.228 | 0.376 | 0.376 | uA |
| Power-down VIN current with VDDD at 0 V, 125 C (own row) | at most 1 | 0.279 | 0.221 | 0.221 | 0.355 | 0.355 | uA |
| VOUT 15 to 20 us into power-down from 1.2 V, 125 C (own row) | at most 60 | 0.015 | 0.060 | 0.060 | 0.027 | 0.027 | mV |

Most of the power-down current is the lockout, which must watch VIN in power-down too.

## Blocks (own rows)

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold | Unit |
|---|---|---|---|---|---|---|---|
| VOUT at which CMP rises (93 %), nominal | 1.104 to 1.128 | 1.1205 | 1.1203 | 1.1199 | 1.1202 | 1.1205 | V |
| Same, 10 mismatch samples at tt | 1.104 to 1.128 | 1.116 to 1.127 | | | | | V |
| VOUT at which CMP falls (87 %), nominal | 1.032 to 1.056 | 1.0409 | 1.0407 | 1.0399 | 1.0408 | 1.0419 | V |
| Same, 10 mismatch samples at tt | 1.032 to 1.056 | 1.033 to 1.044 | | | | | V |
| CMP fall after 20 mV of overdrive | at most 1 | 0.48 | 0.39 | 0.48 | 0.58 | 0.46 | us |
| CMP edges on a slow ramp through both thresholds | exactly 2 | 2 | 2 | 2 | 2 | 2 | |
| CMP with the bias off | at most 100 | 0.000013 | 0.0000016 | 0.000039 | 0.00017 | 0.000026 | mV |
| CMP with VIN_OK low, bias on, VOUT at 1.2 V | at most 100 | 0.0052 | 0.0050 | 0.0145 | 0.0076 | 0.0022 | mV |
| Bias: tail units within 2 % after enable | at most 1 | 0.66 | 0.85 | 0.73 | 0.47 | 0.56 | us |
| Bias: least VDS margin of the cascoded outputs | at least 100 | 412 | 670 | 343 | 143 | 384 | mV |
| Slowest level-shifter edge | at most 20 | 3.6 | 4.3 | 6.8 | 3.9 | 2.3 | ns |
| Lockout release, nominal | 2.5 to 2.65 | 2.569 | 2.569 | 2.570 | 2.569 | 2.568 | V |
| Same, 10 mismatch samples at tt | 2.5 to 2.65 | 2.550 to 2.587 | | | | | V |
| Lockout fall, nominal | 2.35 to 2.45 | 2.395 | 2.395 | 2.397 | 2.397 | 2.394 | V |
| Same, 10 mismatch samples at tt | 2.35 to 2.45 | 2.378 to 2.411 | | | | | V |
| Divider hold margin, nominal | at least 30 | 95.9 | 73.9 | 135.8 | 134.1 | 72.0 | mV |
| Same, 10 mismatch samples at tt | at least 30 | 94.1 to 98.3 | | | | | mV |

## Layout

| Block | Area | Wiring capacitance | Checks |
|---|---|---|---|
| ldo_ea with R_HP and C_HP | 4383.5 um2 (about 83.5 by 52.5 um) | 240 fF | DRC clean, LVS match |
| ldo_pgood | 1731.9 um2 (about 42.4 by 40.3 um) | 133 fF | DRC clean, LVS match |

The three inputs of ldo_ea lie in one common-centroid row with dummies at both ends, its mirror
units are interdigitated and its tail units sit in one row with dummies. The comparator's two
pairs are cross-coupled. Substrate ties ring every NMOS group and each PMOS well is tied to its
source rail; the comparator's VDDD devices have a well of their own. Pictures:
`img/layout_ldo_ea.png` and `img/layout_ldo_pgood.png`.

## Curves

Drawn by `make plots` from runs at tt on the schematic of the first cut, not yet redrawn with the
extracted core:

- `img/wake_tt.png`: VOUT, PGOOD and VIN current from EN at 1 mA (wake bench).
- `img/loop_tt.png`: loop gain and phase from Tian's injection at 10 uA, 200 uA and 2 mA.
- `img/psrr_tt.png`: VIN to VOUT rejection at 1 mA.

## Not characterised yet

The real-number model, the sequencer's self-checking bench and reset test and the sequencer's
routed flow are not built yet; `signoff/pending` lists them.
