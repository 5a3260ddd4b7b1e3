# Routed sequencer

The wake-up sequencer ldo_seq is placed and routed on IHP SG13G2 with the kit's sg13g2_stdcell
cells by the stock OpenROAD flow scripts installed in `$FLOW_HOME`. One script runs the flow
from the RTL to the merged GDS, times the routed block at the slow and the fast corner, counts
its routing and antenna violations and simulates the routed netlist:

```
tclsh flow/ldo_seq.tcl
```

The sign-off tool runs the same script as the command bench `flow`, once and without analog
corners. Its rows are flow_slack (at least 0 ns), flow_violations (at most 0), routed_bench and
routed_reset (at most 0) and routed_checks (at least 126). While you work on the flow alone, run
it through the tool with `signoff sim signoff/notaf_ldo.toml flow`.

The script empties `build/flow/` and writes every output there. Nothing is written into
`$FLOW_HOME`. It needs make, OpenROAD and KLayout in the path, the flow in
`$FLOW_HOME` (default `/opt/orfs/flow`) with its own Yosys, which must have `read_slang`, and
the kit in `$PDK_ROOT` (default `/opt/pdk`), and Icarus for the simulation. The flow
synthesises the RTL again, so its routed netlist differs from the one that
`scripts/synth_seq.tcl` synthesises for the transistor-level benches. That is why the script
simulates the routed netlist itself.

## What the script does

1. It runs the stock Makefile's targets synth, floorplan, place, cts, route and finish, one after
   the other, with `flow/config.mk` as the design configuration and one thread. The Makefile's
   output goes to `build/flow/make.log`, and a failed target stops the script with an error.
2. It times the routed database (`6_final.odb`) with the flow's extracted parasitics
   (`6_final.spef`) in one OpenROAD session for each corner. Each session reads that corner's
   Liberty alone and the same SDC as the flow, with the 5 % derate
   (`flow/corner_timing.tcl`, reports `build/flow/timing_slow.rpt` and `timing_fast.rpt`).
   Everything the session prints from its first read on goes into the report, warnings
   included, and the report states the derate in force as OpenSTA writes it back
   (`derate in force: set_timing_derate -early 0.9500`).
3. It runs OpenROAD's antenna check on the same database (`flow/antenna_check.tcl`, report
   `build/flow/antenna.rpt`).
4. It runs the sequencer bench around the model and the reset test on the routed netlist
   (`6_final.v`) in Icarus, with the kit's cell models (`scripts/seqbench.tcl`, logs in
   `build/flow/seqbench/`).
5. It reads the reports and prints the figures as `name = value` lines.

The readers in `flow/reports.tcl` fail on a missing report, a missing line and a value that is
not a number, and the script then exits with an error. A timing report counts only if every
driver is annotated from the SPEF, no line of it is a warning or names an unconstrained or
unclocked endpoint, and it states exactly an early derate of 0.95 and a late derate of 1.05.
OpenSTA still prints a worst slack when endpoints are unconstrained, which is why the reader
refuses the report instead. The detailed router writes an empty DRC report when it ends clean,
so its count is believed only if the router's log ends with the same number.

| Figure | Meaning |
|---|---|
| `setup_slow_ns`, `hold_slow_ns` | worst setup and hold slack at slow_1p08V_125C |
| `setup_fast_ns`, `hold_fast_ns` | worst setup and hold slack at fast_1p32V_m40C |
| `slack_ns` | the lowest of the four (row flow_slack) |
| `drc_violations` | markers in the detailed router's final DRC report |
| `antenna_nets`, `antenna_pins` | the antenna check's net and pin violations |
| `violations` | the sum of the three counts above (row flow_violations) |
| `routed_checks` | checks made by the sequencer bench and the reset test on the routed netlist (row routed_checks) |
| `routed_failures` | failed checks of those two benches (row routed_bench) |
| `routed_unknown_outputs` | unknown outputs seen by those two benches (row routed_reset) |

A net with antenna violations is counted once for itself and once for each violating pin.

## Constraints

The SDC is `flow/ldo_seq.sdc`. The flow reads it at synthesis and carries it from stage to
stage, and the final timing reads it again. Units are ns and pF.

| Ports | Constraint | Reason |
|---|---|---|
| CLK | 1000 ns period, uncertainty 0.2 ns (setup) and 0.05 ns (hold) | 1 MHz sequencer clock |
| EN, CMP | input delay 0, max delay 10 ns to the register pin, no hold check | asynchronous to CLK and caught by two-register synchronisers |
| EN, RSTN, VIN_OK | the same bound on the recovery check, no removal check | asynchronous reset through one AND gate, released safely in any cycle |
| BIAS_EN, PD, PGOOD, FAULT | output delay 0, max delay 10 ns from CLK (and from CMP for PGOOD), no hold check, 10 fF load | inputs of the analog macro, which has no clock |
| every input | driven by sg13g2_buf_2 | |
| every cell and net | derate 0.95 early, 1.05 late | 5 % on-chip variation |

The input and output delays of 0 only start and end the paths. The max delay replaces the
clock's setup and recovery checks on them, and `check_setup` reports no unconstrained
endpoint.

## Flow settings

The settings are in `flow/config.mk`, with the two routing scripts `flow/make_tracks.tcl` and
`flow/fastroute.tcl` beside it.

| Setting | Value | Reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | slang | the RTL is SystemVerilog |
| `LIB_FILES`, `SLOW_LIB_FILES`, `FAST_LIB_FILES` | the kit's Liberty in `$PDK_ROOT` (typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C) | the platform's copies are an older revision; the flow and the final timing read the same files |
| `CORNERS` | slow fast | repair covers both corners instead of one |
| `DIE_AREA`, `CORE_AREA` | 140 x 140 um, core 20 to 120 um | the power ring needs a core of at least 100 um with 20 um around it |
| `MAKE_TRACKS` | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' pin grid |
| `FASTROUTE_TCL` | layer adjustment 0.3 on Metal2 to Metal5 | the global routes leave room for the detailed router (the platform reserves 5 % of the tracks) |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 100 um | Liberty's fanout limit of 8 holds on the clock nets |
| `HOLD_SLACK_MARGIN`, `SETUP_SLACK_MARGIN` | 0.1 ns | margin over the repair at both corners |
| `FILL_CELLS` | sg13g2_fill_1, sg13g2_fill_2 | the flow places fill after detailed routing, where the decap cells' inner Metal1 could meet routed wires |
| `DETAILED_ROUTE_END_ITERATION` | 20 | bounds the router by count |
| `NUM_CORES` | 1 | one thread on the shared machine |

## Results

Run with `signoff sim signoff/notaf_ldo.toml flow` on 2026-12-26 at 09:21 UTC, on the files of
commit e75c43a. The run took 112 s of wall time alone, 95 s of user and 24 s of system CPU time.

| Figure | Value | Row |
|---|---|---|
| `setup_slow_ns` | 8.4549 | |
| `hold_slow_ns` | 0.3390 | |
| `setup_fast_ns` | 9.2402 | |
| `hold_fast_ns` | 0.1143 | |
| `slack_ns` | 0.1143 | flow_slack, met |
| `drc_violations` | 0 | |
| `antenna_nets`, `antenna_pins` | 0, 0 | |
| `violations` | 0 | flow_violations, met |
| `routed_checks` | 126 (63 in each bench) | routed_checks, met |
| `routed_failures` | 0 | routed_bench, met |
| `routed_unknown_outputs` | 0 | routed_reset, met |

The routed block has 54 cells (1092 um2) in the 100 x 100 um core: 14 registers, 25 gates,
9 port and reset buffers, 3 clock buffers and 3 delay cells that hold repair placed after the
clock tree. The routing takes 1112 um of wire and 283 vias, nearly all on Metal2 and Metal3, and
the detailed router was clean after its first iteration. The worst setup slack is the 10 ns
bound from the BIAS_EN register to PGOOD at the slow corner. The worst hold slack is the path
from the confirm register to the good register at the fast corner, 0.014 ns over the repair
margin.

![Routed ldo_seq](img/ldo_seq_routed.png)

The picture is drawn from `6_final.gds` by `$PYTHON_EXE flow/layout_png.py` after a run of the
flow. The core is filled with fill cells.

## What is not run

- The flow's `make lvs` fails as installed: the platform names no LVS deck, and the target only
  writes "LVS not supported on this platform" into its result (tried by hand on 2026-12-26). The
  script leaves it out, and the routed block has no LVS.
- The flow's KLayout DRC (`make drc`, the platform's minimal deck) is not part of the script.
  One run by hand after the flow on 2026-12-26 gave 15 results, all of them density rules
  (global Activ, GatPoly, Metal1 to Metal5 and TopMetal density and their fill rules), because
  the block has no density fill (`USE_FILL` is off). The chip's fill is left to cover them.
- The parasitics come from one extraction corner of OpenRCX, and both Liberty corners are timed
  with them. No minimum or maximum RC corner is extracted.
- The routed netlist is simulated with the kit's Verilog cell models, whose path delays are all
  zero, so the benches check its function and the corner timing checks its delays.
- The flow's equivalence checks (`LEC_CHECK`, `EQUIVALENCE_CHECK`) are off. The flow's IR drop
  analysis runs in the finish stage, and nothing judges it.
