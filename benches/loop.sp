* loop: loop gain by Tian injection between VOUT and VSENSE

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
RLOAD VOUT 0 {1.2/iload}
CCMP CMP 0 5f

* probe and its two AC runs; scripts/tian.tcl reads what they write
.include tian_probe.inc

.end
