* wake measurement, VOUT settles after PGOOD

* Hold VDDD at 1.32 V so half of it is 0.66 V
VDDD VDDD 0 1.32

* Raise EN over 1 us and PGOOD over 0.2 us
VENABLE EN 0 pwl(0 0 5u 0 6u 1.32)
VPGOOD PGOOD 0 pwl(0 0 15u 0 15.2u 1.32 40u 1.32)

* Ramp VOUT to 1.19 V, overshoot out of the band to 1.3 V and come back
VDRIVE VOUT 0 pwl(0 0 6u 0 10u 1.19 25u 1.19 27u 1.3 29u 1.19 31u 1.19 32u 1.2 33u 1.19 40u 1.19)

* Draw 80 mA before EN, then 35 and 20 mA, then push 60 mA back
VIN VIN 0 3.3
IDRAW VIN 0 pwl(0 0 1u 0 2u 80m 3u 0 7u 0 8u 35m 9u 0 14u 0 15u 20m 16u 0 30u 0 31u -60m 32u 0 40u 0)

* Comparator inside the macro: up at 9.5 us with VOUT at 1.04125 V
.subckt holder
VCMP CMP 0 pwl(0 0 9.45u 0 9.55u 1.32 40u 1.32)
.ends holder
XDUT holder

* Run only, leaving the measurement to the test
* The test places the .control lines of benches/wake.sp after the tran line below.
.control
tran 10n 41u 0 10n
.endc

.end
