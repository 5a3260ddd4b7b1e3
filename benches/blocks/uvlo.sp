VIN lockout block testbench
.include ../../spice/ldo_lvlshift.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=3.3 vddd=1.2
* The lockout's sharp edges on the 2 us steps stopped the run on a time step at ff_hot with the
* default truncation control, as in the por bench.
.options method=gear reltol=1e-4 trtol=1

* VIN with VDDD already up: fast to 2.45 V, 0.25 mV/us through the release and down through the
* falling level, a hold at 2.2 V, then 2 us steps up to the supply and down to 2.0 V for the delays
VIN vin 0 pwl(0 0 100u 2.45 1100u 2.7 1150u {vdd} 1250u {vdd} 1300u 2.5 2100u 2.3 2150u 2.2 2250u 2.2
+ 2252u {vdd} 2350u {vdd} 2352u 2.0 2400u 2.0)
VIN_NOREF vin_noref 0 pwl(0 0 100u 2.45 1100u 2.7 1150u {vdd} 1250u {vdd} 1300u 2.5 2100u 2.3 2150u 2.2 2250u 2.2
+ 2252u {vdd} 2350u {vdd} 2352u 2.0 2400u 2.0)
VDDD vddd 0 {vddd}
VDDD_UVLO vddd_uvlo 0 {vddd}

* Reference through its source impedance, and one held at 0 V
VREF vref_source 0 1.0
RREF vref_source vref 10k
CREF vref 0 1p
VREF_NOREF vref_noref_source 0 0
RREF_NOREF vref_noref_source vref_noref 10k
CREF_NOREF vref_noref 0 1p

* IBIAS pin with the bias block's diode
IBIAS 0 ibias 500n
RSHUNT ibias 0 20meg
CSOURCE ibias 0 1p
XDIODE ibias ibias 0 0 sg13_hv_nmos w=2u l=4u

* Inputs asking to run, held through the sequencer's output resistance
* Plain sources stand in for the sequencer's cells here, because the cells' internal nodes stopped the
* run with a timestep too small at the lockout edge (slow N, -40 C), and the inputs never move.
VBIAS_EN bias_en_drive 0 {vddd}
VPD pd_drive 0 0
RBIAS_EN bias_en_drive bias_en 1k
RPD pd_drive pd 1k
XWIRE_BIAS_EN bias_en 0 cparasitic c=10f
XWIRE_PD pd 0 cparasitic c=10f

* Devices under test
XUVLO bias_en pd bias_en_h pd_h pd_hb vin_ok vref ibias vin vddd_uvlo 0 ldo_lvlshift
XUVLO_NOREF bias_en_noref pd_noref bias_en_h_noref pd_h_noref pd_hb_noref vin_ok_noref vref_noref
+ ibias_noref vin_noref vddd 0 ldo_lvlshift

* Loads: the sequencer's input and the comparator's VIN_OK inverter
XSEQ_INPUT vin_ok_seq vin_ok vddd 0 sg13g2_inv_1
XCMP_INPUTP vin_ok_cmp vin_ok vddd vddd sg13_hv_pmos w=1u l=0.5u
XCMP_INPUTN vin_ok_cmp vin_ok 0 0 sg13_hv_nmos w=0.5u l=0.5u
XWIRE_VIN_OK vin_ok 0 cparasitic c=20f
XSEQ_INPUT_NOREF vin_ok_seq_noref vin_ok_noref vddd 0 sg13g2_inv_1
XWIRE_VIN_OK_NOREF vin_ok_noref 0 cparasitic c=20f
XWIRE_BIAS_EN_H bias_en_h 0 cparasitic c=20f
XWIRE_PD_H pd_h 0 cparasitic c=120f
XWIRE_PD_HB pd_hb 0 cparasitic c=120f

* IBIAS pin and inputs of the lockout without VREF, as the first one's
* These come last, so that the devices above keep their mismatch draws of the fixed seed.
IBIAS_NOREF 0 ibias_noref 500n
RSHUNT_NOREF ibias_noref 0 20meg
CSOURCE_NOREF ibias_noref 0 1p
XDIODE_NOREF ibias_noref ibias_noref 0 0 sg13_hv_nmos w=2u l=4u
RBIAS_EN_NOREF bias_en_drive bias_en_noref 1k
RPD_NOREF pd_drive pd_noref 1k
XWIRE_BIAS_EN_NOREF bias_en_noref 0 cparasitic c=10f
XWIRE_PD_NOREF pd_noref 0 cparasitic c=10f

.control
save v(vin) v(vddd) v(vin_ok) v(vin_ok_noref) v(bias_en_h) v(pd_h) v(pd_hb) i(VIN) i(VDDD_UVLO) i(VIN_NOREF)
tran 0.1u 2400u 0 0.5u
meas tran run_end find v(vin) at=2399u
meas tran vddd_level avg v(vddd) from=10u to=90u
let half = vddd_level/2

* Levels on the slow ramps
meas tran t_release when v(vin_ok)=$&half rise=1
meas tran vin_release find v(vin) at=$&t_release
meas tran t_lockout when v(vin_ok)=$&half fall=1
meas tran vin_lockout find v(vin) at=$&t_lockout

* VIN_OK while VIN is below 2.35 V, up to the delay steps
let early = (v(vin) lt 2.35) * (time lt 2250u)
let vin_ok_early_v = vecmax(v(vin_ok) * early) + 0*run_end
let noref_vin_ok_v = vecmax(v(vin_ok_noref)) + 0*run_end

* Delays from the measured levels on the steps
meas tran t_step_up when v(vin)=$&vin_release rise=1 from=2250u
meas tran t_step_up_ok when v(vin_ok)=$&half rise=1 from=2250u
meas tran t_step_down when v(vin)=$&vin_lockout fall=1 from=2350u
meas tran t_step_down_ok when v(vin_ok)=$&half fall=1 from=2350u

* Outputs and currents, released at the supply and locked out at 2.2 V
meas tran i_released avg i(VIN) from=1200u to=1250u
meas tran i_locked avg i(VIN) from=2200u to=2250u
meas tran i_noref avg i(VIN_NOREF) from=1200u to=1250u
meas tran i_vddd_released avg i(VDDD_UVLO) from=1200u to=1250u
meas tran i_vddd_locked avg i(VDDD_UVLO) from=2200u to=2250u
meas tran level_released_bias_en_h min v(bias_en_h) from=1200u to=1250u
meas tran level_released_pd_h max v(pd_h) from=1200u to=1250u
meas tran level_locked_bias_en_h max v(bias_en_h) from=2200u to=2250u
meas tran level_locked_pd_h min v(pd_h) from=2200u to=2250u
meas tran level_locked_pd_hb max v(pd_hb) from=2200u to=2250u

* Fail every figure on a run that stops short
let uvlo_rise_v = vin_release + 0*run_end
let uvlo_fall_v = vin_lockout + 0*run_end
let uvlo_rise_delay_us = (t_step_up_ok - t_step_up)*1e6 + 0*run_end
let uvlo_fall_delay_us = (t_step_down_ok - t_step_down)*1e6 + 0*run_end
let i_vin_released_ua = -i_released*1e6 + 0*run_end
let i_vin_locked_ua = -i_locked*1e6 + 0*run_end
let i_vin_noref_ua = -i_noref*1e6 + 0*run_end
let i_vddd_released_na = -i_vddd_released*1e9 + 0*run_end
let i_vddd_locked_na = -i_vddd_locked*1e9 + 0*run_end
let released_bias_en_h_v = level_released_bias_en_h + 0*run_end
let released_pd_h_v = level_released_pd_h + 0*run_end
let locked_bias_en_h_v = level_locked_bias_en_h + 0*run_end
let locked_pd_h_v = level_locked_pd_h + 0*run_end
let locked_pd_hb_v = level_locked_pd_hb + 0*run_end
echo "uvlo_rise_v = $&uvlo_rise_v"
echo "uvlo_fall_v = $&uvlo_fall_v"
echo "vin_ok_early_v = $&vin_ok_early_v"
echo "noref_vin_ok_v = $&noref_vin_ok_v"
echo "uvlo_rise_delay_us = $&uvlo_rise_delay_us"
echo "uvlo_fall_delay_us = $&uvlo_fall_delay_us"
echo "i_vin_released_ua = $&i_vin_released_ua"
echo "i_vin_locked_ua = $&i_vin_locked_ua"
echo "i_vin_noref_ua = $&i_vin_noref_ua"
echo "i_vddd_released_na = $&i_vddd_released_na"
echo "i_vddd_locked_na = $&i_vddd_locked_na"
echo "released_bias_en_h_v = $&released_bias_en_h_v"
echo "released_pd_h_v = $&released_pd_h_v"
echo "locked_bias_en_h_v = $&locked_bias_en_h_v"
echo "locked_pd_h_v = $&locked_pd_h_v"
echo "locked_pd_hb_v = $&locked_pd_hb_v"
.endc
.end
