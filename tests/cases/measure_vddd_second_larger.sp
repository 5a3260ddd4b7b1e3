* vddd measurement, the larger PGOOD glitch and VOUT peak second

* VDDD at 1.2 V, lost from 1 to 2 us, back from 5 to 6 us, so it is valid from 5.9 us
VDDD VDDD 0 pwl(0 1.2 1u 1.2 2u 0 5u 0 6u 1.2 24u 1.2)

* VIN_OK back at 7.5 us, BIAS_EN 2.7 us later
VVIN_OK VIN_OK 0 pwl(0 1.2 1.5u 1.2 1.6u 0 7.45u 0 7.55u 1.2 24u 1.2)
VBIAS_EN BIAS_EN 0 pwl(0 1.2 2u 1.2 2.1u 0 10.15u 0 10.25u 1.2 24u 1.2)

* VOUT falls, ramps from 11 us and peaks at 1.23 V, then at 1.26 V
VDRIVE VOUT 0 pwl(0 1.2 2.5u 1.2 3u 0 11u 0 20u 1.2 20.5u 1.23 21u 1.2 22u 1.2 22.5u 1.26 23u 1.2 24u 1.2)

* A full pulse while VDDD is absent, which does not count, then glitches of 0.24 and 0.36 V
* with VOUT low and VDDD valid, and PGOOD high from 21.5 us
VPGOOD PGOOD 0 pwl(0 1.2 2u 1.2 2.1u 0 3u 0 3.1u 1.2 3.5u 1.2 3.6u 0 12u 0 12.1u 0.24 12.2u 0 14u 0 14.1u 0.36 14.2u 0 21.5u 0 21.6u 1.2 24u 1.2)

* Run only, leaving the measurement to the test
* The test places the .control lines of benches/vddd.sp after the tran line below.
.control
tran 20n 24u 0 20n
.endc

.end
