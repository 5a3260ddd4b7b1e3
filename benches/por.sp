* por: VIN ramp with EN high, brown-out and dip, whole circuit with the sequencer as logic

.include fixture.inc
.include ../spice/ldo_top_logic.sp

* Solver settings of the wake bench. With the default truncation control the kit-cell
* sequencer's run stalled on a clock edge at ff_cold (doc/failures/logic-timestep.md).
.options itl4=50 trtol=1 abstol=1e-10 vntol=1e-5

* VIN from 0 V in 20 us; a brown-out to 1.8 V, under the lockout's falling level, from 42 to
* 49 us; a dip to 2.5 V, above it, from 72 to 79 us; 1 us edges
VIN VIN 0 pwl(0 0 20u {vdd} 42u {vdd} 43u 1.8 48u 1.8 49u {vdd} 72u {vdd} 73u 2.5 78u 2.5 79u {vdd})
VDDD VDDD 0 {vddd}

* logic inputs with real edges and source resistance, EN and RSTN high from the start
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

.control
save v(vin) v(vout) v(pgood) v(fault) v(vddd) v(xdut.vin_ok)
tran 20n 86u 0 20n
set wr_singlescale
set wr_vecnames
wrdata por.dat v(vin) v(vout) v(pgood) v(fault)

* end of the run, on which every figure rests
meas tran run_end find v(vout) at=85u
meas tran vddd_level avg v(vddd) from=0 to=5u
let half = vddd_level/2

* PGOOD while VOUT is below 93 % of 1.2 V
let early = v(pgood) * (v(vout) lt 1.116)
meas tran pgood_early max early from=0 to=85u
let pgood_early_frac = pgood_early/vddd_level + 0*run_end
print pgood_early_frac

* VOUT peaks on power-on, after the brown-out and after the dip
meas tran peak_on max v(vout) from=0 to=42u
meas tran peak_brownout max v(vout) from=42u to=72u
meas tran peak_dip max v(vout) from=72u to=85u
let vout_peak_on_v = peak_on + 0*run_end
let vout_peak_brownout_v = peak_brownout + 0*run_end
let vout_peak_dip_v = peak_dip + 0*run_end
print vout_peak_on_v vout_peak_brownout_v vout_peak_dip_v

* PGOOD back before the dip, PGOOD and FAULT at the end
meas tran pgood_back avg v(pgood) from=70u to=72u
meas tran pgood_end avg v(pgood) from=83u to=85u
meas tran fault_high max v(fault) from=0 to=85u
let pgood_back_v = pgood_back + 0*run_end
let pgood_end_v = pgood_end + 0*run_end
let fault_max_v = fault_high + 0*run_end
print pgood_back_v pgood_end_v fault_max_v

* time of the first PGOOD edge
meas tran t_pgood_first when v(pgood)=$&half rise=1
let t_pgood_first_us = t_pgood_first*1e6 + 0*run_end
print t_pgood_first_us
.endc

.end
