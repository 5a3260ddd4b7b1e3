* psrr measurement, supply source missing

* VIN path pole at 100 Hz, reference path gain 1.2 with a pole at 50 kHz
.param rsupply=1k csupply=1.59154943u
.param gref=1.2 rref=1k cref=3.18309886n

* Filter a supply named VSUPPLY
VSUPPLY VIN 0 dc 3.3 ac 1
RSUPPLY VIN SUPPLYPATH {rsupply}
CSUPPLY SUPPLYPATH 0 {csupply}

* Amplify and filter the reference
VREFSRC REFSRC 0 1.0
EREF REFGAIN 0 REFSRC 0 {gref}
RREF REFGAIN REFPATH {rref}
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
