* dc measurement, divider under a stepped load

.param iload=10u

* Feed VOUT from 1.5 V through 100 Ohm into the bench's load resistor
VSUPPLY VIN 0 1.5
RSERIES VIN VOUT 100
RLOAD VOUT 0 {1.2/iload}

* Leave the measurement to the test
* The test places the .control lines of benches/dc.sp right after .control.
.control
.endc

.end
