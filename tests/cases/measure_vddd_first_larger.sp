* vddd measurement, the larger PGOOD glitch first

* VDDD at 1.2 V, lost from 0.2 to 0.7 us, back from 1.2 to 1.7 us, so it is valid from 1.65 us
VDDD VDDD 0 pwl(0 1.2 0.2u 1.2 0.7u 0 1.2u 0 1.7u 1.2 23u 1.2)

* VIN at 3.3 V
VSUPPLY VIN 0 3.3

* VIN_OK back at 3.25 us, BIAS_EN 2.7 us later, after its old state shows for 0.1 us
VVIN_OK VIN_OK 0 pwl(0 1.2 0.45u 1.2 0.55u 0 3.2u 0 3.3u 1.2 23u 1.2)
VBIAS_EN BIAS_EN 0 pwl(0 1.2 0.6u 1.2 0.7u 0 1.4u 0 1.45u 0.8 1.5u 0 5.9u 0 6u 1.2 23u 1.2)

* VOUT falls and ramps from 7 us
VDRIVE VOUT 0 pwl(0 1.2 0.8u 1.2 1u 0 7u 0 16u 1.2 23u 1.2)

* A full pulse while VDDD is absent, which does not count, then glitches of 0.36 and 0.24 V
* with VOUT low and VDDD valid, and PGOOD high from 17.5 us
VPGOOD PGOOD 0 pwl(0 1.2 0.6u 1.2 0.65u 0 0.8u 0 0.85u 1.2 1.0u 1.2 1.05u 0 10u 0 10.1u 0.36 10.2u 0 11u 0 11.1u 0.24 11.2u 0 17.5u 0 17.6u 1.2 23u 1.2)

* Bias enable on VIN at 3.3 V: high until the loss, bumps under half after VDDD returns, high again at 6.05 us
.subckt holder
VBIAS_EN_H BIAS_EN_H 0 pwl(0 3.3 0.3u 3.3 0.4u 0 1.95u 0 2u 0.25 2.05u 0 2.45u 0 2.5u 0.15 2.55u 0 6u 0 6.1u 3.3 23u 3.3)
.ends holder
XDUT holder

* Run only, leaving the measurement to the test
* The test places the .control lines of benches/vddd.sp after the tran line below.
.control
tran 20n 23u 0 20n
.endc

.end
