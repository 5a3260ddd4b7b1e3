* pd: VIN current in power-down, with and without VDDD

.include fixture.inc
.include ../spice/ldo_top_logic.sp
.include ../build/seq/ldo_seq.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The kit cells are solved with the configuration's gear steps, a tight truncation control
* (trtol 1), more iterations a step and absolute tolerances of 0.1 nA and 10 uV, well below
* what is measured. With default steps, and with trapezoidal steps, the whole-circuit runs
* stalled on the cells' clock edges at the slow corners (doc/failures/logic-timestep.md).
.options itl4=50 trtol=1 abstol=1e-10 vntol=1e-5

* EN low, VDDD and the clock present, the sequencer as logic
VINA VINA 0 {vdd}
VDDD VDDD 0 {vddd}
VCLK CLKSRC 0 pulse(0 {vddd} 0.5u 5n 5n 495n 1u)
RCLK CLKSRC CLK 1k
CCLK CLK 0 1p
* the clock pin's wire and the driver's output: 1 ns with the 1 kOhm source, under the 5 ns edge
VRSTN RSTNSRC 0 {vddd}
RRSTN RSTNSRC RSTN 1k
REN EN 0 1k
XDUT VINA 0 VDDD VREF IBIAS EN RSTN CLK VOUT VSENSE PGOOD FAULT ldo_top_logic
RSENSE VOUT VSENSE 1
CPGOOD PGOOD 0 10f
CFAULT FAULT 0 10f

* VDDD absent, every logic input low, the sequencer in kit cells
* The logic view drives its outputs at the corner's VDDD level whatever its VDDD pin does, so
* this half keeps the cells, whose unpowered outputs and leakage are what the row judges.
VINB VINB 0 {vdd}

* reference and bias sources of this half, as the fixture's
VREFSRCB REFSRCB 0 1.0
RREFSRCB REFSRCB VREFB 10k
CREFSRCB VREFB 0 1p
IBIASSRCB 0 IBIASB 500n
RBIASSRCB IBIASB 0 20meg
CBIASSRCB IBIASB 0 1p

* VDDD and the logic inputs held low
RDDDB VDDDB 0 1k
RCLKB CLKB 0 1k
RRSTNB RSTNB 0 1k
RENB ENB 0 1k

XCOREB VINB 0 VDDDB VREFB IBIASB BIAS_ENB PDB VOUTB VSENSEB CMPB VIN_OKB ldo_core
XSEQB CLKB ENB RSTNB VIN_OKB CMPB BIAS_ENB PDB PGOODB FAULTB VDDDB 0 ldo_seq
RSENSEB VOUTB VSENSEB 1
XCLB VOUTB 0 cap_cmim w=365.2u l=365.2u
CPGOODB PGOODB 0 10f
CFAULTB FAULTB 0 10f

* Start both outputs at 1.2 V, so that each run shows the discharge before its current is read
.ic v(VOUT)=1.2 v(VSENSE)=1.2 v(VOUTB)=1.2 v(VSENSEB)=1.2

* Steps of up to 50 ns: the 10 ns of the kit-cell runs served the cells' clock edges, and the
* cells here see no clock
.tran 20n 21u 0 50n
.include measure/pd.inc

.end
