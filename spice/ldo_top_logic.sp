* ldo_top with the sequencer as logic

.include ldo_core.sp

.subckt ldo_top_logic VIN VSS VDDD VREF IBIAS EN RSTN CLK VOUT VSENSE PGOOD FAULT

XCORE VIN VSS VDDD VREF IBIAS BIAS_EN PD VOUT VSENSE CMP VIN_OK ldo_core

* Sample the inputs at half of VDDD
ASAMPLE [%vd(CLK VSS) %vd(EN VSS) %vd(RSTN VSS) %vd(VIN_OK VSS) %vd(CMP VSS)]
+ [CLK_D EN_D RSTN_D VIN_OK_D CMP_D] seq_sample
.model seq_sample adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* Load the inputs as the cells' pins and wires do
* Each is the kit-cell netlist's input capacitance at tt, wire loads included.
XPIN_CLK CLK VSS cparasitic c=47.6f
XPIN_EN EN VSS cparasitic c=6.3f
XPIN_RSTN RSTN VSS cparasitic c=4.7f
XPIN_VIN_OK VIN_OK VSS cparasitic c=4.2f
XPIN_CMP CMP VSS cparasitic c=6.3f

* Run the RTL in Icarus
* d_cosim takes the module's inputs, then its outputs, in the order of declaration.
* Its outputs are 0 in the operating point and take the RTL's reset values 0.6 ns into the
* run, so a bench must not read the logic's outputs in its first nanosecond.
ASEQ [CLK_D EN_D RSTN_D VIN_OK_D CMP_D] [BIAS_EN_D PD_D PGOOD_D FAULT_D] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/ldo_seq.vvp"] delay=600p

* Drive the outputs as a kit cell of size 1 does
* At tt the cells' outputs follow a CLK edge of the benches by 0.64 to 0.87 ns, with edges of
* 0.1 to 0.2 ns into the level shifters' inputs, and the kit's Liberty gives such a cell 2.1 to
* 2.8 kOhm of output resistance.
ADRIVE [BIAS_EN_D PD_D PGOOD_D FAULT_D]
+ [%vd(BIAS_EN_SOURCE VSS) %vd(PD_SOURCE VSS) %vd(PGOOD_SOURCE VSS) %vd(FAULT_SOURCE VSS)] seq_drive
.model seq_drive dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p
RDRIVE_BIAS_EN BIAS_EN_SOURCE BIAS_EN 2.5k
RDRIVE_PD PD_SOURCE PD 2.5k
RDRIVE_PGOOD PGOOD_SOURCE PGOOD 2.5k
RDRIVE_FAULT FAULT_SOURCE FAULT 2.5k
XPIN_BIAS_EN BIAS_EN VSS cparasitic c=2f
XPIN_PD PD VSS cparasitic c=2f
XPIN_PGOOD PGOOD VSS cparasitic c=2f
XPIN_FAULT FAULT VSS cparasitic c=2f

.ends ldo_top_logic
