* wake measurement, PGOOD after VOUT settles

* Hold VDDD at 1.32 V so half of it is 0.66 V
VDDD VDDD 0 1.32

* Raise EN over 1 us and PGOOD over 0.2 us, after a glitch
VENABLE EN 0 pwl(0 0 5u 0 6u 1.32)
VPGOOD PGOOD 0 pwl(0 0 12u 0 12.5u 1.32 13u 1.32 13.5u 0 20u 0 20.2u 1.32 40u 1.32)

* Ramp VOUT into its band, with a spike before EN and two small bumps
VDRIVE VOUT 0 pwl(0 0 1u 0 2u 2.0 3u 0 6u 0 10u 1.2 11u 1.21 12u 1.2 29u 1.2 30u 1.22 31u 1.2 40u 1.2)

* Draw 80 mA before EN, then 20 and 35 mA, then push 60 mA back
VIN VIN 0 3.3
IDRAW VIN 0 pwl(0 0 1u 0 2u 80m 3u 0 7u 0 8u 20m 9u 0 14u 0 15u 35m 16u 0 30u 0 31u -60m 32u 0 40u 0)

* Comparator inside the macro: first up at 9.7 us with VOUT at 1.11 V, down and up again at 20 us
.subckt holder
VCMP CMP 0 pwl(0 0 9.65u 0 9.75u 1.32 12.8u 1.32 12.9u 0 19.95u 0 20.05u 1.32 40u 1.32)
.ends holder
XDUT holder

* Run only, leaving the measurement to the test
* The test places the .control lines of benches/wake.sp after the tran line below.
.control
tran 10n 41u 0 10n
.endc

.end
