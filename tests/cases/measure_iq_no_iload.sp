* iq measurement, load parameter missing

* Draw a fixed 10 uA load without the iload parameter
VIN VIN 0 3.3
ILOAD VIN 0 pwl(0 0 20u 0 25u 10u)
IQUIESCENT VIN 0 pwl(0 0 5u 400u 20u 400u 25u 20u 60u 20u 80u 30u)

.tran 20n 80u
.include ../../benches/measure/iq.inc

.end
