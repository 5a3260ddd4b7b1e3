* por measurement, the larger VOUT peak first in the power-on and brown-out windows

* Hold VDDD at 1.2 V so half of it is 0.6 V
VDDD VDDD 0 1.2
VSUPPLY VIN 0 pwl(0 0 20u 3.3 86u 3.3)

* Peaks of 1.25 and 1.22 V on power-on, 1.27 and 1.23 V after the brown-out, 1.21 and 1.24 V in the dip
VDRIVE VOUT 0 pwl(0 0 30u 0 31u 1.25 32u 1.2 34u 1.22 35u 1.2 43u 1.2 45u 0 56u 0 58u 1.27 60u 1.2 62u 1.23 64u 1.2 74u 1.2 75u 1.21 76u 1.2 77u 1.24 79u 1.2 86u 1.2)

* A 0.3 V glitch with VOUT at 0 V; high from 36 us, low before VOUT falls, back at 66 us
VPGOOD PGOOD 0 pwl(0 0 9.9u 0 10u 0.3 10.1u 0 36u 0 36.1u 1.2 42.5u 1.2 42.6u 0 66u 0 66.1u 1.2 86u 1.2)

* A 50 mV bump at 20 us
VFAULT FAULT 0 pwl(0 0 19.9u 0 20u 0.05 20.1u 0 86u 0)

* Run only, leaving the measurement to the test
* The test places the .control lines of benches/por.sp after the tran line below.
.control
tran 50n 86u 0 50n
.endc

.end
