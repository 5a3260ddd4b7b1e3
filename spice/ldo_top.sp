* ldo_top notaf_ldo macro

.include ldo_core.sp
.include ../build/seq/ldo_seq.sp

.subckt ldo_top VIN VSS VDDD VREF IBIAS EN RSTN CLK VOUT VSENSE PGOOD FAULT

XCORE VIN VSS VDDD VREF IBIAS BIAS_EN PD VOUT VSENSE CMP VIN_OK ldo_core
XSEQ CLK EN RSTN VIN_OK CMP BIAS_EN PD PGOOD FAULT VDDD VSS ldo_seq

.ends ldo_top
