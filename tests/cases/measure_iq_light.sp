* iq measurement, 10 uA load

.param iload=10u

* Draw the load and a quiescent current from VIN
* The quiescent draw ramps from 20 to 30 uA across the window, so its average is 25 uA.
VIN VIN 0 3.3
ILOAD VIN 0 pwl(0 0 20u 0 25u {iload})
IQUIESCENT VIN 0 pwl(0 0 5u 400u 20u 400u 25u 20u 60u 20u 80u 30u)

.tran 20n 80u
.include ../../benches/measure/iq.inc

.end
