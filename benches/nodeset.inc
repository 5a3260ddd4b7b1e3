* start point of the operating point with the regulator enabled

* Set the level-shifter latches, the VDDD detector and the comparator to the enabled state, because the
* solver cannot pick the state of these bistable loops by itself. The wake bench shows that the circuit
* reaches this state from power-down on its own.
.nodeset v(xdut.xshift.bias_latch)={vdd} v(xdut.xshift.bias_latch_b)=0
.nodeset v(xdut.xshift.pd_latch)=0 v(xdut.xshift.pd_latch_b)={vdd}
.nodeset v(xdut.xshift.det)=0 v(xdut.xshift.det_b)={vdd} v(xdut.xshift.force)=0 v(xdut.xshift.enable)={vdd}
.nodeset v(xdut.xshift.above)={vdd} v(xdut.xshift.vin_present)={vdd} v(xdut.xshift.ref_absent)=0 v(xdut.xshift.ref_ok)={vdd}
.nodeset v(xdut.xshift.lockout_h)=0 v(xdut.xshift.valid_h)={vdd} v(xdut.xshift.sense_vddd)={vddd}
.nodeset v(vin_ok)={vddd} v(xdut.xshift.vin_ok_b)=0
.nodeset v(xdut.bias_en_h)={vdd} v(xdut.pd_h)=0 v(xdut.pd_hb)={vdd}
.nodeset v(xdut.xpgood.out_h)=0.2 v(xdut.xpgood.out_hb)={vdd} v(xdut.xpgood.out_hbb)=0 v(cmp)={vddd}
.nodeset v(xdut.xpgood.seen)={vdd} v(xdut.xpgood.seen_b)=0 v(xdut.xpgood.track)={vdd}
.nodeset v(xdut.xpgood.ref_held)=1 v(xdut.xpgood.ref_filter)=1
.nodeset v(xdut.xshift.wait)=0 v(xdut.xshift.wait_b)={vdd} v(xdut.xshift.wait_h)=0
.nodeset v(xdut.xpgood.tail)=0.3 v(xdut.xpgood.source_fall)=0.3 v(xdut.xpgood.source_rise)=0.4 v(xdut.xpgood.mirror)={vdd-0.9}

* regulating point
* GATE follows the pass device's source-gate voltage at the deck's load current
.nodeset v(xdut.gate)={vdd-0.6-0.1*ln(iload/10u)-300*iload} v(vout)=1.2 v(vsense)=1.2
.nodeset v(xdut.fb)=1 v(xdut.vrefs)=1
