* lvlshift measurement, PD_HB missing

* Draw 0.1 to 0.3 uA without VDDD and 2 to 4 uA with it
VIN_SHIFT vin_shift 0 3.3
IDRAW vin_shift 0 pwl(0 20u 0.9u 20u 1u 0.1u 2.9u 0.3u 3u 20u 8.9u 20u 9u 2u 10u 4u 10.1u 20u 58u 20u)

* Raise VDDD at 3 us, hold it at 1.2 V and let it collapse from 16 to 56 us
VDDD vddd 0 pwl(0 0 3u 0 4u 1.2 16u 1.2 56u 0 58u 0)

* Switch the inputs over 20 ns, crossing 0.6 V at 6.01, 8.01, 10.01 and 12.01 us
VBIAS_EN bias_en 0 pwl(0 0 6u 0 6.02u 1.2 10u 1.2 10.02u 0 14u 0 14.02u 1.2 16u 1.2 56u 0 58u 0)
VPD pd 0 pwl(0 0 3u 0 4u 1.2 8u 1.2 8.02u 0 12u 0 12.02u 1.2 14u 1.2 14.02u 0 58u 0)

* Flip the outputs 1.5, 2.5, 3.5, 4.5, 5.5 and 7.5 ns after their inputs
* Each holds its off state with two bumps inside and one outside each check window,
* and PD_H is forced high at 41 us, when VDDD is 0.45 V.
* The complement drives a node named pd_b instead of pd_hb.
VBIAS_EN_H bias_en_h 0 pwl(0 0 0.4u 0 0.5u 1.0 0.6u 0 1.4u 0 1.5u 0.05 1.6u 0 2.4u 0 2.5u 0.12 2.6u 0 3.1u 0 3.2u 0.8 3.3u 0 6010.5n 0 6012.5n 3.3 10013.5n 3.3 10015.5n 0 14011n 0 14013n 3.3 40999n 3.3 41001n 0 56.4u 0 56.5u 1.0 56.6u 0 57.2u 0 57.3u 0.07 57.4u 0 57.6u 0 57.7u 0.15 57.8u 0 58u 0)
VPD_H pd_h 0 pwl(0 3.3 0.4u 3.3 0.5u 2.0 0.6u 3.3 1.4u 3.3 1.5u 3.25 1.6u 3.3 2.4u 3.3 2.5u 3.1 2.6u 3.3 3.1u 3.3 3.2u 2.5 3.3u 3.3 8011.5n 3.3 8013.5n 0 12014.5n 0 12016.5n 3.3 14011n 3.3 14013n 0 40999n 0 41001n 3.3 49.9u 3.3 50u 1.0 50.1u 3.3 56.4u 3.3 56.5u 2.0 56.6u 3.3 57.2u 3.3 57.3u 3.2 57.4u 3.3 57.6u 3.3 57.7u 3.0 57.8u 3.3 58u 3.3)
VPD_HB pd_b 0 pwl(0 0 0.4u 0 0.5u 1.0 0.6u 0 1.4u 0 1.5u 0.03 1.6u 0 2.4u 0 2.5u 0.2 2.6u 0 3.1u 0 3.2u 0.8 3.3u 0 8012.5n 0 8014.5n 3.3 12016.5n 3.3 12018.5n 0 14011n 0 14013n 3.3 40999n 3.3 41001n 0 56.4u 0 56.5u 1.0 56.6u 0 57.2u 0 57.3u 0.1 57.4u 0 57.6u 0 57.7u 0.25 57.8u 0 58u 0)

* Run only, leaving the measurement to the test
* The test places the .control lines of benches/blocks/lvlshift.sp after the tran line below.
.control
* Stop after 58 us, because a find at the exact stop time can miss the last point.
tran 0.2n 58.5u 0 5n
.endc

.end
