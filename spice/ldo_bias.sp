* Bias distribution
.subckt ldo_bias IBIAS BIAS_EN_H NBIAS VIN VSS

* Reference diode
* The diode stays on the pin in power-down, so the pin never has to recharge its own capacitance at enable.
XDIODE IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=4u
* unit device: 500 nA, 4 um for matching and output resistance
XWIRE_IBIAS IBIAS VSS cparasitic c=10f

* Buffer enable
XINV1P ENABLE_B BIAS_EN_H VIN VIN sg13_hv_pmos w=0.5u l=0.5u
* small gate load on the shifter output
XINV1N ENABLE_B BIAS_EN_H VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* small gate load on the shifter output
XINV2P ENABLE_D ENABLE_B VIN VIN sg13_hv_pmos w=1u l=0.5u
* drives only the switch gate
XINV2N ENABLE_D ENABLE_B VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* drives only the switch gate
XWIRE_ENABLE_B ENABLE_B VSS cparasitic c=3f
XWIRE_ENABLE_D ENABLE_D VSS cparasitic c=3f

* Gate line switch
* The switch closes one inverter delay after the pull-down opens, so the diode is never shorted to VSS at enable.
XSWITCH IBIAS ENABLE_D NBIAS VSS sg13_hv_nmos w=2u l=0.5u
* a few kOhm against 0.35 pF of gate line: ns, small channel charge

* Gate line pull-down
XPULL NBIAS ENABLE_B VSS VSS sg13_hv_nmos w=1u l=0.5u
* empties the gate line in well under 1 us

.ends ldo_bias
