* psrr measurement, peaked reference path

* VIN path pole at 2 kHz, reference path gain 1.2 with a Q of 2 near 107 kHz
.param rsupply=1k csupply=79.5774715n
.param gref=1.2 rref=744.4 lref=2.2165m cref=1n

* Filter VIN
VIN VIN 0 dc 3.3 ac 1
RSUPPLY VIN SUPPLYPATH {rsupply}
CSUPPLY SUPPLYPATH 0 {csupply}

* Amplify the reference and pass it through a series RLC
VREFSRC REFSRC 0 1.0
EREF REFGAIN 0 REFSRC 0 {gref}
RREF REFGAIN REFMID {rref}
LREF REFMID REFPATH {lref}
CREF REFPATH 0 {cref}

* Sum both paths at VOUT
ESUPPLY VOUT SUM SUPPLYPATH 0 1
EREFPATH SUM 0 REFPATH 0 1

* Run only, leaving the measurement to the test
* The test places the .control lines of benches/psrr.sp after the ac line below.
.control
ac dec 20 10 10meg
.endc

.end
