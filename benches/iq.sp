* iq: VIN current less the load

.include fixture.inc
.include ../spice/ldo_core.sp
.param iload=10u

VIN VIN 0 pwl(0 0 2u {vdd})
VDDD VDDD 0 pwl(0 0 1u {vddd})
VEN ENSRC 0 pwl(0 0 1u {vddd})
REN ENSRC BIAS_EN 1k
RPD PD 0 1k

XDUT VIN 0 VDDD VREF IBIAS BIAS_EN PD VOUT VSENSE CMP ldo_core
RSENSE VOUT VSENSE 1
ILOAD VOUT 0 pwl(0 0 20u 0 25u {iload})
CCMP CMP 0 5f

.tran 20n 80u

* average over the last 20 us, after the soft start
.meas tran iin_avg avg i(vin) from=60u to=80u
.meas tran iq_ua param='(-iin_avg - iload)*1e6'

.end
