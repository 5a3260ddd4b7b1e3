* model light loop: light load ramp on the regulator held in regulation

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

* 10 uA to 40 uA in 5 us, the light-load end of the loop
ILOAD VOUT 0 pwl(0 0 10u 0 15u 30u 30u 30u)

.control
save v(vout)
tran 10n 30u
set wr_singlescale
set wr_vecnames
wrdata light.dat v(vout)
.endc

.end
