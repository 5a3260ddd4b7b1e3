* soft-start measurement: power-down rises instead of falling, so there is no release

VIN vin 0 3.3
VPD pd_h 0 pwl(0 0 2u 0 2.005u 3.3)
VSTEP step 0 pwl(0 0 2.0025u 0 2.00251u 1.0)
RSTEP step vrefs 15k
CSTEP vrefs 0 200p

* Run only, leaving the measurement to the test
* The test places the .control lines of benches/blocks/softstart.sp after the tran line below.
.control
tran 10n 32u
.endc

.end
