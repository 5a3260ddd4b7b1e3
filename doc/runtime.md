# Bench run times

The whole-circuit benches simulate the regulator with its sequencer, and the sequencer's view sets
most of their run time. `spice/ldo_top.sp` places the sequencer as the kit-cell netlist that
`make seq` writes (37 cells at transistor level). `spice/ldo_top_logic.sp` has the same ports and
runs the RTL in Icarus through ngspice's d_cosim instead, from `build/seq/ldo_seq.vvp`, which
`make logic` compiles. A bench chooses the view by the file that it includes.

In the logic view the inputs (CLK, EN, RSTN, VIN_OK and CMP) enter through adc_bridge at half of
VDDD, each loaded with the input capacitance of the cell netlist. The outputs (BIAS_EN, PD, PGOOD
and FAULT) leave through dac_bridge at the corner's VDDD level with 100 ps edges, 0.6 ns after
the input event, through 2.5 kOhm and 2 fF, as a cell of size 1 drives the level shifters. The
outputs stay at the corner's level whatever the VDDD pin does, so a bench that takes VDDD away
keeps the cells.

| Bench | View of the sequencer |
|---|---|
| wake, por, and the model bench's transistor wake and power-on runs | logic |
| pd, half with VDDD present | logic |
| pd, half with VDDD at 0 V | kit cells |
| vddd (VDDD lost and restored in regulation) | kit cells |
| every other bench | none (the benches place ldo_core or a block) |

The vddd bench is the one whole-circuit run of the sequencer in kit cells with a running clock.
It must keep them, because it takes VDDD away and watches the registers come back. It starts in
regulation (`failures/vddd-bench.md`) and runs 13 us with the wake bench's solver options, at
three corners.

## Times at tt

Each time is the wall time of one run of `signoff sim CONFIG BENCH --corner tt --samples 0`
(with `--at` for a bench that steps a parameter), extraction of the drawn core included, on this
machine (8 cores) on 2026-12-26. The runs were not alone on the machine. One other of these runs
and other jobs ran beside them, at a load average of 1 to 8. The times before the change are from
commit 9a14bbb, the others from the commits that carry this table. "Extracted core" means ldo_ea
and ldo_pgood as their extracted layouts and the other blocks as schematics.

| Configuration | Bench | Minutes allowed | View | Before | Now |
|---|---|---|---|---|---|
| notaf_ldo | wake | 10 | extracted core, sequencer as logic | over 10 min (time-out), 570 s by hand | 57 s |
| notaf_ldo | por | 10 | extracted core, sequencer as logic | over 10 min (time-out), 795 s by hand | 82 s |
| notaf_ldo | pd (125 C) | 30 | extracted core, sequencer as logic and in cells | 428 s | 103 s |
| notaf_ldo | model | 25 | extracted core, sequencer as logic | 914 s | 218 s |
| notaf_ldo | dc (3.3 V, four loads) | 30 | extracted core | | 12 s |
| notaf_ldo | loop (each of three loads) | 30 | extracted core | | 8 to 11 s |
| notaf_ldo | step | 30 | extracted core | | 66 s |
| notaf_ldo | psrr | 30 | extracted core | | 9 s |
| notaf_ldo | iq (each of two loads) | 30 | extracted core | | 30 to 33 s |
| notaf_ldo | bias | 30 | schematic | | 4 s |
| notaf_ldo | pgood | 30 | extracted ldo_pgood | | 45 s |
| notaf_ldo | lvlshift | 30 | schematic | | 28 s |
| notaf_ldo | hold | 30 | extracted ldo_ea, other blocks schematic | | 6 s |
| notaf_ldo | uvlo | 30 | schematic | | 48 s |
| notaf_ldo | softstart | 30 | extracted ldo_ea, other blocks schematic | | 8 s |
| notaf_ldo | seqbench | 30 | RTL and cell netlist in Icarus | | 4 s |
| notaf_ldo | flow | 20 | OpenROAD flow | | 118 s |
| notaf_ldo | vddd | 12 | extracted core, sequencer in kit cells | | 203 s |
| notaf_ldo_ea | loop (each of three loads) | 30 | extracted ldo_ea, other blocks schematic | | 8 to 9 s |
| notaf_ldo_pgood | wake | 10 | extracted ldo_pgood, other blocks schematic, sequencer as logic | | 46 s |

The vddd bench first ran 23 us, up to PGOOD's return after the restart. In the eight-core CI run
named below, with eight runs at a time, that took 313 s at tt, 343 s at ss_cold and 284 s at
ff_hot with the extracted core (from the times of its run folders' files), and 349 s alone at tt
(`signoff sim`, pinned to one core, on commit 00e0508), over the 4 minutes that a whole-circuit
bench may take. It now ends 7.5 us into the soft start that follows the restart, at 13 us, since
from BIAS_EN on the restart is the wake bench's wake-up. That run took 203 s alone at tt, pinned
to one core, on the commit that carries this table. It is the longest bench, because the sequencer's cells
cost about 25 ms of CPU a time step against 5 ms for the analog blocks alone.

The pd, pgood, uvlo and model decks give each instance its own sources from commit 7673792 on.
On that commit at tt, each pinned to a core of its own while the two-core CI run named below
used two others, they took 64, 23, 19 and 90 s. CI as a whole ran about three times faster then
than in the runs of the table, so these four times do not compare with the table's.

The wake and por times before the change come from running ngspice by hand on the decks that
`signoff sim` had written (`run.sp` in the run folder), side by side, after the two `signoff sim`
runs had stopped at their limit. The model bench's transistor wake and power-on runs now take
51 s each of its time, against 6.3 and about 7 min before.

## Figures before and after

The figures move only as the change of view and the shorter wake run explain. At tt, from the
runs of the table above:

| Bench | Figure | Cells (9a14bbb) | Logic (now) |
|---|---|---|---|
| wake | t_wake_us (us) | 14.528 | 14.517 |
| wake | vout_final (V) | 1.197957 | 1.197888 |
| wake | vout_peak_v (V) | 1.197957 | 1.197929 |
| wake | iin_peak_ma (mA) | 1.00658 | 1.00656 |
| wake | pgood_final_v (V) | 1.2 | 1.2 |
| por | vout_peak_on_v, vout_peak_brownout_v (V) | 1.197441 | 1.197440 |
| por | vout_peak_dip_v (V) | 1.219892 | 1.219891 |
| por | pgood_back_v, pgood_end_v (V) | 1.2 | 1.2 |
| por | pgood_early_frac | 2.9e-6 | 2.6e-53 |
| por | fault_max_v (V) | 0.00065 | 0 |
| por | t_pgood_first_us (us) | 29.504 | 29.504 |
| pd | ipd_ua (uA) | 0.29352 | 0.29344 |
| pd | ipd_noddd_ua (uA) | 0.27813 | 0.27813 |
| pd | vout_pd_v (V) | 15.39e-6 | 15.31e-6 |
| model | wake_transistor_us (us) | 14.522 | 14.519 |
| model | wake_error_pct (%) | 7.039 | 7.020 |
| model | pgood_ramp_transistor_us (us) | 29.5044 | 29.5044 |
| model | pgood_ramp_error_pct (%) | 0.02835 | 0.02844 |

Every other figure of the model bench (its block runs and the step) is unchanged. The wake-up is
3 ns shorter on the logic view (14.525 us in a 60 us run), and the cut run reads the final value
0.07 mV lower, 20 us earlier in VOUT's slow last rise, which moves the 2 % band's last crossing
8 ns earlier. The cells' PGOOD and FAULT sit microvolts to 0.65 mV off 0 V when low, through
coupling and leakage, while the logic view drives exactly 0 V, so pgood_early_frac and
fault_max_v fall to nothing. These two rows judge the logic's decisions, which are the same in
both views. pd's current with VDDD present moves by 0.08 nA.

The pd figures of this table and the next come from the deck in which both macros shared one
VREF and one IBIAS source. The datasheet gives those of the present deck.

At the corners the changed benches were run once each, one at a time (`signoff sim
signoff/notaf_ldo.toml BENCH --corner CORNER --samples 0`). Every row passed. Against the
datasheet's figures on the cells, from the CI run on commit dfeef34, the wake-up at ss_cold is 18.716 us where the datasheet prints 18.8 us (the model
bench's 40 us run on the cells gave 18.74 us there), the model's wake-up error follows it, and
every other figure agrees to the digits printed there.

| Bench | Figure | ss_cold, cells / logic | ff_hot, cells / logic |
|---|---|---|---|
| wake | t_wake_us (us) | 18.8 / 18.716 | 12.9 / 12.861 |
| wake | iin_peak_ma (mA) | 1.005 / 1.00526 | 1.007 / 1.00726 |
| wake | vout_final (V) | 1.197 / 1.19681 | 1.198 / 1.19806 |
| por | vout_peak_on_v (V) | 1.190 / 1.19040 | 1.198 / 1.19795 |
| por | vout_peak_dip_v (V) | 1.203 / 1.20331 | 1.227 / 1.22745 |
| por | pgood_early_frac | 0.000002 / 1e-71 | 0.000043 / 7e-18 |
| pd | ipd_ua (uA) | 0.228 / 0.22807 | 0.376 / 0.37604 |
| pd | ipd_noddd_ua (uA) | 0.221 / 0.22149 | 0.355 / 0.35547 |
| pd | vout_pd_v (mV) | 0.060 / 0.0597 | 0.027 / 0.0266 |
| model | wake_error_pct (%) | 1.3 / 1.24 | 10.6 / 10.59 |
| model | pgood_ramp_error_pct (%) | 0.02 / 0.022 | 3.9 / 3.887 |

They took 58 and 52 s (wake), 79 s each (por), 101 and 121 s (pd) and 206 and 255 s (model)
at ss_cold and ff_hot.

## What the cut runs still cover

The wake run ends at 41 us instead of 60 us. The slowest wake-up of the five corners ends near
24 us into the run (ss_cold), so the final value is still read over 5 us of settled output, now
from 35 to 40 us. The pd run takes steps of up to 50 ns, because its only clock edges now reach
the logic view. The por run and the model bench's runs keep their length and steps.

## Whole configurations

`bash .ci/run` on a clean clone of commit 00e0508 with an empty HOME (setup, build, `signoff run`
of the three configurations and `make test`) took 30.2 minutes on six cores (`taskset -c 2-7`),
while a second clean clone ran the same on the other two cores (`taskset -c 0,1`), which took
74.7 minutes. An earlier clean clone on all eight cores, commit e1630cd, ran the same benches
in 23.5 minutes (it failed on two rows mended since, without changing what runs). A clean clone
of commit 983b0ea, with the vddd bench cut to 13 us, took 30.3 minutes on six cores, again beside
the two-core run. In the
six-core run `signoff run signoff/notaf_ldo.toml` spent 1495 s in its benches and 18 s in the
faults.

Later that day a clean clone of commit 7673792 took 11.1 minutes on six cores (`taskset -c
2-7`) beside a second clean clone on the other two (`taskset -c 0,1`), which took 26.8 minutes.
Both passed with the same figures. In them `signoff run signoff/notaf_ldo.toml` spent 570 s in
its benches and 7 s in the faults on six cores, and 1454 s and 13 s on two.
