* psrr: VIN and VREF to VOUT at 1 mA

.include fixture.inc
.include ../spice/ldo_core.sp
.include nodeset.inc
.param iload=1m

VIN VIN 0 dc {vdd} ac 1
VDDD VDDD 0 {vddd}
VEN ENSRC 0 {vddd}
REN ENSRC BIAS_EN 1k
RPD PD 0 1k

XDUT VIN 0 VDDD VREF IBIAS BIAS_EN PD VOUT VSENSE CMP VIN_OK ldo_core
CVIN_OK VIN_OK 0 5f
RSENSE VOUT VSENSE 1
RLOAD VOUT 0 {1.2/iload}

.control
* supply rejection
set wr_singlescale
set wr_vecnames
ac dec 20 10 10meg
wrdata psrr_vin.dat v(vout)
let rejection = -db(v(vout))
meas ac psrr_1k_db find rejection at=1k
meas ac psrr_10k_db find rejection at=10k

* reference to output, which must stay near its DC gain of 1.2
alter vin acmag=0
alter vrefsrc acmag=1
ac dec 20 10 10meg
wrdata psrr_vref.dat v(vout)
let gain = db(v(vout))
meas ac vref_gain_10k_db find gain at=10k
meas ac vref_gain_peak_db max gain
.endc

.end
