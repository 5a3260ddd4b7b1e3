* hold measurement: no VINEA supply

VREFSRC vrefs 0 0
VIN vin 0 3.3

* tail current drawn from VINEA against VREFS
BTAIL vinea 0 I = 6u*pwl(v(vrefs), 0,0, 0.4,0, 0.6,1, 1.1,1)
RTAIL vinea 0 1meg
* keeps the node that VINEA would drive from floating

* HOLD on its own node, as the port of ldo_ref
BHOLD hold 0 V = v(vin)*pwl(v(vrefs), 0,1, 0.34,1, 0.36,0, 1.1,0)
RHOLD hold 0 1meg

* Run only, leaving the measurement to the test
* The test places the .control lines of benches/blocks/hold.sp after the dc line below.
.control
dc VREFSRC 0 1.02 0.002
.endc

.end
