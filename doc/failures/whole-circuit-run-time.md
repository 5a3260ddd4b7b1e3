# Whole-circuit runs over their time limit

`signoff sim signoff/notaf_ldo.toml wake --corner tt` and the same for `por`, started side by
side on commit 9a14bbb on 2026-12-26 while other jobs loaded the machine, both stopped at their
10-minute limit without a figure. Run again by hand from the same run folders, the wake deck
took 570 s and the por deck 795 s, and the pd bench took 428 s through `signoff sim`.

Cause: the sequencer was simulated as 38 kit cells at transistor level. Their clock edges need
steps of at most 10 ns and a tight truncation control (logic-timestep.md), and they set the run
time of every whole-circuit bench, although no row of those benches judges the cells.

Fix: a second view of ldo_top, `spice/ldo_top_logic.sp`, runs the RTL in Icarus through
ngspice's d_cosim, with bridges at half of VDDD on the inputs and cell-like drivers on the
outputs. The wake, por and pd benches (pd only with VDDD present) and the model bench's wake and
por runs use it, and the wake run was cut from 60 to 41 us. `doc/runtime.md` gives the times
before and after.
