# Model libraries in a hand run of the loop bench

The first run of `make loop-rsil` stopped in ngspice 45 with "unknown subckt: xcl1 vout 0
cap_cmim" at the fixture's decoupling capacitors, on the schematic as well as on the extracted
ldo_ea. `benches/loop.sp` run by hand in `benches/` stops the same way.

Cause: the fixture's four `.lib` lines for hand runs (`benches/fixture.inc`) are read from an
included file there. Read that way, ngspice loses the cap_cmim section after the resistor
library, whose section includes further files; the same `.lib` lines at the top of a deck work.
The sign-off tool replaces those lines with its own corner libraries at the top of each deck, so
its runs are not affected.

Fix: `scripts/loop_rsil.tcl` drops the `.lib` lines from its copy of the fixture and writes the
typical corner's libraries at the top of each deck, as the sign-off tool does. Its run on the
unedited extraction then gives the sign-off tool's tt margins to the hundredth of a degree.
