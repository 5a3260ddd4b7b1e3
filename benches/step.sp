* step: load step 10 uA to 1 mA and back, 5 us edges

.include fixture.inc
.include ../spice/ldo_core.sp
.include nodeset.inc

VIN VIN 0 {vdd}
VDDD VDDD 0 {vddd}
VEN ENSRC 0 {vddd}
REN ENSRC BIAS_EN 1k
RPD PD 0 1k

XDUT VIN 0 VDDD VREF IBIAS BIAS_EN PD VOUT VSENSE CMP ldo_core
RSENSE VOUT VSENSE 1
RLOAD VOUT 0 120k
ILOAD VOUT 0 pwl(0 0 20u 0 25u 990u 60u 990u 65u 0 100u 0)
CCMP CMP 0 5f

.tran 10n 100u

* undershoot on the rising load
.meas tran vout_before avg v(vout) from=15u to=20u
.meas tran vout_low min v(vout) from=20u to=60u
.meas tran undershoot_mv param='(vout_before - vout_low)*1000'

* overshoot on the release
.meas tran vout_after avg v(vout) from=95u to=100u
.meas tran vout_high max v(vout) from=60u to=100u
.meas tran release_overshoot_mv param='(vout_high - vout_after)*1000'

* comparator output, which PGOOD follows in GOOD
.meas tran cmp_min_v min v(cmp) from=15u to=100u

.end
