* model step: 10 uA to 1 mA in 5 us, as the step bench

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ldo_core.sp
.include nodeset.inc
.param iload=10u

VIN VIN 0 {vdd}
VDDD VDDD 0 {vddd}
VREFSRC REFSRC 0 1.0
RREFSRC REFSRC VREF 10k
CREFSRC VREF 0 1p
IBIASSRC 0 IBIAS 500n
RBIASSRC IBIAS 0 20meg
CBIASSRC IBIAS 0 1p
VEN ENSRC 0 {vddd}
REN ENSRC BIAS_EN 1k
RPD PD 0 1k

XDUT VIN 0 VDDD VREF IBIAS BIAS_EN PD VOUT VSENSE CMP VIN_OK ldo_core
CVIN_OK VIN_OK 0 5f
CCMP CMP 0 5f
RSENSE VOUT VSENSE 1
XCL1 VOUT 0 cap_cmim w=182.6u l=182.6u
XCL2 VOUT 0 cap_cmim w=182.6u l=182.6u
XCL3 VOUT 0 cap_cmim w=182.6u l=182.6u
XCL4 VOUT 0 cap_cmim w=182.6u l=182.6u
RLOAD VOUT 0 {1.2/iload}

* the step bench's rising edge
ILOAD VOUT 0 pwl(0 0 20u 0 25u 990u 40u 990u)

.control
save v(vout)
tran 10n 40u
set wr_singlescale
set wr_vecnames
wrdata step.dat v(vout)
.endc

.end
