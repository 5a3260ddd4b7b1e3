# notaf_ldo

notaf_ldo is an output-capacitorless 1.2 V low-dropout regulator for the always-on domain of a
sensor-node chip on IHP SG13G2. It regulates VOUT from a VIN of 2.7 to 3.6 V into 200 pF of
on-chip decoupling for loads of 10 uA to 2 mA, and draws about 8.3 uA of quiescent current
at tt (extracted core, from the run that the results table names). It is compensated by active feedback instead of a Miller capacitor: a high-pass copy of VOUT
drives a third input device of the error amplifier, so the pass device's gate stays a light node
and the loop is stable at every load without an external capacitor. A small sequencer on VDDD
wakes it up, reports PGOOD and raises FAULT when regulation is lost.

Every block is in transistors. The error amplifier with its compensation network and the
power-good comparator are drawn, and every regulator bench simulates their extracted netlists
at every corner. A VIN under-voltage lockout keeps the macro in power-down until VIN is valid,
so it starts safely with EN already high and restarts after a brown-out. A VDDD detector holds
the sequencer in reset until VDDD has been back for about 1.6 us, so it restarts cleanly after a
loss of VDDD, and the power-good comparator holds its reference through the soft start, so it
rises at 93 % of VOUT on the wake-up ramp. A real-number
SystemVerilog model of the macro (`model/`, `doc/model.md`) serves chip simulation; its
parameters come from block runs at each corner, and its wake-up is compared with the transistors.
The sequencer has a self-checking bench around that model and a reset test in Icarus, and it is
placed and routed by the kit's stock OpenROAD flow (`doc/flow.md`).

## Block diagram

```
                                  GATE
 VREF ─► ldo_ref ─VREFS─┬─► ldo_ea (+) ──────────► ldo_pass ──────────────► VOUT ─► decap, load
           (soft start,  ├─► (-) CP ◄─R_HP─┐          │ divider, PG string      │
            hold)        │                └──C_HP──── VSENSE ◄────────────────┘ (joined at the load)
                         │   (-) FB ◄──────────────── FB (C_bottom returns to VREFS)
                         │ IB_EA ▲                    │ PGR, PGF
 IBIAS ─► ldo_bias ──────┼───────┘ IB_PG, HOLD        ▼
            ▲            └──────────── VREF ──► ldo_pgood ─CMP─► ldo_seq ─► PGOOD, FAULT
            └─ BIAS_EN_H, PD_H ◄── ldo_lvlshift ─VIN_OK──►  ▲  ◄── EN, RSTN, CLK (VDDD)
                                  (VIN lockout, VDDD detector)
```

## Results

Figures are the worst over the five corners of the locked limits (tt; ss at 2.7 V, -40 and
125 C; ff at 3.6 V, -40 and 125 C) from the CI run on a clean clone of commit 7673792, started on
2026-12-26 at 21:06 UTC on six of this machine's eight cores, in which `signoff run` ended
SIGNOFF PASS on every configuration and caught the four planted faults. The error amplifier and
the comparator are their extracted layouts (Magic, capacitance only), and the other blocks are
schematics with junction areas and estimated wire loads. The sequencer runs as its RTL in Icarus
through ngspice's d_cosim in the wake, por and pd benches and in the model bench's transistor
runs, and as kit cells at transistor level in the vddd bench and in pd's half without VDDD
(`doc/runtime.md`). The datasheet, `doc/datasheet.md`, gives each corner.

| Row | Specification | Worst figure | View |
|---|---|---|---|
| VOUT, 10 uA to 2 mA, 2.7 to 3.6 V, 10 mismatch samples | 1.152 to 1.248 V | 1.184 to 1.209 V (ss_hot, ff_hot) | extracted core |
| Phase margin at 10 uA, 200 uA, 2 mA, resistive load (Tian injection) | at least 45 deg | 56.8 deg (ff_cold) | extracted core |
| Undershoot, 10 uA to 1 mA in 5 us | at most 100 mV | 79.1 mV (ff_hot) | extracted core |
| Wake-up at 1 mA, EN to VOUT within 2 % and PGOOD high | at most 30 us | 18.7 us (ss_cold) | extracted core, logic as RTL |
| VIN current peak during wake-up | at most 10 mA | 1.197 mA (ff_cold) | extracted core, logic as RTL |
| PSRR at 1 kHz, 1 mA | at least 40 dB | 57.1 dB (ss_hot) | extracted core |
| PSRR at 10 kHz, 1 mA (stretch) | at least 40 dB | 48.6 dB (ss_cold) | extracted core |
| Quiescent current at 10 uA and 1 mA, tt | at most 12 uA | 8.28 uA | extracted core |
| Power-down VIN current at 125 C | at most 1 uA | 0.491 uA (ff_hot) | extracted core, logic as RTL |
| VOUT at the comparator's first rise on the wake-up ramp (own row) | 1.104 to 1.128 V | 1.1081 to 1.1225 V (ss_cold, ff_hot) | extracted core, logic as RTL |
| VOUT peak, VIN ramped with EN high, after a brown-out and a dip (own rows) | at most 1.32 V | 1.228 V (ff_hot), dip to 2.5 V | extracted core, logic as RTL |
| PGOOD while VOUT is below 93 %, VIN ramp, brown-out and dip (own row) | at most 0.1 of VDDD | 9e-18 (ff_hot) | extracted core, logic as RTL |
| VDDD lost and restored in regulation: PGOOD while VOUT is below 93 % (own row) | at most 0.1 of VDDD | 2e-05 (ff_hot) | extracted core, logic in cells |
| Same: VIN_OK held after VDDD is back at 90 % (own row) | at least 0.2 us | 1.41 us (ff_hot) | extracted core, logic in cells |
| Same: clock periods from VIN_OK to BIAS_EN and to the bias enable on VIN (own rows) | 2 to 3 | 2.18 to 2.44 (tt, ff_hot) | extracted core, logic in cells |
| Wake-up, model against transistors | within 15 % | 7.4 % (ff_cold) | model and extracted core |
| PGOOD time on a VIN ramp, model against transistors (own row) | within 15 % | 3.5 % (ff_cold) | model and extracted core |
| Undershoot, model against transistors (own row) | within 15 % | 10.3 % (ff_hot) | model and extracted core |
| Sequencer bench and reset test, failures and unknown outputs | 0 | 0 and 0 | RTL and kit-cell netlist in Icarus |
| Sequencer bench and reset test, checks made (own row) | at least 252 | 252 | RTL and kit-cell netlist in Icarus |
| Same on the routed netlist: failures, unknown outputs, checks (own rows) | 0, 0, at least 126 | 0, 0, 126 | routed netlist in Icarus |
| Routed sequencer, worst setup and hold slack, slow and fast, 5 % derate | at least 0 ns | 0.114 ns (hold, fast) | routed layout |
| Routed sequencer, router and antenna violations | 0 | 0 | routed layout |

The drawn blocks pass their own configurations in the same run: DRC clean, LVS match, phase
margin (ldo_ea) and wake-up time (ldo_pgood) met with the block extracted. ldo_ea covers 4383.5
um2 and ldo_pgood 3195.7 um2. signoff/pending holds one open item, a `tool:` row: the sign-off
extraction drops the capacitance of the high-pass resistor's bodies, and `make loop-rsil` stands
in for it (`doc/compensation.md`).

On a clean clone of commit 7673792 with an empty HOME, `bash .ci/run` (setup, build, the three
sign-off runs and `make test`) took 11.1 minutes on six cores and 26.8 minutes on two
(`taskset`), the two runs side by side on the machine's eight cores, and both passed. The same
pair of runs on commit 00e0508, earlier that day, took 30.2 and 74.7 minutes, so expect up to
about three times these times. `doc/runtime.md` gives each bench's run
time at tt and the views of the sequencer.

## Use

You need the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, ngspice 45 with XSPICE and its Icarus
library (`ivlng.so`, `ivlng.vpi`), Yosys with `read_slang`,
Icarus Verilog, Magic, tclsh 8.6 and the project's sign-off tool, `signoff`. Two commands set up and
run the main job, then the tests:

```
make setup signoff
make test
```

`make setup` installs what is missing from Debian's packages. `make signoff` synthesises the
sequencer, writes its transistor-level netlist into `build/seq/`, draws the core and runs
`signoff run` on the three configurations: `signoff/notaf_ldo.toml` (every row of the macro, with
the extracted core), `signoff/notaf_ldo_ea.toml` and `signoff/notaf_ldo_pgood.toml` (DRC, LVS and
one row of each drawn block). Only a last line of SIGNOFF PASS is signed off; while rows
or parts stand in `signoff/pending`, the run ends SIGNOFF OPEN. `make test` runs the project's own
tests and closes with a line `N passed, N failed`.

While you work on one bench, run it at one corner:

```
make sim BENCH=wake CORNER=tt
```

`make logic` compiles the sequencer's RTL for Icarus into `build/seq/ldo_seq.vvp` (part of `make
build`), which the whole-circuit benches run through d_cosim, and checks that the logic view's
vectors follow the module's ports in order. `make layout` draws the core into
`build/layout/` with Magic (part of `make build`), and
`make crossings` runs every block's shortest bench at the crossing corners outside CI
(`doc/crossings.md`). `make compensation` runs the loop model (`doc/compensation.md`), `make
chp-sweep` repeats the loop bench over C_HP at tt, `make loop-rsil` runs it at tt with the high-pass
resistor's body capacitance on its segments' ends, and `make plots` draws the curves in `doc/img/`
from tt runs. `make flow` runs the sequencer's OpenROAD flow into `build/flow/` (about a minute),
and `make flow-png` draws the routed block. The model's comparison and the sequencer's bench run
through the sign-off tool like any bench:

```
make sim BENCH=model CORNER=tt
make sim BENCH=seqbench
```

The kit's DRC rules LU.b (substrate ties within 20 um of N+ outside a well) and the wide-metal
spacing rules are left to the sign-off tool's DRC, which runs them with the kit's deck; the
project does not measure them again.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 2.7 to 3.6 V | supply of every analog block |
| VSS | supply | 0 V | ground |
| VDDD | supply | 1.2 V ± 10 % | logic supply |
| VREF | input | 1.0 V | reference |
| IBIAS | input | 500 nA into the pin | bias current |
| EN | input | VDDD | enable, high to run, asynchronous |
| RSTN | input | VDDD | reset of the logic, low to reset, asynchronous |
| CLK | input | VDDD, 1 MHz | sequencer clock |
| VOUT | output | 1.2 V | regulated output, the pass device's drain |
| VSENSE | input | 1.2 V | feedback sense, joined to VOUT at the load |
| PGOOD | output | VDDD | high in regulation after wake-up |
| FAULT | output | VDDD | high after 64 cycles without regulation, until power-down |

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, `ldo_core` (analog), `ldo_top` (with the sequencer in kit cells) and `ldo_top_logic` (with the sequencer as logic) |
| `layout/` | the Magic scripts that draw `ldo_ea` and `ldo_pgood` from the kit's device generators |
| `crossings/` | the configuration of the crossing corners, run by `make crossings` and kept out of CI |
| `rtl/` | `ldo_seq.sv`, the sequencer |
| `model/` | `ldo_top.sv`, the real-number model, and its Icarus bench for the model bench's cases |
| `flow/` | the sequencer's OpenROAD flow: configuration, SDC, the script that runs and times it |
| `benches/` | the ngspice benches that the sign-off tool runs, their measurements in `measure/`, block benches in `blocks/`, the model bench's decks in `model/` and the sequencer's SystemVerilog benches in `seq/` |
| `scripts/` | sequencer synthesis and netlist generator, the start state of its registers, the logic view's port check, the model bench and its measurements, the sequencer bench's runner, the compensation model, Tian's loop-gain measurement, the C_HP sweep, the resistor-body netlist edit and its loop run, the crossing runs, the plots and layout pictures |
| `signoff/` | the locked limits, the configuration and the pending list |
| `tests/` | the project's tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet, model, flow, design review, compensation, and a note on each design failure |
