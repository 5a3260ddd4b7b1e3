* iq: VIN current less the load

.include fixture.inc
.include ../spice/ldo_core.sp
.param iload=10u

VIN VIN 0 pwl(0 0 2u {vdd})
VDDD VDDD 0 pwl(0 0 1u {vddd})
VEN ENSRC 0 pwl(0 0 1u {vddd})
REN ENSRC BIAS_EN 1k
RPD PD 0 1k

XDUT VIN 0 VDDD VREF IBIAS BIAS_EN PD VOUT VSENSE CMP VIN_OK ldo_core
CVIN_OK VIN_OK 0 5f
RSENSE VOUT VSENSE 1
ILOAD VOUT 0 pwl(0 0 20u 0 25u {iload})
CCMP CMP 0 5f

.tran 20n 80u

.include measure/iq.inc

.end
