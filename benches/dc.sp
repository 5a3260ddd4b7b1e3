* dc: VOUT over load at one supply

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

.control
* step the load through its range, resistors sized at 1.2 V
foreach load 10e-6 200e-6 1e-3 2e-3
  alterparam iload=$load
  reset
  op
  let vout = v(vout)
  print vout
end
.endc

.end
