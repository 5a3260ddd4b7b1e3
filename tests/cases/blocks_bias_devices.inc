* bias measurement fixture: the six devices of the three outputs, each at 0.4 V source-gate with its
* bulk on its source, so that all have one saturation voltage, carry under 0.1 nA, and differ only in their drains
* The case deck loads the kit's hv MOS models.

.subckt bias_devices vin ib_ea ib_pg ib_hold ea_drop=0.4 pg_drop=0.8 hold_drop=1.0
VVIN_GATE vin vin_gate 0.4
VEA_MID vin ea_mid {ea_drop}
VEA_GATE ea_mid ea_gate 0.4
XEA_MIRROR1 ea_mid vin_gate vin vin sg13_hv_pmos w=1u l=2u
XEA_CASCODE1 ib_ea ea_gate ea_mid ea_mid sg13_hv_pmos w=1u l=2u
VPG_MID vin pg_mid {pg_drop}
VPG_GATE pg_mid pg_gate 0.4
XPG_MIRROR pg_mid vin_gate vin vin sg13_hv_pmos w=1u l=2u
XPG_CASCODE ib_pg pg_gate pg_mid pg_mid sg13_hv_pmos w=1u l=2u
VHOLD_MID vin hold_mid {hold_drop}
VHOLD_GATE hold_mid hold_gate 0.4
XHOLD_MIRROR hold_mid vin_gate vin vin sg13_hv_pmos w=1u l=2u
XHOLD_CASCODE ib_hold hold_gate hold_mid hold_mid sg13_hv_pmos w=1u l=2u
.ends bias_devices
