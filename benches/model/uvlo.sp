* model uvlo: lockout levels and delays, and VIN_OK on the 20 us VIN ramp

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* VIN from 0 V in 20 us, as the por bench
VRAMP vin_ramp 0 pwl(0 0 20u {vdd} 63u {vdd})

* VIN from its operating point at 2.3 V: 10 mV/us up through the release level, 0.1 V/us down
* through the falling level, then a 1 us step through the falling level for its delay
VIN vin 0 pwl(0 2.3 32u 2.62 35u {vdd} 38u {vdd} {38u + (vdd - 2.2)*10u} 2.2 {40u + (vdd - 2.2)*10u} 2.2
+ {41.5u + (vdd - 2.2)*10u} {vdd} 60u {vdd} 61u 2.0 63u 2.0)
VDDD vddd 0 {vddd}

* reference and bias pin as the regulator benches drive them, one for each lockout
VREF vref_source 0 1.0
RREF vref_source vref 10k
CREF vref 0 1p
VREF_RAMP vref_ramp_source 0 1.0
RREF_RAMP vref_ramp_source vref_ramp 10k
CREF_RAMP vref_ramp 0 1p
IBIAS 0 ibias 500n
RSHUNT ibias 0 20meg
CSOURCE ibias 0 1p
XDIODE ibias ibias 0 0 sg13_hv_nmos w=2u l=4u
IBIAS_RAMP 0 ibias_ramp 500n
RSHUNT_RAMP ibias_ramp 0 20meg
CSOURCE_RAMP ibias_ramp 0 1p
XDIODE_RAMP ibias_ramp ibias_ramp 0 0 sg13_hv_nmos w=2u l=4u

* inputs asking to run, through the sequencer's output resistance
VBIAS_EN bias_en_drive 0 {vddd}
VPD pd_drive 0 0
RBIAS_EN bias_en_drive bias_en 1k
RPD pd_drive pd 1k
XWIRE_BIAS_EN bias_en 0 cparasitic c=10f
XWIRE_PD pd 0 cparasitic c=10f
RBIAS_EN_RAMP bias_en_drive bias_en_ramp 1k
RPD_RAMP pd_drive pd_ramp 1k
XWIRE_BIAS_EN_RAMP bias_en_ramp 0 cparasitic c=10f
XWIRE_PD_RAMP pd_ramp 0 cparasitic c=10f

XDUT bias_en pd bias_en_h pd_h pd_hb vin_ok vref ibias vin vddd 0 ldo_lvlshift
XRAMP bias_en_ramp pd_ramp bias_en_h_ramp pd_h_ramp pd_hb_ramp vin_ok_ramp vref_ramp ibias_ramp vin_ramp
+ vddd 0 ldo_lvlshift

* loads: the comparator's VIN_OK inverter and the wires
XCMP_INPUTP vin_ok_cmp vin_ok vddd vddd sg13_hv_pmos w=1u l=0.5u
XCMP_INPUTN vin_ok_cmp vin_ok 0 0 sg13_hv_nmos w=0.5u l=0.5u
XWIRE_VIN_OK vin_ok 0 cparasitic c=20f
XWIRE_BIAS_EN_H bias_en_h 0 cparasitic c=20f
XWIRE_PD_H pd_h 0 cparasitic c=120f
XWIRE_PD_HB pd_hb 0 cparasitic c=120f
XCMP_INPUTP_RAMP vin_ok_cmp_ramp vin_ok_ramp vddd vddd sg13_hv_pmos w=1u l=0.5u
XCMP_INPUTN_RAMP vin_ok_cmp_ramp vin_ok_ramp 0 0 sg13_hv_nmos w=0.5u l=0.5u
XWIRE_VIN_OK_RAMP vin_ok_ramp 0 cparasitic c=20f
XWIRE_BIAS_EN_H_RAMP bias_en_h_ramp 0 cparasitic c=20f
XWIRE_PD_H_RAMP pd_h_ramp 0 cparasitic c=120f
XWIRE_PD_HB_RAMP pd_hb_ramp 0 cparasitic c=120f

.control
save v(vin) v(vin_ok) v(vin_ramp) v(vin_ok_ramp) v(vddd)
tran 20n 63u 0 20n
set wr_singlescale
set wr_vecnames
wrdata uvlo.dat v(vin) v(vin_ok) v(vin_ramp) v(vin_ok_ramp) v(vddd)
.endc

.end
