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

Fix: the comparator samples the pin while the bias is off, through about 200 kOhm into 1 pF, and
holds that value from BIAS_EN_H's rise until its first rising decision, after which it tracks
the pin again. With the hold alone CMP rose at VOUT 1.1288 V at tt, just over the 1.128 V limit,
because two delays remained: the power-good string's own capacitance held PGR about 200 ns
behind VOUT, and the comparator needs about 0.3 us to swing its output node on a ramp of
26 mV/us. A 1 pF capacitor from VSENSE to PGR and a tap 3 mV lower moved the first rise to
1.1226 V (tt), 1.1219 V (ss_cold) and 1.1199 V (ff_hot) with the schematic comparator, and the
slow-ramp threshold to 1.1157 V (pgood bench at tt on the schematic, mismatch 1.1104 to 1.1212 V).
The wake bench holds the first rise to 1.104 to 1.128 V at every corner (row wake_cmp_rise).
