* ldo_ea three-input error amplifier

.subckt ldo_ea VREFS VREFH FB VSENSE GATE IB VIN VSS

* bias diode
XMB IB IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
* one tail unit as diode: 500 nA from ldo_bias sets 500 nA a unit

* tail
XMT1 TAIL IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMT2 TAIL IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMT3 TAIL IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMT4 TAIL IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMT5 TAIL IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMT6 TAIL IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMT7 TAIL IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMT8 TAIL IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMT9 TAIL IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMT10 TAIL IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMT11 TAIL IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMT12 TAIL IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
* 12 units: 6 uA tail, 2 uA in each input at balance

* input devices, each in two halves for the common-centroid row
XMREF1 GATE VREFS TAIL VSS sg13_hv_nmos w=10u l=2u ng=1
XMREF2 GATE VREFS TAIL VSS sg13_hv_nmos w=10u l=2u ng=1
* weak inversion at 2 uA keeps the tail node above 0.15 V at ss_cold
XMFB1 DIODE FB TAIL VSS sg13_hv_nmos w=10u l=2u ng=1
XMFB2 DIODE FB TAIL VSS sg13_hv_nmos w=10u l=2u ng=1
* equal to the REF input: FB reaches GATE with half its gain
XMCP1 DIODE CP TAIL VSS sg13_hv_nmos w=10u l=2u ng=1
XMCP2 DIODE CP TAIL VSS sg13_hv_nmos w=10u l=2u ng=1
* third input for the high-pass path, same size again

* mirror 2:1 to VIN
XMD1 DIODE DIODE VIN VIN sg13_hv_pmos w=2u l=4u ng=1
XMD2 DIODE DIODE VIN VIN sg13_hv_pmos w=2u l=4u ng=1
* two units carry the FB and CP currents
XMO GATE DIODE VIN VIN sg13_hv_pmos w=2u l=4u ng=1
* one unit matches the REF input; long L for gain at GATE

* high-pass feedback
XCHP CP VSENSE cap_cmim w=28.87u l=28.87u
* 1.25 pF; R_HP C_HP of 16.5 ns, from the C_HP sweep
XRHP CP VREFH VSS rsil w=0.5u l=960u b=0
* 13 kOhm returns CP to the reference for its bias

.ends ldo_ea
