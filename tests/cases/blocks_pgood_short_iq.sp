* pgood measurement, run ends at 128 us

* Hold VDDD at 1.32 V so half of it is 0.66 V
VDDD vddd 0 1.32
IVDDD vddd 0 pwl(0 5u 7.9u 5u 8u 0.5u 10u 1.1u 10.1u 5u 230u 5u)

* Draw 0.05 to 0.15 uA in power-down, 1.2 to 1.8 uA high and 0.9 to 1.3 uA low
VIN_PGOOD vin_pgood 0 3.3
IDRAW vin_pgood 0 pwl(0 3u 2.9u 3u 3u 0.05u 5u 0.15u 5.1u 3u 7.9u 3u 8u 1.2u 10u 1.8u 10.1u 3u 124.9u 3u 125u 0.9u 130u 1.3u 130.1u 3u 230u 3u)

* Ramp the output down and up as the bench does
VOUT vout 0 pwl(0 1.2 30u 1.2 130u 0.95 230u 1.25)

* Flip the stepped comparator at 5.8, 10.5 and 21.2 us, with a glitch after each edge
VCMP_STEP cmp_step 0 pwl(0 0 5.7u 0 5.9u 1.32 10.4u 1.32 10.6u 0 14.9u 0 15u 1.32 15.1u 0 21.1u 0 21.3u 1.32 24.9u 1.32 25u 0 25.1u 1.32 230u 1.32)

* Bump the ramp comparator to 0.15 and 0.4 V in power-down
* It falls at 92 us (1.045 V) with two extra edges, rises at 185 us (1.115 V),
* and glitches to 0.6 and 0.4 of VDDD, which must not count as edges.
* Hold the ramp comparator low from 23 to 26 us, with a 0.05 V bump at 24.1 us
VCMP cmp 0 pwl(0 0 0.9u 0 1u 0.9 1.1u 0 2.4u 0 2.5u 0.15 2.6u 0 3.9u 0 4u 0.4 4.1u 0 5.9u 0 6.1u 1.32 22.9u 1.32 23u 0 24u 0 24.1u 0.05 24.2u 0 26u 0 26.1u 1.32 91.9u 1.32 92.1u 0 92.9u 0 93.1u 1.32 93.9u 1.32 94.1u 0 109.9u 0 110u 0.792 110.1u 0 184.9u 0 185.1u 1.32 199.9u 1.32 200u 0.528 200.1u 1.32 230u 1.32)

* Run only, leaving the measurement to the test
* The test places the .control lines of benches/blocks/pgood.sp after the tran line below.
.control
* Stop inside the 125 to 130 us window
tran 5n 128u 0 20n
.endc

.end
