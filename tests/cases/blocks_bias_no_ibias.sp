* bias measurement, bias pin missing

* Draw 0.2 to 0.4 uA in power-down and 4 to 6 uA at the end
VIN vin 0 3.3
IDRAW vin 0 pwl(0 0 1u 0 1.5u 40u 2u 0 3u 0.2u 5u 0.4u 5.5u 30u 7.5u 30u 8u 4u 10u 6u)

* Drive a node named pin instead of ibias
VPIN pin 0 pwl(0 0.6 3.9u 0.6 4u 0.05 5u 0.15 5.1u 0.6 10u 0.6)

* Overshoot to 0.66 V, dip to 0.57 V, settle at 0.6 V
VNBIAS nbias 0 pwl(0 0 5u 0 6u 0.66 7u 0.6 7.4u 0.6 7.6u 0.57 8.1u 0.6 10u 0.6)

* Overshoot to 600 nA, dip to 470 nA, settle at 500 nA
VPROBE probe 0 0.3
IUNIT probe 0 pwl(0 0 5u 0 5.4u 600n 6.4u 500n 6.8u 500n 7u 470n 7.6u 500n 10u 500n)

* Run only, leaving the measurement to the test
* The test places the .control lines of benches/blocks/bias.sp after the tran line below.
.control
* Stop after 10 us, because a find at the exact stop time can miss the last point.
tran 2n 10.5u
.endc

.end
