* por measurement, the larger VOUT peak second in the power-on and brown-out windows

* Hold VDDD at 1.2 V so half of it is 0.6 V
VDDD VDDD 0 1.2
VSUPPLY VIN 0 pwl(0 0 20u 3.3 101u 3.3)

* Peaks of 1.22 and 1.25 V on power-on, 1.23 and 1.27 V after the brown-out, 1.24 and 1.21 V in the dip
VDRIVE VOUT 0 pwl(0 0 30u 0 31u 1.22 32u 1.2 34u 1.25 35u 1.2 51u 1.2 53u 0 70u 0 72u 1.23 74u 1.2 76u 1.27 78u 1.2 87u 1.2 88u 1.24 89u 1.2 90u 1.21 92u 1.2 101u 1.2)

* High from 36 us, low before VOUT falls, a 0.18 V glitch with VOUT at 0 V, back at 1.1 V from
* 80 us and at 0.9 V from 95 us
VPGOOD PGOOD 0 pwl(0 0 36u 0 36.1u 1.2 50.5u 1.2 50.6u 0 59.9u 0 60u 0.18 60.1u 0 80u 0 80.1u 1.1 95u 1.1 95.1u 0.9 101u 0.9)

* An 80 mV bump at 95 us
VFAULT FAULT 0 pwl(0 0 94.9u 0 95u 0.08 95.1u 0 101u 0)

* Run only, leaving the measurement to the test
* The test places the .control lines of benches/por.sp after the tran line below.
.control
tran 50n 101u 0 50n
.endc

.end
