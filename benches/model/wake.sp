* model wake: EN to regulation at 1 mA, as the wake bench, for the comparison

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ldo_top_logic.sp

* the wake bench's solver settings
.options itl4=50 trtol=1 abstol=1e-10 vntol=1e-5

VIN VIN 0 {vdd}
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
VEN ENSRC 0 pwl(0 0 5u 0 5.005u {vddd})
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

* 40 us: VOUT has settled to well under a millivolt 25 us after EN
.control
save v(vout) v(pgood) v(en) v(vddd)
tran 10n 40u 0 10n
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(vout) v(pgood) v(en) v(vddd)
.endc

.end
