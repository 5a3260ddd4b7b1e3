ldo_bias block testbench
.include ../../spice/ldo_bias.sp
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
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
XBIAS ibias bias_en_h nbias vin 0 ldo_bias

* Gate line with its 16 unit loads (12 in ldo_ea, 2 in ldo_pgood, 2 in ldo_ref) and the wire
VDRAIN drain 0 0.5
XUNITS drain nbias 0 0 sg13_hv_nmos w=2u l=4u m=15
XWIRE nbias 0 cparasitic c=20f

* Probe unit at the tail headroom
VPROBE probe 0 0.3
XPROBE probe nbias 0 0 sg13_hv_nmos w=2u l=4u

.control
tran 2n 10.5u
meas tran run_end find v(nbias) at=10u
meas tran ipd avg i(VIN) from=3u to=5u
meas tran iq avg i(VIN) from=8u to=10u
meas tran nbias_final avg v(nbias) from=9u to=10u
meas tran iunit_final avg i(VPROBE) from=9u to=10u
meas tran vpin_pd avg v(ibias) from=4u to=5u
let verr = abs(v(nbias) - nbias_final) - 0.02*nbias_final
meas tran tv when verr=0 cross=last
let ierr = abs(i(VPROBE) - iunit_final) + 0.02*iunit_final
meas tran ti when ierr=0 cross=last
let ipd_ua = -ipd*1e6 + 0*run_end
let iq_ua = -iq*1e6 + 0*run_end
let nbias_settle_us = (tv - 5u)*1e6 + 0*run_end
let iunit_settle_us = (ti - 5u)*1e6 + 0*run_end
let iunit_na = -iunit_final*1e9 + 0*run_end
let nbias_v = nbias_final + 0*run_end
echo "nbias_v = $&nbias_v"
echo "nbias_settle_us = $&nbias_settle_us"
echo "iunit_na = $&iunit_na"
echo "iunit_settle_us = $&iunit_settle_us"
echo "vpin_pd_v = $&vpin_pd"
echo "iq_ua = $&iq_ua"
echo "ipd_ua = $&ipd_ua"
.endc
.end
