* iq measurement, 1 mA load

.param iload=1m

* Draw the load and a quiescent current from VIN
VIN VIN 0 3.3
ILOAD VIN 0 pwl(0 0 20u 0 25u {iload})
IQUIESCENT VIN 0 pwl(0 0 5u 400u 20u 400u 25u 50u 60u 50u 80u 70u)

.tran 20n 80u
.include ../../benches/measure/iq.inc

.end
