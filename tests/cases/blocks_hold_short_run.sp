* hold measurement: the sweep stops at 0.8 V

VREFSRC vrefs 0 0
VIN vin 0 3.3
VINEA vinea 0 3.3
* tail current drawn from VINEA against VREFS
BTAIL vinea 0 I = 6u*pwl(v(vrefs), 0,0, 0.4,0, 0.6,1, 1.1,1)

* HOLD on its own node, as the port of ldo_ref
BHOLD hold 0 V = v(vin)*pwl(v(vrefs), 0,1, 0.34,1, 0.36,0, 1.1,0)
RHOLD hold 0 1meg

* Run only, leaving the measurement to the test
* The test places the .control lines of benches/blocks/hold.sp after the dc line below.
.control
dc VREFSRC 0 0.8 0.002
.endc

.end
