* iq measurement, run ends at 70 us

.param iload=10u

* Draw the load and a quiescent current from VIN
VIN VIN 0 3.3
ILOAD VIN 0 pwl(0 0 20u 0 25u {iload})
IQUIESCENT VIN 0 pwl(0 0 5u 400u 20u 400u 25u 20u 60u 20u 80u 30u)

* Stop inside the 60 to 80 us window
.tran 20n 70u
.include ../../benches/measure/iq.inc

.end
