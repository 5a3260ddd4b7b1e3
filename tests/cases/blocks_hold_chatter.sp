* hold measurement: HOLD falls at 0.30 V, rises at 0.34 V and falls for good at 0.45 V: the last fall counts, -30 mV

VREFSRC vrefs 0 0
VIN vin 0 3.3
VINEA vinea 0 3.3
* tail current drawn from VINEA against VREFS
BTAIL vinea 0 I = 6u*pwl(v(vrefs), 0,0, 0.4,0, 0.6,1, 1.1,1)

* HOLD on its own node, as the port of ldo_ref
BHOLD hold 0 V = v(vin)*pwl(v(vrefs), 0,1, 0.29,1, 0.31,0, 0.33,0, 0.35,1, 0.44,1, 0.46,0, 1.1,0)
RHOLD hold 0 1meg

* Run only, leaving the measurement to the test
* The test places the .control lines of benches/blocks/hold.sp after the dc line below.
.control
dc VREFSRC 0 1.02 0.002
.endc

.end
