* por measurement, the larger VOUT peak second in the power-on and brown-out windows

* Hold VDDD at 1.2 V so half of it is 0.6 V
VDDD VDDD 0 1.2
VSUPPLY VIN 0 pwl(0 0 20u 3.3 86u 3.3)

* Peaks of 1.22 and 1.25 V on power-on, 1.23 and 1.27 V after the brown-out, 1.24 and 1.21 V in the dip
VDRIVE VOUT 0 pwl(0 0 30u 0 31u 1.22 32u 1.2 34u 1.25 35u 1.2 43u 1.2 45u 0 56u 0 58u 1.23 60u 1.2 62u 1.27 64u 1.2 74u 1.2 75u 1.24 76u 1.2 77u 1.21 79u 1.2 86u 1.2)

* High from 36 us, low before VOUT falls, a 0.18 V glitch with VOUT at 0 V, back at 1.1 V from
* 66 us and at 0.9 V from 82 us
VPGOOD PGOOD 0 pwl(0 0 36u 0 36.1u 1.2 42.5u 1.2 42.6u 0 49.9u 0 50u 0.18 50.1u 0 66u 0 66.1u 1.1 82u 1.1 82.1u 0.9 86u 0.9)

* An 80 mV bump at 82 us
VFAULT FAULT 0 pwl(0 0 81.9u 0 82u 0.08 82.1u 0 86u 0)

* Run only, leaving the measurement to the test
* The test places the .control lines of benches/por.sp after the tran line below.
.control
tran 50n 86u 0 50n
.endc

.end
