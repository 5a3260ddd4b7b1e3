* ldo_ref soft-start reference

.subckt ldo_ref VREF PD_H PD_HB VREFS FB HOLD VIN VSS

* input switch, open in power-down
XMSW VREF PD_HB REFIN VSS sg13_hv_nmos w=10u l=0.45u ng=2
* gate at VIN, source near 1 V: about 1 kOhm, and no VREF current in power-down

* soft-start RC
XRSS REFIN VREFS VSS rppd w=1u l=19u b=0
* 5 kOhm: with the 10 kOhm source, 3 us into 200 pF
XCS1 VREFS VSS cap_cmim w=182.6u l=182.6u
XCS2 VREFS VSS cap_cmim w=182.6u l=182.6u
XCS3 VREFS VSS cap_cmim w=182.6u l=182.6u
XCS4 VREFS VSS cap_cmim w=182.6u l=182.6u
* 200 pF: the currents of C_HP and the divider's C_top move VREFS by under 1 % of VSENSE

* reset in power-down
XMRST VREFS PD_H VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* divider hold: FB shorted to VREFS while VREFS is below the error amplifier's input range
* Until the input pair conducts VOUT stays at 0 V, and FB would lag VREFS by its share of
* C_top and by what R_top and R_bottom drain; the loop would then remove that lag at the
* divider's high-frequency ratio, 20 times over, and overshoot. The switch keeps the lag near
* zero and opens just before the pair conducts, so VOUT then rises from 0 V.
* HOLD is pulled up by about 30 nA from a cascoded output of ldo_bias while VREFS is low.
XMHS HOLD VREFS VSS VSS sg13_hv_nmos w=40u l=2u ng=4
* the inputs' device type and length at about 1/100 of their current density: HOLD falls
* 65 to 135 mV of VREFS before the pair's tail reaches a tenth of its current, at every corner
* (DC sweep of VREF against the pair, recorded in doc/failures/wake-overshoot.md)
XMHR HOLD PD_HB VIN VIN sg13_hv_pmos w=0.5u l=0.45u ng=1
* holds HOLD at VIN in power-down, when the bias is off, so the switch is already closed when
* the soft start begins; FB and VREFS are both at 0 V then, and nothing flows
XMHSW FB HOLD VREFS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* the switch: a few kOhm with HOLD at VIN, under 1 fF on FB, no current with HOLD low

* wire loads
XCW1 REFIN VSS cparasitic c=5f
XCW2 VREFS VSS cparasitic c=20f
XCW3 HOLD VSS cparasitic c=3f

.ends ldo_ref
