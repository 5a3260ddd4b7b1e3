* wake: EN to regulation at 1 mA, whole circuit with the sequencer as logic

.include fixture.inc
.include ../spice/ldo_top_logic.sp

* Gear steps with a tight truncation control (trtol 1), more iterations a step and absolute
* tolerances of 0.1 nA and 10 uV, well below what is measured. They were set for the kit-cell
* sequencer's clock edges (doc/failures/logic-timestep.md) and are kept with the logic view.
.options itl4=50 trtol=1 abstol=1e-10 vntol=1e-5

VIN VIN 0 {vdd}
VDDD VDDD 0 {vddd}

* logic inputs with real edges and source resistance
VCLK CLKSRC 0 pulse(0 {vddd} 0.5u 5n 5n 495n 1u)
RCLK CLKSRC CLK 1k
CCLK CLK 0 1p
* the clock pin's wire and the driver's output: 1 ns with the 1 kOhm source, under the 5 ns edge
VRSTN RSTNSRC 0 {vddd}
RRSTN RSTNSRC RSTN 1k
VEN ENSRC 0 pwl(0 0 5u 0 5.005u {vddd})
REN ENSRC EN 1k

XDUT VIN 0 VDDD VREF IBIAS EN RSTN CLK VOUT VSENSE PGOOD FAULT ldo_top_logic
RSENSE VOUT VSENSE 1
RLOAD VOUT 0 1.2k
CPGOOD PGOOD 0 10f
CFAULT FAULT 0 10f

* 41 us: the slowest corner's wake-up ends about 24 us into the run
.control
tran 10n 41u 0 10n
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(vout) v(pgood) v(en) i(vin)

* end of the run, on which every figure rests
meas tran run_end find v(vout) at=40u

* final value and the 2 % band
meas tran vout_settled avg v(vout) from=35u to=40u
let vout_final = vout_settled + 0*run_end
print vout_final
let band = abs(v(vout) - vout_final) - 0.02*vout_final
meas tran t_settle when band=0 cross=last

* EN and PGOOD edges at half of VDDD
meas tran vddd_level avg v(vddd) from=0 to=5u
let half = vddd_level/2
meas tran t_en when v(en)=$&half rise=1
meas tran t_pgood when v(pgood)=$&half rise=last
meas tran pgood_settled avg v(pgood) from=35u to=40u
let pgood_final_v = pgood_settled + 0*run_end
print pgood_final_v

let t_wake_us = (max(t_settle, t_pgood) - t_en)*1e6 + 0*run_end
print t_wake_us

* VOUT at the comparator's first rise
meas tran vout_cmp find v(vout) when v(xdut.cmp)=$&half rise=1
let vout_cmp_rise_v = vout_cmp + 0*run_end
print vout_cmp_rise_v

* inrush and peak
meas tran iin_min min i(vin) from=5u to=40u
let iin_peak_ma = -1000*iin_min + 0*run_end
print iin_peak_ma
meas tran vout_max max v(vout) from=5u to=40u
let vout_peak_v = vout_max + 0*run_end
print vout_peak_v
.endc

.end
