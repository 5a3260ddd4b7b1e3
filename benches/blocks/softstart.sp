ldo_ref soft start from power-down
.include ../../spice/ldo_bias.sp
.include ../../spice/ldo_ref.sp
.include ../../spice/ldo_ea.sp
.include ../../spice/ldo_pass.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=3.3 vddd=1.2
.options method=gear reltol=1e-4 rshunt=1e12

* Supplies
VIN vin 0 {vdd}

* Reference through its source impedance
VREFSRC vref_source 0 1.0
RREF vref_source vref 10k
CREF vref 0 1p

* Bias current source and the bias block, enabled
IBIAS 0 ibias 500n
RSHUNT ibias 0 20meg
CSOURCE ibias 0 1p
XBIAS ibias vin ib_ea ib_pg hold vin 0 ldo_bias
XPG_DIODE ib_pg ib_pg 0 0 sg13_hv_nmos w=2u l=4u

* Power-down from the level shifter, released at 2 us
VPD pd_source 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
RPD pd_source pd_h 1k
VPDB pdb_source 0 pwl(0 0 2u 0 2.005u {vdd})
RPDB pdb_source pd_hb 1k
XLOAD_PD pd_h 0 cparasitic c=10f
XLOAD_PDB pd_hb 0 cparasitic c=10f

* Device under test
XREF vref pd_h pd_hb vrefs fb hold vin 0 ldo_ref

* VREFS's loads: the amplifier's inputs and R_HP, the divider's C_bottom
* The pass device stays off, so VOUT and VSENSE sit at 0 V as they do during the soft start.
XEA vrefs vrefs fb vout gate ib_ea vin 0 ldo_ea
XPASS vin vout vout fb pgr pgf vrefs pd_h pd_hb vin 0 ldo_pass
XGATE gate 0 cparasitic c=90f

.control
tran 10n 32u
meas tran run_end find v(vrefs) at=32u

* power-down's fall at half of VIN
meas tran vin_level find v(vin) at=1u
let half = vin_level/2
meas tran t_release when v(pd_h)=half fall=1

* VREFS before release, at its end, and at 1 - 1/e of the end
meas tran vrefs_start find v(vrefs) at=1.9u
meas tran vrefs_end avg v(vrefs) from=30u to=32u
let level = 0.63212*vrefs_end
meas tran t_rise when v(vrefs)=$&level rise=1
let softstart_tau_us = (t_rise - t_release)*1e6 + 0*run_end
let vrefs_final_v = vrefs_end + 0*run_end
let vrefs_start_v = vrefs_start + 0*run_end
echo "softstart_tau_us = $&softstart_tau_us"
echo "vrefs_final_v = $&vrefs_final_v"
echo "vrefs_start_v = $&vrefs_start_v"
.endc

.end
