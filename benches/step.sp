* step: load step 10 uA to 1 mA and back, 5 us edges

.include fixture.inc
.include ../spice/ldo_core.sp
.include nodeset.inc
.param iload=10u

VIN VIN 0 {vdd}
VDDD VDDD 0 {vddd}
VEN ENSRC 0 {vddd}
REN ENSRC BIAS_EN 1k
RPD PD 0 1k

XDUT VIN 0 VDDD VREF IBIAS BIAS_EN PD VOUT VSENSE CMP VIN_OK ldo_core
CVIN_OK VIN_OK 0 5f
RSENSE VOUT VSENSE 1
RLOAD VOUT 0 {1.2/iload}
ILOAD VOUT 0 pwl(0 0 20u 0 25u 990u 60u 990u 65u 0 100u 0)
CCMP CMP 0 5f

.tran 10n 100u

.include measure/step.inc

.end
