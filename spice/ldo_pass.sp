* ldo_pass pass device, dividers and discharge

.subckt ldo_pass GATE VOUT VSENSE FB PGR PGF VREFH PD_H PD_HB VIN VSS

* pass device
XMP VOUT GATE VIN VIN sg13_hv_pmos w=40u l=0.45u ng=8
* 2 mA at ss_cold with GATE at 0.8 V; 65 fF of gate keeps GATE light

* power-down gate pull-up
XMPU GATE PD_HB VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1
* small: its drain adds under 2 fF to GATE

* VOUT discharge
XRDIS VOUT DIS VSS rppd w=1u l=19u b=0
* 5 kOhm: 0.24 mA from 1.2 V, and under 0.8 mA even with VOUT at VIN; 1 us into 200 pF
XMDIS DIS PD_H VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* feedback divider, FB at 5/6 of VSENSE
XRT VSENSE FB VSS rhigh w=0.5u l=677u b=0
* 2 MOhm, 0.1 uA
XRB FB VSS VSS rhigh w=0.5u l=3385u b=0
* 10 MOhm
XCT VSENSE FB cap_cmim w=25.8u l=25.8u
* 1 pF: divider zero at 80 kHz, a decade under the lowest crossover
XCB1 FB VREFH cap_cmim w=42.6u l=42.6u
XCB2 FB VREFH cap_cmim w=42.6u l=42.6u
XCB3 FB VREFH cap_cmim w=42.6u l=42.6u
XCB4 FB VREFH cap_cmim w=42.6u l=42.6u
XCB5 FB VREFH cap_cmim w=42.6u l=42.6u
XCB6 FB VREFH cap_cmim w=42.6u l=42.6u
XCB7 FB VREFH cap_cmim w=42.6u l=42.6u
* 19 pF: high-frequency ratio c of 0.05; returned to VREFH so that FB ramps with the reference

* power-good string, unshaped
XRPG1 VSENSE PGF VSS rhigh w=0.5u l=142u b=0
* 0.42 MOhm: PGF at 1.0 V for VOUT of 1.044 V
XRPG2 PGF PGR VSS rhigh w=0.5u l=200u b=0
* 0.59 MOhm: PGR at 1.0 V for VOUT of 1.113 V, 3 mV under 93 %, because the comparator's own offset
* puts its slow-ramp threshold 4 mV above the tap's
XRPG3 PGR VSS VSS rhigh w=0.5u l=3042u b=0
* 8.99 MOhm: with the middle segment 9.58 MOhm as before, so PGF does not move
XCPG1 VSENSE PGR cap_cmim w=25.8u l=25.8u
XCPG2 VSENSE PGR cap_cmim w=25.8u l=25.8u
XCPG3 VSENSE PGR cap_cmim w=25.8u l=25.8u
* 3 pF in all: on the wake-up ramp PGR then leads its share of VOUT by about as much as the
* comparator's output node lags, so CMP first rises at 93 % there as on a slow ramp

* wire loads
XCW1 GATE VSS cparasitic c=10f
* gate strap over eight fingers
XCW2 FB VSS cparasitic c=10f
XCW3 PGR VSS cparasitic c=5f
XCW4 PGF VSS cparasitic c=5f
XCW5 DIS VSS cparasitic c=2f

.ends ldo_pass
