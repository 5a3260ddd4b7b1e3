* step measurement, run ends at 80 us

* Drive VOUT through two dips and two release bumps
VDRIVE VOUT 0 pwl(0 0 10u 1.19 15u 1.19 20u 1.21 25u 1.21 30u 1.17 35u 1.2 40u 1.2 45u 1.15 50u 1.2
+ 60u 1.2 70u 1.23 75u 1.2 80u 1.2 85u 1.25 90u 1.2 95u 1.2 100u 1.21)

* Drive CMP low until 13 us, then through two dips
VCOMPARATOR CMP 0 pwl(0 0 12u 0 13u 1.2 35u 1.2 40u 0.7 45u 1.2 70u 1.2 75u 0.4 80u 1.2 100u 1.2)

* Stop short of the 95 to 100 us window
.tran 10n 80u
.include ../../benches/measure/step.inc

.end
