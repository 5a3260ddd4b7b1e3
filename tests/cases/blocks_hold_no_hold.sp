* hold measurement: no HOLD node

VREFSRC vrefs 0 0
VIN vin 0 3.3
VINEA vinea 0 3.3
* tail current drawn from VINEA against VREFS
BTAIL vinea 0 I = 6u*pwl(v(vrefs), 0,0, 0.4,0, 0.6,1, 1.1,1)

* HOLD on a node of another name
BHOLD hold_elsewhere 0 V = v(vin)*pwl(v(vrefs), 0,1, 0.34,1, 0.36,0, 1.1,0)
RHOLD hold_elsewhere 0 1meg

* Run only, leaving the measurement to the test
* The test places the .control lines of benches/blocks/hold.sp after the dc line below.
.control
dc VREFSRC 0 1.02 0.002
.endc

.end
