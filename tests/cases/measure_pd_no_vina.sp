* pd measurement, first supply missing

* Draw from a first supply named VSUPPLYA
VSUPPLYA VINA 0 3.3
IDRAWA VINA 0 pwl(0 50u 10u 50u 12u 1.5u 15u 1.5u 20u 2.5u)

* Draw from VINB
VINB VINB 0 3.3
IDRAWB VINB 0 pwl(0 20u 10u 20u 12u 0.3u 15u 0.3u 20u 0.7u)

* Drive VOUT
VDRIVE VOUT 0 pwl(0 0 15u 0 16u 0.08 17u 0 18u 0.03 19u 0 20u 0)

.tran 20n 20u 0 10n
.include ../../benches/measure/pd.inc

.end
