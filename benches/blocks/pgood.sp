ldo_pgood block testbench
.include ../../spice/ldo_bias.sp
.include ../../spice/ldo_pgood.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=3.3 vddd=1.2
.options method=gear reltol=1e-4 itl4=50 trtol=1
* more iterations a step and a tight truncation control: with the defaults the run stalled at ff_cold
* on the 10 ns steps of the taps, with the drawn comparator

* Supplies
VIN vin 0 {vdd}
VIN_PGOOD vin_pgood 0 {vdd}
VDDD vddd 0 {vddd}

* Reference through its source impedance, one for each comparator
VREF vref_source 0 1.0
RREF vref_source vref 10k
VREF_STEP vref_step_source 0 1.0
RREF_STEP vref_step_source vref_step 10k

* Bias, one block for each comparator, with the error amplifier's diode and tail and the
* divider hold on the other lines
VEN en_source 0 pwl(0 0 5u 0 5.005u {vdd})
REN en_source bias_en_h 1k
VEN_STEP en_step_source 0 pwl(0 0 5u 0 5.005u {vdd})
REN_STEP en_step_source bias_en_h_step 1k
VDRAIN drain 0 0.5
VHOLD hold 0 0.1
IBIAS 0 ibias 500n
RSHUNT ibias 0 20meg
CSOURCE ibias 0 1p
XBIAS ibias bias_en_h ib_ea ib_pg hold vin 0 ldo_bias
XEA_DIODE ib_ea ib_ea 0 0 sg13_hv_nmos w=2u l=4u
XEA_TAIL drain ib_ea 0 0 sg13_hv_nmos w=2u l=4u m=12
IBIAS_STEP 0 ibias_step 500n
RSHUNT_STEP ibias_step 0 20meg
CSOURCE_STEP ibias_step 0 1p
XBIAS_STEP ibias_step bias_en_h_step ib_ea_step ib_pg_step hold vin 0 ldo_bias
XEA_DIODE_STEP ib_ea_step ib_ea_step 0 0 sg13_hv_nmos w=2u l=4u
XEA_TAIL_STEP drain ib_ea_step 0 0 sg13_hv_nmos w=2u l=4u m=12

* VIN valid, but for 23 to 26 us with the bias on and VOUT at 1.2 V
VVIN_OK vin_ok_source 0 pwl(0 {vddd} 23u {vddd} 23.005u 0 26u 0 26.005u {vddd})
RVIN_OK vin_ok_source vin_ok 1k
XWIRE_VIN_OK vin_ok 0 cparasitic c=10f

* Output voltage: power-down at 1.2 V, then a slow ramp down and up, through the 1 Ohm of the
* VSENSE wire
VOUT vout_source 0 pwl(0 1.2 30u 1.2 130u 0.95 230u 1.25)
RVOUT vout_source vout 1

* The power-good string of ldo_pass on VOUT, with the pass device off and the divider's
* C_bottom returned to a 1.0 V source, through the resistance that feeds VREFS
.include ../../spice/ldo_pass.sp
VREFH vrefh_source 0 1.0
RVREFH vrefh_source vrefh 15k
* the soft-start node's source: VREF's 10 kOhm and the 5 kOhm soft-start resistor
XPASS vin vout vout fb pgr pgf vrefh 0 vin vin 0 ldo_pass

* Device under test
XPGOOD pgr pgf vref ib_pg bias_en_h vin_ok cmp vin_pgood vddd 0 ldo_pgood

* Taps stepped to 20 mV overdrive through 1 MOhm, falling at 10 us and rising at 20 us
VSTEP_PGR step_pgr 0 pwl(0 1.0753 10u 1.0753 10.01u 0.9168 20u 0.9168 20.01u 1.02)
VSTEP_PGF step_pgf 0 pwl(0 1.1494 10u 1.1494 10.01u 0.98 20u 0.98 20.01u 1.0903)
RSTEP_PGR step_pgr pgr_step 1meg
RSTEP_PGF step_pgf pgf_step 1meg
XWIRE_PGR_STEP pgr_step 0 cparasitic c=10f
XWIRE_PGF_STEP pgf_step 0 cparasitic c=10f
XPGOOD_STEP pgr_step pgf_step vref_step ib_pg_step bias_en_h_step vddd cmp_step vin vddd 0 ldo_pgood
XLOADP_STEP cmp_step_b cmp_step vddd vddd sg13_lv_pmos w=0.3u l=0.13u
XLOADN_STEP cmp_step_b cmp_step 0 0 sg13_lv_nmos w=0.3u l=0.13u
XWIRE_CMP_STEP cmp_step 0 cparasitic c=10f

* Sequencer input as load
XLOADP cmp_b cmp vddd vddd sg13_lv_pmos w=0.3u l=0.13u
XLOADN cmp_b cmp 0 0 sg13_lv_nmos w=0.3u l=0.13u
XWIRE_CMP cmp 0 cparasitic c=10f

.control
save v(vddd) v(vout) v(cmp) v(cmp_step) i(VIN_PGOOD) i(VDDD) v(pgr) v(pgf)
tran 5n 232u 0 20n
meas tran run_end find v(vout) at=230u
meas tran vddd_level avg v(vddd) from=1u to=2u
let half = vddd_level/2
meas tran cmp_pd max v(cmp) from=2u to=5u
meas tran cmp_nok max v(cmp) from=23.2u to=25.8u
meas tran ipd avg i(VIN_PGOOD) from=3u to=5u
meas tran iq_high avg i(VIN_PGOOD) from=8u to=10u
meas tran iq_low avg i(VIN_PGOOD) from=125u to=130u
meas tran iq_vddd avg i(VDDD) from=8u to=10u
meas tran t_ready when v(cmp_step)=$&half rise=1 from=5u
meas tran t_fall when v(cmp_step)=$&half fall=1 from=10u
meas tran t_rise when v(cmp_step)=$&half rise=1 from=20u
meas tran t_ramp_fall when v(cmp)=$&half fall=1 from=30u
meas tran t_ramp_rise when v(cmp)=$&half rise=1 from=130u
meas tran vth_fall_v find v(vout) at=$&t_ramp_fall
meas tran vth_rise_v find v(vout) at=$&t_ramp_rise

* Count output edges on the slow ramp
let cmp_ramp = v(cmp)
let t = time
let edges = 0
let state = 1
let k = 0
while k < length(t)
  if t[k] > 30u
    if cmp_ramp[k] > 0.7*vddd_level
      if state = 0
        let edges = edges + 1
        let state = 1
      end
    end
    if cmp_ramp[k] < 0.3*vddd_level
      if state = 1
        let edges = edges + 1
        let state = 0
      end
    end
  end
  let k = k + 1
end

let edges = edges + 0*run_end
let t_resp_fall_us = (t_fall - 10u)*1e6
let t_resp_rise_us = (t_rise - 20u)*1e6
let t_ready_us = (t_ready - 5u)*1e6
let iq_ua = -iq_high*1e6
let iq_low_ua = -iq_low*1e6
let ipd_ua = -ipd*1e6
let iq_vddd_ua = -iq_vddd*1e6
echo "cmp_pd_v = $&cmp_pd"
echo "cmp_nok_v = $&cmp_nok"
echo "t_ready_us = $&t_ready_us"
echo "t_resp_fall_us = $&t_resp_fall_us"
echo "t_resp_rise_us = $&t_resp_rise_us"
echo "vth_rise_v = $&vth_rise_v"
echo "vth_fall_v = $&vth_fall_v"
echo "ramp_edges = $&edges"
echo "iq_ua = $&iq_ua"
echo "iq_low_ua = $&iq_low_ua"
echo "iq_vddd_ua = $&iq_vddd_ua"
echo "ipd_ua = $&ipd_ua"
.endc
.end
