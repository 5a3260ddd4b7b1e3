* step measurement, deep dip first

* Drive VOUT through two dips and two release bumps
VDRIVE VOUT 0 pwl(0 0 10u 1.19 15u 1.19 20u 1.21 25u 1.21 30u 1.15 35u 1.2 40u 1.2 45u 1.17 50u 1.2
+ 52u 1.2 55u 1.4 58u 1.2 60u 1.2 70u 1.25 75u 1.2 80u 1.2 85u 1.23 90u 1.2 95u 1.2 100u 1.21)

* Drive CMP low until 13 us, then through two dips
VCOMPARATOR CMP 0 pwl(0 0 12u 0 13u 1.2 35u 1.2 40u 0.4 45u 1.2 70u 1.2 75u 0.7 80u 1.2 100u 1.2)

.tran 10n 100u
.include ../../benches/measure/step.inc

.end
