* dc measurement, load parameter missing

.param current=10u

* Size the load from a parameter named current
VSUPPLY VIN 0 1.5
RSERIES VIN VOUT 100
RLOAD VOUT 0 {1.2/current}

* Leave the measurement to the test
* The test places the .control lines of benches/dc.sp right after .control.
.control
.endc

.end
