# Logic view: outputs at the operating point and both views in one deck

Two things went wrong while the logic view of ldo_top was brought up (`signoff sim
signoff/notaf_ldo.toml pd --corner tt`).

- ngspice warned "redefinition of .subckt ldo_core, ignored", because the pd bench included
  `spice/ldo_top_logic.sp` for the half with VDDD and `spice/ldo_top.sp` for the half without,
  and each file includes `spice/ldo_core.sp`. The half without VDDD now places ldo_core and the
  cell netlist of ldo_seq itself.
- d_cosim warned "output scheduled with impossible delay (-5.04e-11) at 2.004e-10", and applied
  the RTL's reset values 1 ps after the first step. d_cosim starts every output at 0 in the
  operating point and sends the first values from the RTL after its output delay, which was
  150 ps then, shorter than the first time step of the pd run (200 ps). The delay is now 600 ps,
  which is also closer to what the cells give after a bench's 5 ns clock edge (0.64 to 0.87 ns
  at tt).

Because the outputs are 0 in the operating point, PD and BIAS_EN are both low for the first
0.6 ns of every run with the logic view, whatever EN says. Each whole-circuit bench starts in
power-down or with VIN at 0 V and reads nothing in that time.
