* pd measurement, larger draw without VDDD

* Draw from VINA, ramping 0.3 to 0.7 uA across the window
VINA VINA 0 3.3
IDRAWA VINA 0 pwl(0 50u 10u 50u 12u 0.3u 15u 0.3u 20u 0.7u)

* Draw from VINB, ramping 1.5 to 2.5 uA across the window
VINB VINB 0 3.3
IDRAWB VINB 0 pwl(0 20u 10u 20u 12u 1.5u 15u 1.5u 20u 2.5u)

* Drive VOUT through a spike before the window and two bumps inside it
VDRIVE VOUT 0 pwl(0 0 8u 0 10u 0.5 12u 0 15u 0 16u 0.03 17u 0 18u 0.08 19u 0 20u 0)
VDRIVEB VOUTB 0 0.3

.tran 20n 20u 0 10n
.include ../../benches/measure/pd.inc

.end
