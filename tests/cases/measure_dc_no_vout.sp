* dc measurement, output node missing

.param iload=10u

* Feed a node named OUT from 1.5 V through 100 Ohm into the bench's load resistor
VSUPPLY VIN 0 1.5
RSERIES VIN OUT 100
RLOAD OUT 0 {1.2/iload}

* Leave the measurement to the test
* The test places the .control lines of benches/dc.sp right after .control.
.control
.endc

.end
