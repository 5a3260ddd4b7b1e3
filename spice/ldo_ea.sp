* ldo_ea three-input error amplifier

.subckt ldo_ea VREFS VREFH FB VSENSE GATE NBIAS VIN VSS

* tail
XMT1 TAIL NBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMT2 TAIL NBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMT3 TAIL NBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMT4 TAIL NBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMT5 TAIL NBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMT6 TAIL NBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMT7 TAIL NBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMT8 TAIL NBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMT9 TAIL NBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMT10 TAIL NBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMT11 TAIL NBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMT12 TAIL NBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1
* 12 bias units: 6 uA tail, 2 uA in each input at balance

* input devices
XMREF GATE VREFS TAIL VSS sg13_hv_nmos w=20u l=2u ng=2
* weak inversion at 2 uA keeps the tail node above 0.15 V at ss_cold
XMFB DIODE FB TAIL VSS sg13_hv_nmos w=20u l=2u ng=2
* equal to XMREF: FB reaches GATE with half its gain
XMCP DIODE CP TAIL VSS sg13_hv_nmos w=20u l=2u ng=2
* third input for the high-pass path, same size again

* mirror 2:1 to VIN
XMD1 DIODE DIODE VIN VIN sg13_hv_pmos w=2u l=4u ng=1
XMD2 DIODE DIODE VIN VIN sg13_hv_pmos w=2u l=4u ng=1
* two units carry the FB and CP currents
XMO GATE DIODE VIN VIN sg13_hv_pmos w=2u l=4u ng=1
* one unit matches XMREF; long L for gain at GATE

* high-pass feedback
XCHP CP VSENSE cap_cmim w=28.87u l=28.87u
* 1.25 pF; R_HP C_HP of 16.5 ns, from the C_HP sweep
XRHP CP VREFH VSS rsil w=0.5u l=960u b=0
* 13 kOhm returns CP to the reference for its bias

* wire loads
XCW1 GATE VSS cparasitic c=5f
XCW2 DIODE VSS cparasitic c=5f
XCW3 TAIL VSS cparasitic c=5f
XCW4 CP VSS cparasitic c=5f

.ends ldo_ea
