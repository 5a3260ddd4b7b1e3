# Model libraries in a hand run of the loop bench

The first run of `make loop-rsil` stopped in ngspice 45 with "unknown subckt: xcl1 vout 0
cap_cmim" at the fixture's decoupling capacitors, on the schematic as well as on the extracted
ldo_ea. `benches/loop.sp` run by hand in `benches/` stops the same way, and so did `make
chp-sweep` (`tclsh scripts/chp_sweep.tcl 1.25`).

Cause: the fixture's four `.lib` lines for hand runs (`benches/fixture.inc`) are read from an
included file there. Read that way, ngspice loses the cap_cmim section after the resistor
library, whose section includes further files; the same `.lib` lines at the top of a deck work.
The sign-off tool replaces those lines with its own corner libraries at the top of each deck, so
its runs are not affected.

Fix: `scripts/loop_rsil.tcl` and `scripts/chp_sweep.tcl` drop the `.lib` lines from their copy
of the fixture and write the typical corner's libraries at the top of each deck instead, as the
sign-off tool does with its own. The loop run on
the unedited extraction then gives the sign-off tool's tt margins to the hundredth of a degree,
and the C_HP sweep at 1.25 pF runs again (68.11, 69.04 and 59.92 degrees at 10 uA, 200 uA and
2 mA on the schematic at tt, commit 917e4b5, a circuit newer than the sweep's table in
`doc/compensation.md`).
