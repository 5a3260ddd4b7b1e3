* ldo_core analog blocks of the regulator

.include ldo_bias.sp
.include ldo_ref.sp
.include ldo_ea.sp
.include ldo_pass.sp
.include ldo_pgood.sp
.include ldo_lvlshift.sp

.subckt ldo_core VIN VSS VDDD VREF IBIAS BIAS_EN PD VOUT VSENSE CMP VIN_OK

XSHIFT BIAS_EN PD BIAS_EN_H PD_H PD_HB VIN_OK VREF IBIAS VIN VDDD VSS ldo_lvlshift
XBIAS IBIAS BIAS_EN_H IB_EA IB_PG HOLD VIN VSS ldo_bias
* One soft-start node feeds the REF input, returns R_HP and holds the divider's C_bottom. The
* high-frequency current that C_HP and C_top return there then reaches REF and both inverting
* inputs alike and cancels in the pair, and VOUT follows VREF without peaking.
XREF VREF PD_H PD_HB VREFS FB HOLD VIN VSS ldo_ref
XEA VREFS VREFS FB VSENSE GATE IB_EA VIN VSS ldo_ea
XPASS GATE VOUT VSENSE FB PGR PGF VREFS PD_H PD_HB VIN VSS ldo_pass
XPGOOD PGR PGF VREF IB_PG BIAS_EN_H VIN_OK CMP VIN VDDD VSS ldo_pgood

.ends ldo_core
