ldo_bias block testbench
.include ../../spice/ldo_bias.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=3.3 vddd=1.2
.options method=gear reltol=1e-4

* Supplies
VIN vin 0 {vdd}

* Bias current source
IBIAS 0 ibias 500n
RSHUNT ibias 0 20meg
CSOURCE ibias 0 1p

* Enable from the level shifter
VEN en_source 0 pwl(0 0 5u 0 5.005u {vdd})
REN en_source bias_en_h 1k
XLOAD_EN bias_en_h 0 cparasitic c=10f

* Device under test
XBIAS ibias bias_en_h ib_ea ib_pg ib_hold vin 0 ldo_bias

* Error amplifier's diode and 12 tail units, one of them the probe
XEA_DIODE ib_ea ib_ea 0 0 sg13_hv_nmos w=2u l=4u
VEA_DRAIN ea_drain 0 0.5
XEA_UNITS ea_drain ib_ea 0 0 sg13_hv_nmos w=2u l=4u m=11
VPROBE_EA probe_ea 0 0.3
XPROBE_EA probe_ea ib_ea 0 0 sg13_hv_nmos w=2u l=4u

* Comparator's diode and four tail units, one of them the probe
XPG_DIODE ib_pg ib_pg 0 0 sg13_hv_nmos w=2u l=4u
VPG_DRAIN pg_drain 0 0.5
XPG_UNITS pg_drain ib_pg 0 0 sg13_hv_nmos w=2u l=4u m=3
VPROBE_PG probe_pg 0 0.3
XPROBE_PG probe_pg ib_pg 0 0 sg13_hv_nmos w=2u l=4u

* Hold node, pulled low as in regulation
VHOLD ib_hold 0 0.1

.control
save v(ib_ea) v(ib_pg) v(ib_hold) v(ibias) i(VIN) i(VPROBE_EA) i(VPROBE_PG) i(VHOLD) v(vin)
save v(xbias.pb) v(xbias.pc) v(xbias.ea_mid) v(xbias.pg_mid) v(xbias.hold_mid)
save @n.xbias.xea_mirror1.nsg13_hv_pmos[vdss] @n.xbias.xea_cascode1.nsg13_hv_pmos[vdss]
save @n.xbias.xpg_mirror.nsg13_hv_pmos[vdss] @n.xbias.xpg_cascode.nsg13_hv_pmos[vdss]
save @n.xbias.xhold_mirror.nsg13_hv_pmos[vdss] @n.xbias.xhold_cascode.nsg13_hv_pmos[vdss]
tran 2n 10.5u
meas tran run_end find v(ib_ea) at=10u
meas tran ipd avg i(VIN) from=3u to=5u
meas tran iq avg i(VIN) from=8u to=10u
meas tran vpin_pd avg v(ibias) from=4u to=5u

* Consumer currents and their settling
meas tran iea_final avg i(VPROBE_EA) from=9u to=10u
meas tran ipg_final avg i(VPROBE_PG) from=9u to=10u
meas tran ihold_final avg i(VHOLD) from=9u to=10u
let ea_error = abs(i(VPROBE_EA) - iea_final) + 0.02*iea_final
meas tran t_ea when ea_error=0 cross=last
let pg_error = abs(i(VPROBE_PG) - ipg_final) + 0.02*ipg_final
meas tran t_pg when pg_error=0 cross=last
let settle = vector(2)
let settle[0] = t_ea
let settle[1] = t_pg
let iunit_settle_us = (vecmax(settle) - 5u)*1e6 + 0*run_end

* Headroom of each cascoded output at the end of the run
* The margin is the source-drain voltage less the model's saturation voltage, for the mirror
* device and the cascode of each output.
let m_ea_mirror = v(vin) - v(xbias.ea_mid) - @n.xbias.xea_mirror1.nsg13_hv_pmos[vdss]
let m_ea_cascode = v(xbias.ea_mid) - v(ib_ea) - @n.xbias.xea_cascode1.nsg13_hv_pmos[vdss]
let m_pg_mirror = v(vin) - v(xbias.pg_mid) - @n.xbias.xpg_mirror.nsg13_hv_pmos[vdss]
let m_pg_cascode = v(xbias.pg_mid) - v(ib_pg) - @n.xbias.xpg_cascode.nsg13_hv_pmos[vdss]
let m_hold_mirror = v(vin) - v(xbias.hold_mid) - @n.xbias.xhold_mirror.nsg13_hv_pmos[vdss]
let m_hold_cascode = v(xbias.hold_mid) - v(ib_hold) - @n.xbias.xhold_cascode.nsg13_hv_pmos[vdss]
meas tran margin_ea_mirror find m_ea_mirror at=10u
meas tran margin_ea_cascode find m_ea_cascode at=10u
meas tran margin_pg_mirror find m_pg_mirror at=10u
meas tran margin_pg_cascode find m_pg_cascode at=10u
meas tran margin_hold_mirror find m_hold_mirror at=10u
meas tran margin_hold_cascode find m_hold_cascode at=10u
let margins = vector(6)
let margins[0] = margin_ea_mirror
let margins[1] = margin_ea_cascode
let margins[2] = margin_pg_mirror
let margins[3] = margin_pg_cascode
let margins[4] = margin_hold_mirror
let margins[5] = margin_hold_cascode
let margin_mv = vecmin(margins)*1000 + 0*run_end

let ipd_ua = -ipd*1e6 + 0*run_end
let iq_ua = -iq*1e6 + 0*run_end
let iea_na = -iea_final*1e9 + 0*run_end
let ipg_na = -ipg_final*1e9 + 0*run_end
let ihold_na = ihold_final*1e9 + 0*run_end
echo "iea_na = $&iea_na"
echo "ipg_na = $&ipg_na"
echo "ihold_na = $&ihold_na"
echo "iunit_settle_us = $&iunit_settle_us"
echo "margin_mv = $&margin_mv"
echo "vpin_pd_v = $&vpin_pd"
echo "iq_ua = $&iq_ua"
echo "ipd_ua = $&ipd_ua"
.endc
.end
