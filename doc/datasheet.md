# notaf_ldo datasheet

Output-capacitorless 1.2 V low-dropout regulator, IHP SG13G2, first cut.

Every figure below is from the schematic: transistors of the kit with junction areas and
estimated wire loads, the sequencer as kit cells at transistor level, no layout extracted.
They come from one run of `signoff run signoff/notaf_ldo.toml`, the run that ended on
2026-12-25 at 13:46 UTC with SIGNOFF OPEN and 26 of 31 specification items met; the five open
items are the parts not built yet. No figure here comes from the real-number model, which is not built yet.

Corners are those of the locked limits: tt at 3.3 V and 27 C; ss_cold and ss_hot at 2.7 V and
-40 C and 125 C; ff_hot and ff_cold at 3.6 V and 125 C and -40 C; resistor and capacitor
corners follow the MOS corner. VDDD is 1.2 V at tt, 1.08 V at ss and 1.32 V at ff. The power-
down bench runs at 125 C at every MOS corner, so ss_cold and ss_hot give the same power-down
figures, as do ff_hot and ff_cold. It starts with VOUT at 1.2 V and EN low, so the discharge
runs before the current is read.

## Conditions

VREF 1.0 V through 10 kOhm; IBIAS 500 nA with 20 MOhm and 1 pF of source shunt; 200 pF of
cap_cmim at VOUT, VSENSE joined to VOUT through 1 Ohm; CLK 1 MHz; logic inputs through 1 kOhm.

## Regulation

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold | Unit |
|---|---|---|---|---|---|---|---|
| VOUT, 10 uA to 2 mA, both VIN ends, mismatch samples: least | at least 1.152 | 1.1893 | 1.1889 | 1.1871 | 1.1890 | 1.1903 | V |
| VOUT, same: greatest | at most 1.248 | 1.2099 | 1.2094 | 1.2109 | 1.2116 | 1.2095 | V |
| Phase margin at 10 uA | at least 45 | 67.0 | 70.3 | 78.8 | 71.3 | 57.1 | deg |
| Phase margin at 200 uA | at least 45 | 69.4 | 69.5 | 64.3 | 71.1 | 71.3 | deg |
| Phase margin at 2 mA | at least 45 | 61.0 | 62.4 | 61.1 | 66.2 | 69.9 | deg |
| Undershoot, 10 uA to 1 mA in 5 us | at most 100 | 51.5 | 56.7 | 68.9 | 76.0 | 47.3 | mV |
| Overshoot, 1 mA to 10 uA in 5 us (own row) | at most 120 | 66.3 | 78.8 | 85.8 | 61.9 | 54.9 | mV |
| PSRR at 1 kHz, 1 mA | at least 40 | 68.5 | 58.6 | 57.4 | 75.8 | 76.1 | dB |
| PSRR at 10 kHz, 1 mA (stretch) | at least 40 | 71.6 | 49.9 | 50.8 | 76.9 | 70.1 | dB |
| VREF to VOUT gain at 10 kHz (own row) | at most 3 | 1.41 | 1.34 | 1.33 | 1.44 | 1.45 | dB |
| Quiescent current at 10 uA | at most 12 | 6.85 | | | | | uA |
| Quiescent current at 1 mA | at most 12 | 6.85 | | | | | uA |

Nine of the 600 operating points behind the VOUT rows converged only by ngspice's transient
fallback; `doc/failures/operating-point.md` says what was read of them.

## Wake-up and power-down

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold | Unit |
|---|---|---|---|---|---|---|---|
| Wake-up, EN to VOUT within 2 % and PGOOD high, 1 mA | at most 30 | 14.5 | 18.6 | 16.3 | 12.9 | 12.8 | us |
| VIN current peak during wake-up | at most 10 | 1.005 | 1.004 | 1.004 | 1.006 | 1.006 | mA |
| VOUT at the end of the wake-up run | 1.152 to 1.248 | 1.1979 | 1.1973 | 1.1969 | 1.1980 | 1.1983 | V |
| VOUT peak during wake-up (own row) | at most 1.32 | 1.198 | 1.197 | 1.197 | 1.198 | 1.198 | V |
| Power-down VIN current, 125 C | at most 1 | 0.018 | 0.008 | 0.008 | 0.029 | 0.029 | uA |
| Power-down VIN current with VDDD at 0 V, 125 C (own row) | at most 1 | 0.003 | 0.001 | 0.001 | 0.008 | 0.008 | uA |
| VOUT 15 to 20 us into power-down from 1.2 V, 125 C (own row) | at most 60 | 0.015 | 0.060 | 0.060 | 0.027 | 0.027 | mV |

VOUT does not overshoot at wake-up: the divider hold keeps FB on the soft-start node until just
before the error amplifier's input pair conducts, and VOUT then rises from below its target.

## Blocks (own rows)

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold | Unit |
|---|---|---|---|---|---|---|---|
| VOUT at which CMP rises (93 %), through the power-good string | 1.104 to 1.128 | 1.1203 | 1.1202 | 1.1196 | 1.1198 | 1.1204 | V |
| VOUT at which CMP falls (87 %), through the power-good string | 1.032 to 1.056 | 1.0414 | 1.0411 | 1.0405 | 1.0416 | 1.0423 | V |
| CMP fall after 20 mV of overdrive | at most 1 | 0.42 | 0.34 | 0.40 | 0.48 | 0.41 | us |
| CMP edges as VOUT ramps slowly down and up through both thresholds | exactly 2 | 2 | 2 | 2 | 2 | 2 | |
| CMP while the bias is off | at most 100 | 0.00001 | 0.000002 | 0.00004 | 0.0002 | 0.00003 | mV |
| Slowest level-shifter edge | at most 20 | 3.5 | 4.2 | 6.7 | 3.8 | 2.3 | ns |
| NBIAS settled within 2 % after enable, 16 unit loads | at most 1 | 0.70 | 0.67 | 0.85 | 0.80 | 0.62 | us |
| Divider hold opens before the pair's tail reaches a tenth of its current, in VREFS | at least 30 | 90 | 69 | 131 | 127 | 66 | mV |
| Hold switch's gate with VREFS at 1.0 V | at most 300 | 0.033 | 0.040 | 0.040 | 0.031 | 0.026 | mV |

## Curves

Drawn by `make plots` from runs at tt on the schematic:

- `img/wake_tt.png`: VOUT, PGOOD and VIN current from EN at 1 mA (wake bench).
- `img/loop_tt.png`: loop gain and phase from Tian's injection at 10 uA, 200 uA and 2 mA
  (loop bench).
- `img/psrr_tt.png`: VIN to VOUT rejection at 1 mA (psrr bench).

## Not characterised yet

The real-number model, the sequencer's self-checking bench and reset test, the sequencer's
routed flow, the drawn core with its extracted runs, the crossings outside the locked
corners and the planted faults are not built yet; `signoff/pending` lists them.
