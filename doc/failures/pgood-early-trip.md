# Comparator rising early on the wake-up ramp

In the ordinary wake-up at tt the comparator's output first rose with VOUT at 1.083 V, 1.1 us
before the power-good tap reached 1.0 V, while its slow-ramp threshold was 1.1205 V (extracted
comparator). A run of the regulator's blocks with the bias and power-down driven directly showed
the same: CMP rose at 14.69 us with VOUT at 1.0827 V, PGR at 0.958 V and the VREF pin at 0.947 V
(scratch deck of ldo_core, extracted ldo_ea and ldo_pgood, tt, 2026-12-26).

Cause: the comparator was right about its inputs. The soft start draws its current through the
VREF pin's 10 kOhm source, up to 66 uA when it starts, so the pin sags by two thirds of what the
soft start still has to climb. With VOUT at 90 % the pin was 53 mV low, and the comparator, which
uses the pin as its reference, tripped on it.

Fix, in three steps:

1. The comparator samples the pin while the bias is off, through about 200 kOhm into 1 pF, and
   holds that value from BIAS_EN_H's rise until its first rising decision, after which it tracks
   the pin again. With the hold alone CMP rose at VOUT 1.1288 V at tt on the schematic, just over
   the 1.128 V limit, because two delays remained: the power-good string's own capacitance held
   PGR about 200 ns behind VOUT, and the comparator needs about 0.3 us to swing its output node on
   a ramp of 26 mV/us.
2. A 1 pF capacitor from VSENSE to PGR and a tap 3 mV lower moved the first rise to 1.1226 V (tt),
   1.1219 V (ss_cold) and 1.1199 V (ff_hot) on the schematic. On the drawn comparator it rose at
   1.136 to 1.143 V over the five corners (`signoff run signoff/notaf_ldo.toml` on commit cbb89a5):
   the held reference ran on a track between PGR and PGF, 5.7 fF to each, so it rose by about
   11 mV with them on the ramp, and the output node carries about 20 fF of wiring.
3. The held reference moved beyond a VSS track (PGR and PGF now keep VSS on both sides and couple
   0.23 and 0.21 fF to it), which gave 1.1316 V at tt, and the speed-up capacitor grew to 3 pF, so
   that PGR leads its share of VOUT on the ramp by about as much as the output node lags. The first
   rise is then 1.1150 V (tt), 1.1081 V (ss_cold), 1.1120 V (ss_hot), 1.1225 V (ff_hot) and 1.1186 V
   (ff_cold), and the slow-ramp thresholds stay inside their rows (rise 1.1077 to 1.1257 V and fall
   1.0335 to 1.046 V over 10 mismatch samples at tt), from `signoff sim` of the wake and pgood
   benches on the extracted comparator, 2026-12-26.

The wake bench holds the first rise to 1.104 to 1.128 V at every corner (row wake_cmp_rise).
