* model por: VIN ramped from 0 V in 20 us with EN high, as the first 20 us of the por bench

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ldo_top_logic.sp

* the wake bench's solver settings
.options itl4=50 trtol=1 abstol=1e-10 vntol=1e-5

VIN VIN 0 pwl(0 0 20u {vdd} 48u {vdd})
VDDD VDDD 0 {vddd}
VREFSRC REFSRC 0 1.0
RREFSRC REFSRC VREF 10k
CREFSRC VREF 0 1p
IBIASSRC 0 IBIAS 500n
RBIASSRC IBIAS 0 20meg
CBIASSRC IBIAS 0 1p

* logic inputs with real edges and source resistance
VCLK CLKSRC 0 pulse(0 {vddd} 0.5u 5n 5n 495n 1u)
RCLK CLKSRC CLK 1k
CCLK CLK 0 1p
VRSTN RSTNSRC 0 {vddd}
RRSTN RSTNSRC RSTN 1k
VEN ENSRC 0 {vddd}
REN ENSRC EN 1k

XDUT VIN 0 VDDD VREF IBIAS EN RSTN CLK VOUT VSENSE PGOOD FAULT ldo_top_logic
RSENSE VOUT VSENSE 1
RLOAD VOUT 0 1.2k
CPGOOD PGOOD 0 10f
CFAULT FAULT 0 10f
XCL1 VOUT 0 cap_cmim w=182.6u l=182.6u
XCL2 VOUT 0 cap_cmim w=182.6u l=182.6u
XCL3 VOUT 0 cap_cmim w=182.6u l=182.6u
XCL4 VOUT 0 cap_cmim w=182.6u l=182.6u

* 48 us: PGOOD rises within 40 us of the ramp's start at every corner
.control
save v(vin) v(vout) v(pgood) v(vddd)
tran 20n 48u 0 20n
set wr_singlescale
set wr_vecnames
wrdata por.dat v(vin) v(vout) v(pgood) v(vddd)
.endc

.end
