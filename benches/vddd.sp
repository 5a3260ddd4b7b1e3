* vddd: VDDD lost and restored in regulation, whole circuit with the sequencer in cells

.include fixture.inc
.include ../spice/ldo_core.sp
.include ../build/seq/ldo_seq.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include nodeset.inc
.include ../build/seq/ldo_seq_good.ic
.param iload=1m

* Start in regulation
* The analog blocks start from the regulating point and the sequencer's registers from GOOD
* (scripts/seq_state.tcl), which saves the 20 us of a wake-up in cells. The logic keeps the wake
* bench's solver options (doc/failures/logic-timestep.md). The run ends 7.5 us into the soft start
* that follows the restart, because from BIAS_EN on the restart is the wake bench's wake-up.
.options itl4=50 trtol=1 abstol=1e-10 vntol=1e-5

* VIN present, VDDD lost for 0.5 us with 0.5 us edges
VIN VIN 0 {vdd}
VDDD VDDD 0 pwl(0 {vddd} 0.2u {vddd} 0.7u 0 1.2u 0 1.7u {vddd})

* Clock, EN and RSTN driven from VDDD
VSHAPE SHAPE 0 pulse(0 1 0.5u 5n 5n 495n 1u)
BCLK CLKSRC 0 V = v(VDDD) * v(SHAPE)
RCLK CLKSRC CLK 1k
CCLK CLK 0 1p
RRSTN VDDD RSTN 1k
REN VDDD EN 1k

* Macro as ldo_top joins it, so that the start point reaches both parts
XDUT VIN 0 VDDD VREF IBIAS BIAS_EN PD VOUT VSENSE CMP VIN_OK ldo_core
XSEQ CLK EN RSTN VIN_OK CMP BIAS_EN PD PGOOD FAULT VDDD 0 ldo_seq
RSENSE VOUT VSENSE 1
RLOAD VOUT 0 1.2k
CPGOOD PGOOD 0 10f
CFAULT FAULT 0 10f

.control
save v(vin) v(vddd) v(vout) v(pgood) v(fault) v(vin_ok) v(bias_en) v(cmp) v(clk) v(xdut.bias_en_h)
tran 20n 13u 0 20n
set wr_singlescale
set wr_vecnames
wrdata vddd.dat v(vddd) v(vout) v(pgood) v(vin_ok) v(bias_en)

* end of the run, on which every figure rests
meas tran run_end find v(vout) at=12.9u
meas tran vddd_level avg v(vddd) from=0 to=0.2u
let half = vddd_level/2

* PGOOD while VOUT is below 93 % and VDDD is valid
let early = v(pgood) * (v(vout) lt 1.116) * (v(vddd) gt 0.9*vddd_level)
meas tran pgood_early max early from=0 to=12.9u
let pgood_early_frac = pgood_early/vddd_level + 0*run_end
print pgood_early_frac

* Reset held after VDDD returns, then the three-edge start
* While VDDD ramps the registers may show their old state before the reset takes hold, so
* BIAS_EN's rise is taken after VIN_OK's. The bias enable on VIN must rise only once after the
* force into power-down has cleared it, and then three edges after VIN_OK.
let valid = 0.9*vddd_level
meas tran vin_level avg v(vin) from=0 to=0.2u
let vin_half = vin_level/2
meas tran t_vddd when v(vddd)=$&valid rise=1
meas tran t_ok when v(vin_ok)=$&half rise=1
meas tran t_bias when v(bias_en)=$&half rise=1 from=$&t_ok
meas tran t_off when v(xdut.bias_en_h)=$&vin_half fall=1
meas tran t_on when v(xdut.bias_en_h)=$&vin_half rise=1 from=$&t_off
let reset_hold_us = (t_ok - t_vddd)*1e6 + 0*run_end
let start_cycles = (t_bias - t_ok)/1e-6 + 0*run_end
let bias_start_cycles = (t_on - t_ok)/1e-6 + 0*run_end
print reset_hold_us start_cycles bias_start_cycles

.endc

.end
