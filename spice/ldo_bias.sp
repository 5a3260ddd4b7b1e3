* Bias distribution
.subckt ldo_bias IBIAS BIAS_EN_H IB_EA IB_PG IB_HOLD VIN VSS

* Reference diode
* The diode stays on the pin in power-down, so the pin never has to recharge its own capacitance at enable.
XDIODE IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=4u
* unit device: 500 nA, 4 um for matching and output resistance

* Buffer enable
XINV1P ENABLE_B BIAS_EN_H VIN VIN sg13_hv_pmos w=0.5u l=0.5u
* small gate load on the shifter output
XINV1N ENABLE_B BIAS_EN_H VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* small gate load on the shifter output
XINV2P ENABLE_D ENABLE_B VIN VIN sg13_hv_pmos w=1u l=0.5u
* drives the two line switches
XINV2N ENABLE_D ENABLE_B VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* drives the two line switches
XWIRE_ENABLE_B ENABLE_B VSS cparasitic c=3f
XWIRE_ENABLE_D ENABLE_D VSS cparasitic c=5f

* Kick the mirror gate at enable
* The consumers' diodes slew 0.5 pF at 500 nA, which alone takes 0.8 us at ss_cold. The falling
* edge of ENABLE_DB, once the pull-up has let go, drops PB below its resting level for a moment,
* so every output starts with more than its current and the diodes charge sooner.
XINV3P ENABLE_DB ENABLE_D VIN VIN sg13_hv_pmos w=0.5u l=0.5u
XINV3N ENABLE_DB ENABLE_D VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* one inverter after the pull-up's gate
XKICK PB ENABLE_DB cap_cmim w=6u l=6u
* 54 fF against about 80 fF on PB
XWIRE_ENABLE_DB ENABLE_DB VSS cparasitic c=2f

* Copy the pin current to VIN
XSINK PC IBIAS SINK VSS sg13_hv_nmos w=2u l=4u
* one unit: 500 nA into the PMOS reference, which slews the mirror gates within 0.2 us
XSINK_SWITCH SINK ENABLE_D VSS VSS sg13_hv_nmos w=2u l=0.5u
* millivolts at 500 nA; opens the reference branch in power-down
XWIRE_SINK SINK VSS cparasitic c=2f

* PMOS reference with its cascode bias
* The mirror gate PB sits one resistor drop above the cascode gate PC. Every mirror device then keeps
* more than 0.1 V of source-drain voltage above its saturation voltage at every corner, and the
* outputs stay cascoded down to 2.7 V.
XREF_MIRROR1 REF_MID PB VIN VIN sg13_hv_pmos w=1u l=2u
XREF_MIRROR2 REF_MID PB VIN VIN sg13_hv_pmos w=1u l=2u
* two PMOS units of 250 nA; small gates keep PB quick
XREF_CASCODE1 PB PC REF_MID VIN sg13_hv_pmos w=1u l=2u
XREF_CASCODE2 PB PC REF_MID VIN sg13_hv_pmos w=1u l=2u
* two PMOS units, their drains on the mirror gate
XRCAS PB PC VSS rhigh w=0.5u l=540u b=0
* 1.67 MOhm: 0.83 V at tt, 0.5 V when hot with bcs resistors, where the margin is least, and
* 1.15 V at ss_cold, where the reference cascode still keeps 0.1 V
XWIRE_PB PB VSS cparasitic c=10f
XWIRE_PC PC VSS cparasitic c=10f
XWIRE_REF_MID REF_MID VSS cparasitic c=2f

* Gate line pull-up
XPULL PB ENABLE_D VIN VIN sg13_hv_pmos w=1u l=0.5u
* turns every mirror device off in power-down; PC follows through the resistor

* Error amplifier current, 500 nA
XEA_MIRROR1 EA_MID PB VIN VIN sg13_hv_pmos w=1u l=2u
XEA_MIRROR2 EA_MID PB VIN VIN sg13_hv_pmos w=1u l=2u
* two PMOS units
XEA_CASCODE1 IB_EA PC EA_MID VIN sg13_hv_pmos w=1u l=2u
XEA_CASCODE2 IB_EA PC EA_MID VIN sg13_hv_pmos w=1u l=2u
* two PMOS units
XWIRE_EA_MID EA_MID VSS cparasitic c=2f
XWIRE_IB_EA IB_EA VSS cparasitic c=20f
* line across the core to the amplifier's diode

* Comparator current, 250 nA
XPG_MIRROR PG_MID PB VIN VIN sg13_hv_pmos w=1u l=2u
* one PMOS unit
XPG_CASCODE IB_PG PC PG_MID VIN sg13_hv_pmos w=1u l=2u
* one PMOS unit
XWIRE_PG_MID PG_MID VSS cparasitic c=2f
XWIRE_IB_PG IB_PG VSS cparasitic c=20f

* Divider hold pull-up, about 30 nA
XHOLD_MIRROR HOLD_MID PB VIN VIN sg13_hv_pmos w=0.5u l=8u
* an eighth of a unit: keeps the hold switch closed while VREFS is low
XHOLD_CASCODE IB_HOLD PC HOLD_MID VIN sg13_hv_pmos w=0.5u l=8u
* the same eighth, so the pair sees the unit's current density
XWIRE_HOLD_MID HOLD_MID VSS cparasitic c=2f
XWIRE_IB_HOLD IB_HOLD VSS cparasitic c=10f

.ends ldo_bias
