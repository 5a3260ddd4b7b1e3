* bias measurement, the run stops at 9 us

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include ../../../../tests/cases/blocks_bias_devices.inc

* Draw 0.2 to 0.4 uA in power-down and 4 to 6 uA at the end
VIN vin 0 3.3
IDRAW vin 0 pwl(0 0 1u 0 1.5u 40u 2u 0 3u 0.2u 5u 0.4u 5.5u 30u 7.5u 30u 8u 4u 10u 6u)

* Ramp the pin from 50 to 150 mV during power-down
VPIN ibias 0 pwl(0 0.6 3.9u 0.6 4u 0.05 5u 0.15 5.1u 0.6 10u 0.6)

* Amplifier probe: settle at 500 nA from 6.5 us
VPROBE_EA probe_ea 0 0.3
IUNIT_EA probe_ea 0 pwl(0 0 5u 0 6.2u 500n 10u 500n)

* Comparator probe: settle at 250 nA from 6.4 us
VPROBE_PG probe_pg 0 0.3
IUNIT_PG probe_pg 0 pwl(0 0 5u 0 6u 250n 10u 250n)

* Hold line at 0.1 V carrying 30 nA
VHOLD ib_hold 0 0.1
IHOLD 0 ib_hold 30n

* Consumer diodes at 1.0 V
VIB_EA ib_ea 0 1.0
VIB_PG ib_pg 0 1.0

* Least margin at the amplifier mirror, 0.4 V source-drain
XBIAS vin ib_ea ib_pg ib_hold bias_devices ea_drop=0.4 pg_drop=0.8 hold_drop=1.0

* Run only, leaving the measurement to the test
* The test places the .control lines of benches/blocks/bias.sp after the tran line below.
.control
* Stop at 9 us, before the end of the measurement windows.
tran 2n 9u
.endc

.end
