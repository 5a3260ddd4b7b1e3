ldo_lvlshift block testbench
.include ../../spice/ldo_lvlshift.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=3.3 vddd=1.2
.options method=gear reltol=1e-4

* Supplies: VDDD absent until 3 us, present, then collapsing slowly from 16 us to 56 us
VIN vin 0 {vdd}
VIN_SHIFT vin_shift 0 {vdd}
VDDD vddd 0 pwl(0 0 3u 0 4u {vddd} 16u {vddd} 56u 0)

* Inputs from standard cells on VDDD
VBIAS_EN bias_en_drive 0 pwl(0 0 6u 0 6.001u {vddd} 10u {vddd} 10.001u 0 14u 0 14.001u {vddd})
VPD pd_drive 0 pwl(0 {vddd} 8u {vddd} 8.001u 0 12u 0 12.001u {vddd} 14u {vddd} 14.001u 0)
XBUF_BIAS_EN bias_en bias_en_drive vddd 0 sg13g2_buf_1
XBUF_PD pd pd_drive vddd 0 sg13g2_buf_1
XWIRE_BIAS_EN bias_en 0 cparasitic c=10f
XWIRE_PD pd 0 cparasitic c=10f

* Reference through its source impedance
VREF vref_source 0 1.0
RREF vref_source vref 10k
CREF vref 0 1p

* IBIAS pin with the bias block's diode
IBIAS 0 ibias 500n
RSHUNT ibias 0 20meg
CSOURCE ibias 0 1p
XDIODE ibias ibias 0 0 sg13_hv_nmos w=2u l=4u

* Device under test
XSHIFT bias_en pd bias_en_h pd_h pd_hb vin_ok vref ibias vin_shift vddd 0 ldo_lvlshift

* Bias block's enable buffer on BIAS_EN_H
XLOAD_BIAS_ENP bias_en_b bias_en_h vin vin sg13_hv_pmos w=0.5u l=0.5u
XLOAD_BIAS_ENN bias_en_b bias_en_h 0 0 sg13_hv_nmos w=0.5u l=0.5u
XWIRE_BIAS_EN_H bias_en_h 0 cparasitic c=20f

* Sequencer input on VIN_OK
XLOAD_VIN_OK vin_ok_b vin_ok vddd 0 sg13g2_inv_1
XWIRE_VIN_OK vin_ok 0 cparasitic c=20f

* Power-down switch gates in the reference and pass blocks
XGATE_PD_H drain_pd pd_h 0 0 sg13_hv_nmos w=10u l=2u
XGATE_PD_HB vin pd_hb vin vin sg13_hv_pmos w=10u l=2u
VDRAIN_PD drain_pd 0 0
XWIRE_PD_H pd_h 0 cparasitic c=20f
XWIRE_PD_HB pd_hb 0 cparasitic c=20f

.control
save v(vin_shift) v(vddd) v(bias_en) v(pd) v(bias_en_h) v(pd_h) v(pd_hb) i(VIN_SHIFT)
tran 0.2n 58.5u 0 5n
meas tran run_end find v(vddd) at=58u
meas tran vin_level avg v(vin_shift) from=1u to=2u
meas tran vddd_level avg v(vddd) from=5u to=6u
let vin_half = vin_level/2
let vddd_half = vddd_level/2

* Idle currents
meas tran i_vddd_off avg i(VIN_SHIFT) from=1u to=2.9u
meas tran i_static avg i(VIN_SHIFT) from=9u to=10u
meas tran state_off_bias max v(bias_en_h) from=1u to=2.9u
meas tran state_off_pd min v(pd_h) from=1u to=2.9u
meas tran state_off_pdb max v(pd_hb) from=1u to=2.9u

* Flip delays
meas tran t_in1 when v(bias_en)=$&vddd_half rise=1 from=5u
meas tran t_out1 when v(bias_en_h)=$&vin_half rise=1 from=5u
meas tran t_in2 when v(pd)=$&vddd_half fall=1 from=7u
meas tran t_out2 when v(pd_h)=$&vin_half fall=1 from=7u
meas tran t_out2b when v(pd_hb)=$&vin_half rise=1 from=7u
meas tran t_in3 when v(bias_en)=$&vddd_half fall=1 from=9u
meas tran t_out3 when v(bias_en_h)=$&vin_half fall=1 from=9u
meas tran t_in4 when v(pd)=$&vddd_half rise=1 from=11u
meas tran t_out4 when v(pd_h)=$&vin_half rise=1 from=11u
meas tran t_out4b when v(pd_hb)=$&vin_half fall=1 from=11u

* Override as VDDD collapses
meas tran t_force when v(pd_h)=$&vin_half rise=1 from=16u
meas tran vddd_trip_v find v(vddd) at=$&t_force
meas tran state_lost_bias max v(bias_en_h) from=57u to=58u
meas tran state_lost_pd min v(pd_h) from=57u to=58u
meas tran state_lost_pdb max v(pd_hb) from=57u to=58u

let t_bias_rise_ns = (t_out1 - t_in1)*1e9
let t_pd_fall_ns = (t_out2 - t_in2)*1e9
let t_pdb_rise_ns = (t_out2b - t_in2)*1e9
let t_bias_fall_ns = (t_out3 - t_in3)*1e9
let t_pd_rise_ns = (t_out4 - t_in4)*1e9
let t_pdb_fall_ns = (t_out4b - t_in4)*1e9
let flips = vector(6)
let flips[0] = t_bias_rise_ns
let flips[1] = t_pd_fall_ns
let flips[2] = t_pdb_rise_ns
let flips[3] = t_bias_fall_ns
let flips[4] = t_pd_rise_ns
let flips[5] = t_pdb_fall_ns
let t_flip_ns = vecmax(flips)
let state_lost_bias = state_lost_bias + 0*run_end
let state_lost_pd = state_lost_pd + 0*run_end
let state_lost_pdb = state_lost_pdb + 0*run_end
let ipd_ua = -i_vddd_off*1e6
let iq_ua = -i_static*1e6
echo "t_bias_rise_ns = $&t_bias_rise_ns"
echo "t_bias_fall_ns = $&t_bias_fall_ns"
echo "t_pd_rise_ns = $&t_pd_rise_ns"
echo "t_pd_fall_ns = $&t_pd_fall_ns"
echo "t_pdb_rise_ns = $&t_pdb_rise_ns"
echo "t_pdb_fall_ns = $&t_pdb_fall_ns"
echo "t_flip_ns = $&t_flip_ns"
echo "iq_ua = $&iq_ua"
echo "ipd_ua = $&ipd_ua"
echo "vddd_trip_v = $&vddd_trip_v"
echo "off_bias_en_h_v = $&state_off_bias"
echo "off_pd_h_v = $&state_off_pd"
echo "off_pd_hb_v = $&state_off_pdb"
echo "lost_bias_en_h_v = $&state_lost_bias"
echo "lost_pd_h_v = $&state_lost_pd"
echo "lost_pd_hb_v = $&state_lost_pdb"
.endc
.end
