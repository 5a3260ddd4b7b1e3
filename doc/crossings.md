# Crossing corners

Before the corners count as closed, every block's shortest bench runs once at the crossings that
the specification's ranges allow. The runs are outside CI: `make crossings` runs
`signoff sim crossings/notaf_ldo_crossings.toml BENCH --corner CORNER` for every bench and corner
and prints each row line. The configuration holds the same rows as the sign-off configuration.
Every figure here is from the schematic of the block the bench names, run on 2026-12-25.

| Corner | MOS | VIN | VDDD | Temperature | Resistors, capacitors |
|---|---|---|---|---|---|
| ss_cold | ss | 2.7 V | 1.08 V | -40 C | wcs |
| ff_hot_low | ff | 2.7 V | 1.08 V | 125 C | bcs |
| sf_cold | sf (slow N, fast P) | 3.6 V | 1.08 V | -40 C | typical |
| ss_hot_bcs | ss | 2.7 V | 1.08 V | 125 C | bcs |
| ff_cold_wcs | ff | 3.6 V | 1.32 V | -40 C | wcs |

## Results

The last runs: loop from 18:36 to 18:48 UTC and bias, hold and pgood from 18:49 to 18:53 UTC, on
the circuits of commit 4ef9b83; uvlo and lvlshift from 23:23 to 23:24 UTC on commit e9fd38e,
after the lockout's divider and comparator were changed for a fast brown-out
(`doc/failures/por-pgood-brownout.md`). The loop bench simulates the whole regulator with the
other blocks as schematics, so its runs hold the earlier lockout, which sets none of its
figures.

| Row | Limit | ss_cold | ff_hot_low | sf_cold | ss_hot_bcs | ff_cold_wcs | Unit |
|---|---|---|---|---|---|---|---|
| phase_margin, least of 10 uA, 200 uA, 2 mA | at least 45 | 61.98 | 70.62 | 61.92 | 59.81 | 52.30 | deg |
| bias_ready | at most 1 | 0.848 | 0.595 | 0.683 | 0.647 | 0.789 | us |
| bias_margin | at least 100 | 670 | 138 | 545 | 122 | 732 | mV |
| hold_release | at least 30 | 73.9 | 135.4 | 72.6 | 135.6 | 72.5 | mV |
| hold_open | at most 0.3 | 0.00003 | 0.00003 | 0.00003 | 0.00004 | 0.00002 | V |
| pgood_rise | 1.104 to 1.128 | 1.1196 | 1.1185 | 1.1202 | 1.1184 | 1.1207 | V |
| pgood_fall | 1.032 to 1.056 | 1.0416 | 1.0417 | 1.0425 | 1.0415 | 1.0424 | V |
| pgood_response | at most 1 | 0.282 | 0.312 | 0.345 | 0.312 | 0.343 | us |
| pgood_edges | exactly 2 | 2 | 2 | 2 | 2 | 2 | |
| shifter_flip | at most 20 | 4.27 | 5.44 | 2.94 | 6.61 | 2.41 | ns |
| uvlo_rise | 2.5 to 2.65 | 2.5687 | 2.5691 | 2.5686 | 2.5702 | 2.5675 | V |
| uvlo_fall | 2.35 to 2.45 | 2.3947 | 2.3966 | 2.3947 | 2.3968 | 2.3940 | V |
| VIN_OK below 2.35 V of VIN | at most 0.1 | 6e-9 | 2.5e-5 | 3.5e-8 | 9.2e-7 | 1.2e-7 | V |
| VIN_OK with VREF at 0 V | at most 0.1 | 6e-9 | 2.5e-5 | 3.5e-8 | 9.2e-7 | 1.2e-7 | V |

The uvlo and lvlshift rows of the runs on commit 4ef9b83 were met as well (uvlo_rise 2.5685 to
2.5704 V, uvlo_fall 2.3903 to 2.3929 V, the same shifter edges).

## What the crossings found

Two earlier runs of the bias bench missed a row, and the block was changed:

- ss_hot_bcs, 17:10 to 17:30 UTC: bias_margin 97.8 mV against 100 mV. The cascode resistor went
  from 1.55 to 1.67 MOhm.
- ss_cold, 17:53 UTC: bias_ready 1.03 us against 1 us. A capacitor now kicks the mirror gate at
  enable.

`doc/failures/bias-cascode.md` has both. The least phase margin, 52.3 deg at ff_cold_wcs and
2 mA, is 5 degrees under the locked corners' least (57.3 deg at ff_cold, 10 uA); its cause was
not looked into. No other block stopped working or missed a row at a
crossing, so no crossing case was added as a row of its own.
