* ldo_ref soft-start reference

.subckt ldo_ref VREF PD_H PD_HB VREFS VSS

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

* wire loads
XCW1 REFIN VSS cparasitic c=5f
XCW2 VREFS VSS cparasitic c=20f

.ends ldo_ref
