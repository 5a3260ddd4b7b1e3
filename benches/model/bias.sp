* model bias: tail currents after BIAS_EN_H

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

VIN vin 0 {vdd}
IBIAS 0 ibias 500n
RSHUNT ibias 0 20meg
CSOURCE ibias 0 1p

VEN en_source 0 pwl(0 0 1u 0 1.005u {vdd})
REN en_source bias_en_h 1k
XLOAD_EN bias_en_h 0 cparasitic c=10f

XBIAS ibias bias_en_h ib_ea ib_pg ib_hold vin 0 ldo_bias

* the error amplifier's diode and tail, one unit as a probe
XEA_DIODE ib_ea ib_ea 0 0 sg13_hv_nmos w=2u l=4u
VEA_DRAIN ea_drain 0 0.5
XEA_UNITS ea_drain ib_ea 0 0 sg13_hv_nmos w=2u l=4u m=11
VPROBE_EA probe_ea 0 0.3
XPROBE_EA probe_ea ib_ea 0 0 sg13_hv_nmos w=2u l=4u

* the comparator's diode and tail, one unit as a probe
XPG_DIODE ib_pg ib_pg 0 0 sg13_hv_nmos w=2u l=4u
VPG_DRAIN pg_drain 0 0.5
XPG_UNITS pg_drain ib_pg 0 0 sg13_hv_nmos w=2u l=4u m=3
VPROBE_PG probe_pg 0 0.3
XPROBE_PG probe_pg ib_pg 0 0 sg13_hv_nmos w=2u l=4u

VHOLD ib_hold 0 0.1

.control
save v(bias_en_h) i(VPROBE_EA) i(VPROBE_PG)
tran 2n 6u 0 2n
set wr_singlescale
set wr_vecnames
wrdata bias.dat v(bias_en_h) i(VPROBE_EA) i(VPROBE_PG)
.endc

.end
