ldo_ref divider hold against the error amplifier's input pair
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

* The soft start sweeps VREFS slowly against the pair's time constants, so a DC sweep of the
* reference stands for it: the hold must open before the pair's tail current flows.

* Supplies; the error amplifier has its own, whose current is its tail current
VIN vin 0 {vdd}
VINEA vinea 0 {vdd}

* Bias current source and the bias block, enabled
IBIAS 0 ibias 500n
RSHUNT ibias 0 20meg
CSOURCE ibias 0 1p
XBIAS ibias vin ib_ea ib_pg hold vin 0 ldo_bias
XPG_DIODE ib_pg ib_pg 0 0 sg13_hv_nmos w=2u l=4u
* the comparator's diode as the load of its line

* Reference swept through its 10 kOhm source, power-down released
VREFSRC vref_source 0 0
RREF vref_source vref 10k
XREF vref 0 vin vrefs fb hold vin 0 ldo_ref

* The divider of ldo_pass on FB with the pass device off, VOUT left to the divider
XPASS vin vout vout fb pgr pgf vrefs 0 vin vin 0 ldo_pass

* The error amplifier as the hold holds it: FB at VREFS, VSENSE still at 0 V
XEA vrefs vrefs vrefs 0 gate ib_ea vinea 0 ldo_ea
XGATE gate 0 cparasitic c=90f

.control
dc VREFSRC 0 1.02 0.002
meas dc run_end find v(vrefs) at=1.0
meas dc vin_level find v(vin) at=0
let half = vin_level/2
let itail = -i(vinea)
meas dc itail_full find itail at=1.0
let tenth = itail_full/10
meas dc v_pair when itail=tenth rise=1
meas dc v_hold when v(hold)=half fall=last
meas dc hold_on find v(hold) at=0.1
meas dc hold_off find v(hold) at=1.0
let hold_margin_mv = (v_pair - v_hold)*1000 + 0*run_end
let hold_on_v = hold_on + 0*run_end
let hold_off_v = hold_off + 0*run_end
let itail_full_ua = itail_full*1e6 + 0*run_end
echo "v_pair = $&v_pair"
echo "v_hold = $&v_hold"
echo "hold_margin_mv = $&hold_margin_mv"
echo "hold_on_v = $&hold_on_v"
echo "hold_off_v = $&hold_off_v"
echo "itail_full_ua = $&itail_full_ua"
.endc

.end
