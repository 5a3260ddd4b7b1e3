* wake: EN to regulation at 1 mA, whole circuit with the sequencer

.include fixture.inc
.include ../spice/ldo_top.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VIN VIN 0 {vdd}
VDDD VDDD 0 {vddd}

* logic inputs with real edges and source resistance
VCLK CLKSRC 0 pulse(0 {vddd} 0.5u 5n 5n 495n 1u)
RCLK CLKSRC CLK 1k
VRSTN RSTNSRC 0 {vddd}
RRSTN RSTNSRC RSTN 1k
VEN ENSRC 0 pwl(0 0 5u 0 5.005u {vddd})
REN ENSRC EN 1k

XDUT VIN 0 VDDD VREF IBIAS EN RSTN CLK VOUT VSENSE PGOOD FAULT ldo_top
RSENSE VOUT VSENSE 1
RLOAD VOUT 0 1.2k
CPGOOD PGOOD 0 10f
CFAULT FAULT 0 10f

.control
tran 10n 60u

* final value and the 2 % band
meas tran vout_final avg v(vout) from=55u to=60u
let band = abs(v(vout) - vout_final) - 0.02*vout_final
meas tran t_settle when band=0 cross=last

* EN and PGOOD edges at half of VDDD
meas tran vddd_level avg v(vddd) from=0 to=5u
let half = vddd_level/2
meas tran t_en when v(en)=$&half rise=1
meas tran t_pgood when v(pgood)=$&half rise=last
meas tran pgood_final_v avg v(pgood) from=55u to=60u

let t_wake_us = (max(t_settle, t_pgood) - t_en)*1e6
print t_wake_us

* inrush and peak
meas tran iin_peak max i(vin) from=5u to=60u
let iin_peak_ma = -1000*vecmin(i(vin))
print iin_peak_ma
meas tran vout_peak_v max v(vout) from=5u to=60u
.endc

.end
