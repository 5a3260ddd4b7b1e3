# notaf_ldo datasheet

notaf_ldo is an output-capacitorless 1.2 V low-dropout regulator for an always-on domain on IHP
SG13G2. It regulates VOUT from a VIN of 2.7 to 3.6 V into 200 pF of on-chip decoupling for loads
of 10 uA to 2 mA. A PMOS pass device is driven by a three-input error amplifier. Its
compensation is active feedback: an RC high-pass copy of VOUT drives the amplifier's third input,
so the pass gate stays a light node and the loop is stable at every load without an external
capacitor. A sequencer on VDDD wakes the regulator, reports PGOOD and raises FAULT when
regulation is lost. A lockout keeps the macro in power-down until VIN is valid.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 2.7 to 3.6 V | supply of every analog block |
| VSS | supply | 0 V | ground |
| VDDD | supply | 1.2 V ± 10 % | logic supply |
| VREF | input | 1.0 V | reference; VOUT is 1.2 times VREF |
| IBIAS | input | 500 nA into the pin | bias current |
| EN | input | VDDD | enable, high to run, asynchronous |
| RSTN | input | VDDD | reset of the logic, low to reset, asynchronous |
| CLK | input | VDDD, 1 MHz | sequencer clock |
| VOUT | output | 1.2 V | regulated output, the pass device's drain |
| VSENSE | input | 1.2 V | feedback sense, to be joined to VOUT at the load |
| PGOOD | output | VDDD | high in regulation after wake-up |
| FAULT | output | VDDD | high after 64 cycles without regulation, until power-down |

## Operating conditions

| Condition | Range |
|---|---|
| VIN | 2.7 to 3.6 V |
| VDDD | 1.08 to 1.32 V |
| Junction temperature | -40 to 125 C |
| Load current | 10 uA to 2 mA |
| Decoupling at VOUT | 200 pF on chip |
| VREF | 1.0 V through a 10 kOhm source, which is part of the soft start's time constant |
| IBIAS | 500 nA, source shunt of 20 MOhm and 1 pF or more |
| CLK | 1 MHz |

The output has no current limit. When a load above 2 mA or a short of VOUT ends, VOUT rises to
near VIN for several microseconds, with PGOOD still high, before it regulates again (2.92 V at tt
after a 20 us short, from the whole-circuit run of finding G14 in the design review, schematic),
so keep the load within its range.

VREF and IBIAS must be present before VIN rises, or VIN must rise no faster than 25 mV/us until
they are. With VREF absent and VIN rising in 20 us to 2.34 V, the lockout released early at tt,
ss_hot and ff_hot, and with VIN held just under 2.35 V while VREF rises over a millisecond it can
release early too (`failures/uvlo.md`). Join VSENSE to VOUT at the load, because the divider, the
power-good string and the high-pass path all sense there.

VDDD may be lost and restored at any time, with EN, RSTN and CLK on VDDD. The VDDD detector needs
up to about 0.8 us (ss_cold) to see VDDD gone, so a dip to 0 V shorter than that can pass unseen,
and the sequencer then keeps whatever state its registers hold.

## Operation

The sequencer steps through three states.

| State | Entered when | BIAS_EN | PD | PGOOD |
|---|---|---|---|---|
| OFF | EN low, RSTN low or VIN_OK low, at once and without a clock | 0 | 1 | 0 |
| START | EN and VIN_OK high, at the third CLK edge (two synchroniser stages, then the state register), or from GOOD when a CLK edge samples CMP low | 1 | 0 | 0 |
| GOOD | CMP confirmed by two consecutive samples after its two-stage synchroniser, four edges after CMP rises | 1 | 0 | CMP |

In OFF the pass gate is pulled to VIN, VOUT is discharged and the soft-start node is reset. When
START is entered the bias comes up within 1 us and the soft start ramps the reference node from
VREF with a time constant of about 3 us. A hold keeps the divider's tap at that node until just
before the amplifier's input pair conducts, so VOUT rises from 0 V without overshoot. The
comparator watches the divider's power-good string and rises at 93 % of 1.2 V and falls at 87 %.
The soft start draws up to 66 uA through the VREF pin's source, so the pin sags while VOUT ramps.
The comparator therefore samples VREF while the bias is off and holds that value until its first
rising decision, after which it follows the pin again, so it rises at 93 % on the wake-up ramp as
on a slow one.
In GOOD, PGOOD is the state register ANDed with the comparator and its synchroniser, so it falls
with CMP at once, without a clock edge. Once a CLK edge has sampled CMP low, the confirmation is
cleared and PGOOD stays low until CMP has been confirmed again, four edges after CMP returns, as
at wake-up. A CMP loss that no CLK edge samples (shorter than a clock period, or with CLK
stopped) gives a PGOOD low pulse of the same length. A CMP pulse that only one edge samples
never counts as a confirmation. FAULT is set when CMP has been low for 64 consecutive cycles in
START or GOOD, and it is cleared only in OFF.

The lockout compares a divider of VIN with VREF. VIN_OK rises near 2.57 V and falls near 2.40 V
of VIN, and while it is low the macro is in OFF whatever EN says, so you can raise EN before VIN.
On a 2 us step of VIN, VIN_OK rises 0.71 to 0.99 us after VIN passes the release level and falls
0.23 to 0.31 us after it passes the falling level (uvlo bench on the schematic of ldo_lvlshift,
run named below). After a brown-out
below the falling level the macro restarts with a soft start. Above 2.5 V the
pass device carries 2 mA at every corner, so a slow VIN ramp does not set FAULT.

A VDDD detector on VIN forces power-down while VDDD is absent. When VDDD returns, the sequencer's
registers may come up in any state, so the detector holds VIN_OK, the sequencer's reset, and the
force into power-down for about 1.6 us more. The registers are then reset whatever EN and RSTN do,
and the macro restarts with the three-edge start and a soft start, as at wake-up.

## Figures and their source

Every figure below comes from the CI run on a clean clone of commit 7673792, started on
2026-12-26 at 21:06 UTC on six of the machine's eight cores, in which `signoff run` ended SIGNOFF
PASS on all three configurations, unless a section names another run. In the regulator's benches
the error amplifier with its compensation network (ldo_ea) and the comparator (ldo_pgood) are
their extracted layouts (Magic, capacitance only). The other blocks are schematics with junction
areas and estimated wire loads. The sequencer runs as its RTL in Icarus through ngspice's d_cosim
in the wake, por and pd benches and in the model bench's transistor runs, and as kit cells at
transistor level in the vddd bench and in pd's half without VDDD (`runtime.md`). Model figures
come from the bench `model` of the same run, and the sequencer's figures from its benches
`seqbench` and `flow`. The drawn blocks' own configurations, `notaf_ldo_ea` and
`notaf_ldo_pgood`, add DRC, LVS and their own rows on each block alone.

Corners are those of the locked limits: tt at 3.3 V and 27 C; ss_cold and ss_hot at 2.7 V and
-40 C and 125 C; ff_hot and ff_cold at 3.6 V and 125 C and -40 C. Resistor and capacitor corners
follow the MOS corner. VDDD is 1.2 V at tt, 1.08 V at ss and 1.32 V at ff. The power-down bench
runs at 125 C at every MOS corner. Mismatch rows run 10 fixed-seed samples at tt. The benches
drive VREF through 10 kOhm, IBIAS with 20 MOhm and 1 pF of shunt, CLK at 1 MHz and logic inputs
through 1 kOhm, with 200 pF of cap_cmim and a resistor of 1.2 V over the load current at VOUT,
and VSENSE joined to VOUT through 1 Ohm. The step bench draws its 990 uA step as a current beside
a resistor that draws 10 uA, and the quiescent-current bench draws its load as a current. Each
macro or block in a bench has its own VREF and IBIAS sources. The crossing corners are in
`crossings.md`.

## Regulation

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold | Unit |
|---|---|---|---|---|---|---|---|
| VOUT, 10 uA to 2 mA, both VIN ends, mismatch samples: least | at least 1.152 | 1.186 | 1.186 | 1.184 | 1.186 | 1.187 | V |
| VOUT, same: greatest | at most 1.248 | 1.207 | 1.206 | 1.208 | 1.209 | 1.207 | V |
| Phase margin, least of 10 uA, 200 uA and 2 mA, resistive load | at least 45 | 60.5 | 62.7 | 61.2 | 65.2 | 56.8 | deg |
| Undershoot, 10 uA to 1 mA in 5 us | at most 100 | 53.1 | 56.7 | 70.5 | 79.1 | 48.6 | mV |
| Overshoot, 1 mA to 10 uA in 5 us (own row) | at most 120 | 67.4 | 80.1 | 87.5 | 63.0 | 55.7 | mV |
| PSRR at 1 kHz, 1 mA | at least 40 | 67.6 | 57.9 | 57.1 | 73.7 | 74.3 | dB |
| PSRR at 10 kHz, 1 mA (stretch) | at least 40 | 66.7 | 48.6 | 50.0 | 85.8 | 78.9 | dB |
| VREF to VOUT gain at 10 kHz (own row) | at most 3 | 1.40 | 1.34 | 1.32 | 1.44 | 1.45 | dB |
| Quiescent current at 10 uA and at 1 mA | at most 12 | 8.28 |  |  |  |  | uA |

With a load that draws a constant current, the margin at 2 mA is lower, and it falls below 45 deg
at ss and 125 C. The specification states the quiescent current at tt only.

## Wake-up and power-down

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold | Unit |
|---|---|---|---|---|---|---|---|
| Wake-up, EN to VOUT within 2 % and PGOOD high, 1 mA | at most 30 | 14.5 | 18.7 | 16.3 | 13.5 | 13.5 | us |
| VIN current peak during wake-up | at most 10 | 1.087 | 1.021 | 1.006 | 1.110 | 1.197 | mA |
| VOUT at the end of the wake-up run | 1.152 to 1.248 | 1.198 | 1.197 | 1.197 | 1.198 | 1.198 | V |
| VOUT peak during wake-up (own row) | at most 1.32 | 1.198 | 1.197 | 1.197 | 1.198 | 1.198 | V |
| VOUT at the comparator's first rise on the wake-up ramp (own row) | 1.104 to 1.128 | 1.1150 | 1.1081 | 1.1120 | 1.1225 | 1.1186 | V |
| Soft-start time constant after power-down, ldo_ref schematic with the extracted ldo_ea (own row) | 2 to 4.5 | 3.04 | 3.44 | 3.50 | 2.67 | 2.63 | us |
| Power-down VIN current, 125 C | at most 1 | 0.406 | 0.338 | 0.338 | 0.491 | 0.491 | uA |
| Power-down VIN current with VDDD at 0 V, 125 C (own row) | at most 1 | 0.390 | 0.332 | 0.332 | 0.470 | 0.470 | uA |
| VOUT 15 to 20 us into power-down from 1.2 V, 125 C (own row) | at most 60 | 0.015 | 0.060 | 0.060 | 0.027 | 0.027 | mV |

Most of the power-down current is the lockout, which must watch VIN in power-down too.

## Power-on, brown-out and dip

The por bench ramps VIN from 0 V in 20 us with EN high and a 1 mA load, drops it to 1.8 V
(below the lockout's falling level) for 5 us and later to 2.5 V (above it) for 5 us, with 1 us
edges.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold | Unit |
|---|---|---|---|---|---|---|---|
| VOUT peak on power-on (own row) | at most 1.32 | 1.197 | 1.190 | 1.192 | 1.198 | 1.198 | V |
| VOUT peak after the brown-out (own row) | at most 1.32 | 1.197 | 1.190 | 1.193 | 1.198 | 1.198 | V |
| VOUT peak after the dip to 2.5 V (own row) | at most 1.32 | 1.220 | 1.203 | 1.205 | 1.228 | 1.223 | V |
| PGOOD while VOUT is below 93 %, share of VDDD (own row) | at most 0.1 | 6e-52 | 1e-73 | 5e-67 | 9e-18 | 1e-46 |  |
| PGOOD before the dip and at the end (own rows) | at least 0.6 | 1.20 | 1.08 | 1.08 | 1.32 | 1.32 | V |
| FAULT, highest over the run (own row) | at most 0.1 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | V |

PGOOD first rises 28.5 to 36.5 us after VIN starts (model bench, transistor runs), so the
brown-out at 42 us starts from regulation. In the brown-out VIN falls at 0.9 to 1.8 V/us, and
VIN_OK, with PGOOD, falls 0.12 to 0.26 us after VIN passes 2.39 V (read from the por waveforms of
the CI run on commit a48e43f, extracted core; the lockout has gained only the VDDD wait since, which
is idle while VDDD is present). The sequencer's reset
then powers the regulator down, and VOUT passes 93 % 2 to 14 ns after PGOOD has fallen; PGOOD leads because the
same reset drives both. Because the lockout's mirror current drops with VIN's slope, it trips
early on a steep fall, by hand from about 2 V/us at tt. A dip from 3.6 to 2.5 V in 1 us does not
trip it.

## VDDD lost and restored

The vddd bench starts in regulation at 1 mA, with the sequencer in kit cells and EN, RSTN and CLK
driven from VDDD. VDDD falls to 0 V in 0.5 us, stays away for 0.5 us and returns in 0.5 us. The
detector forces power-down, VIN_OK holds the registers in reset until VDDD has been back for about
1.6 us, and the macro then restarts as from EN. The bench ends 7.5 us into the soft start that
follows, because from BIAS_EN on the restart is the wake-up of the wake bench. It runs at the
three corners named in its rows (the slowest logic and the detector's highest trip at ss_cold, its lowest trip and the most
leakage at ff_hot).

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold | Unit |
|---|---|---|---|---|---|---|---|
| PGOOD while VOUT is below 93 % and VDDD is valid, share of VDDD (own row) | at most 0.1 | 3e-06 | 5e-06 |  | 2e-05 |  |  |
| VIN_OK held low after VDDD is back at 90 % (own row) | at least 0.2 | 1.67 | 1.63 |  | 1.41 |  | us |
| Clock periods from VIN_OK to BIAS_EN (own row) | 2 to 3 | 2.18 | 2.23 |  | 2.44 |  |  |
| Clock periods from VIN_OK to the bias enable on VIN (own row) | 2 to 3 | 2.18 | 2.23 |  | 2.44 |  |  |

## Blocks (own rows)

The comparator rows simulate the extracted ldo_pgood, and the hold rows the extracted ldo_ea with
the schematics of ldo_ref, ldo_bias and ldo_pass. The bias, level-shifter and lockout rows are
benches of those blocks' schematics.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold | Unit |
|---|---|---|---|---|---|---|---|
| VOUT at which CMP rises (93 %), nominal | 1.104 to 1.128 | 1.1168 | 1.1157 | 1.1162 | 1.1173 | 1.1170 | V |
| Same, 10 mismatch samples at tt | 1.104 to 1.128 | 1.108 to 1.126 |  |  |  |  | V |
| VOUT at which CMP falls (87 %), nominal | 1.032 to 1.056 | 1.0404 | 1.0407 | 1.0394 | 1.0398 | 1.0414 | V |
| Same, 10 mismatch samples at tt | 1.032 to 1.056 | 1.034 to 1.046 |  |  |  |  | V |
| CMP fall after 20 mV of overdrive | at most 1 | 0.68 | 0.55 | 0.68 | 0.82 | 0.64 | us |
| CMP edges on a slow ramp through both thresholds | exactly 2 | 2 | 2 | 2 | 2 | 2 |  |
| CMP with the bias off | at most 100 | 1.3e-05 | 1.6e-06 | 3.9e-05 | 0.00017 | 2.6e-05 | mV |
| CMP with VIN_OK low, bias on, VOUT at 1.2 V | at most 100 | 0.0037 | 0.0034 | 0.011 | 0.0063 | 0.0015 | mV |
| Bias: tail units within 2 % after enable | at most 1 | 0.66 | 0.85 | 0.73 | 0.47 | 0.56 | us |
| Bias: least VDS margin of the cascoded outputs | at least 100 | 412 | 670 | 343 | 143 | 384 | mV |
| Slowest level-shifter edge | at most 20 | 3.6 | 4.3 | 6.8 | 3.9 | 2.3 | ns |
| Lockout release, nominal | 2.5 to 2.65 | 2.569 | 2.569 | 2.570 | 2.569 | 2.568 | V |
| Same, 10 mismatch samples at tt | 2.5 to 2.65 | 2.545 to 2.574 |  |  |  |  | V |
| Lockout fall, nominal | 2.35 to 2.45 | 2.395 | 2.395 | 2.397 | 2.397 | 2.394 | V |
| Same, 10 mismatch samples at tt | 2.35 to 2.45 | 2.371 to 2.400 |  |  |  |  | V |
| VIN_OK low while VIN is under 2.35 V, VDDD first | at most 100 | 0.0001 | 6e-06 | 0.00092 | 0.024 | 0.00012 | mV |
| VIN_OK low with VREF at 0 V | at most 100 | 0.0001 | 6e-06 | 0.00092 | 0.024 | 0.00012 | mV |
| Divider hold margin, nominal | at least 30 | 95.9 | 73.9 | 135.8 | 134.1 | 72.0 | mV |
| Same, 10 mismatch samples at tt | at least 30 | 93.6 to 98.6 |  |  |  |  | mV |
| Hold switch's gate with VREFS at 1.0 V | at most 300 | 0.028 | 0.033 | 0.037 | 0.028 | 0.022 | mV |

## Real-number model

`model/ldo_top.sv` is a real-number SystemVerilog model of the macro with the same pins, for
chip simulation in Icarus: VIN, VREF, VOUT and the load current are reals, the logic pins are
logic, and the sequencer inside is the RTL itself. Its equations and parameters, and how you give
it a corner's values, are in `model.md`. Each corner's parameters come from short block runs of
that corner (lockout, bias, soft start and hold, divider, discharge, 10 to 40 uA and 10 to 200 uA
load ramps on the regulator held in regulation, comparator), never from the runs that it is compared with.

| Figure (transistors / model, error) | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| Wake-up at 1 mA, as in the wake bench (us) |  | 14.52 / 14.59 | 18.73 / 18.50 | 16.28 / 15.50 | 13.50 / 13.50 | 13.50 / 14.50 |
| Wake-up error | at most 15 % | 0.5 % | 1.2 % | 4.8 % | 0.01 % | 7.4 % |
| PGOOD after the start of a 20 us VIN ramp with EN high (us) |  | 30.50 / 30.50 | 36.50 / 37.50 | 35.50 / 35.50 | 28.50 / 28.50 | 28.50 / 29.50 |
| PGOOD time error (own row) | at most 15 % | 0.03 % | 2.7 % | 0.02 % | 0.03 % | 3.5 % |
| Undershoot, 10 uA to 1 mA in 5 us (mV) |  | 53.1 / 52.2 | 56.7 / 53.1 | 70.5 / 65.3 | 79.1 / 71.0 | 48.6 / 47.9 |
| Undershoot error (own row) | at most 15 % | 1.7 % | 6.4 % | 7.5 % | 10.3 % | 1.5 % |

The model's figures come from the model in Icarus, the others from transistors with the
extracted core. The transistor runs in this table are the model bench's own: the wake bench's
conditions over 40 us, the first 48 us of the por bench's VIN ramp, and the step bench's edge over 40 us. PGOOD
moves on CLK edges, so the model's PGOOD time mostly lands on the same edge as the transistors'.
The model's loop gain follows a power of the pass current whose exponent each corner's two load
ramps give (10 to 40 uA and 10 to 200 uA).

## Sequencer

The sequencer's self-checking bench runs the model with the sequencer in Icarus and checks each
transition of the sequence table at its exact clock edge: BIAS_EN at the third edge, PGOOD four
edges after CMP, FAULT at the 64th cycle without CMP and not the 63rd, in START and in GOOD, held
until OFF, PGOOD falling with CLK stopped, EN, RSTN and VIN_OK acting without a clock, and a
brown-out through the model's VIN. With the clock running it drops CMP in GOOD for one sample
and for three, checks PGOOD low before the next edge and after CMP returns, and checks that
PGOOD comes back at the fourth edge and at none before. It pulses CMP for one sample at a time in
START and checks that no pulse raises PGOOD or shortens the confirmation that follows. The reset
test starts every register unknown and resets it through each of EN, RSTN and VIN_OK, with CLK
stopped and running.

Both benches run on three views of the sequencer. The bench `seqbench` runs them on the RTL and
on the synthesised netlist of kit cells that the transistor-level benches use, and the bench
`flow` runs them on the routed netlist that the OpenROAD flow synthesises and routes itself.
The figures below come from `signoff sim signoff/notaf_ldo.toml seqbench` and `signoff sim
signoff/notaf_ldo.toml flow` at tt on 2026-12-26, on the files of commit e75c43a, not from the
CI run above.

| View | Run | Checks, bench and reset test | Failures | Unknown outputs |
|---|---|---|---|---|
| RTL | seqbench | 63 and 63 | 0 | 0 |
| Synthesised netlist, 37 kit cells | seqbench | 63 and 63 | 0 | 0 |
| Routed netlist, 54 kit cells | flow | 63 and 63 | 0 | 0 |

The rows logic_bench and logic_reset hold the failures and unknown outputs of the first two
views at 0, and logic_checks holds their 252 checks. The rows routed_bench, routed_reset and
routed_checks do the same for the routed netlist (126 checks).

The kit's stock OpenROAD flow places and routes the sequencer (`flow.md`). Timed one corner at a
time with the routed parasitics and a 5 % derate, its worst slack is 8.45 ns (setup) and 0.339 ns
(hold) at slow_1p08V_125C, and 9.24 ns and 0.114 ns at fast_1p32V_m40C (the flow run named above,
routed layout). The router and the antenna check report 0 violations. The block has 54 cells
(1092 um2) in a 100 by 100 um core.
The flow's `make lvs` fails as installed, so the routed block has no LVS; its KLayout DRC is not
run either.

## Layout

| Block | Area | Wiring capacitance | Checks |
|---|---|---|---|
| ldo_ea with R_HP and C_HP | 4383.5 um2 (83.75 by 52.34 um) | 249 fF | DRC clean, LVS match |
| ldo_pgood with its held reference | 3195.7 um2 (54.90 by 58.21 um) | 235 fF | DRC clean, LVS match |

The three inputs of ldo_ea lie in one common-centroid row, dummy FB REF CP CP REF FB dummy. REF
reaches GATE with twice the weight of FB or CP, so it takes the middle places. Under a
quadratic gradient REF then differs from the mean of FB and CP by a fifth of what it does with
REF outermost, the least that any order of this row gives. Every bus over the row (TAIL, DIODE,
GATE and the three gate buses) runs from dummy to dummy, so each half lies under the same
metal. The mirror units are interdigitated (dummy, diode, output, diode, dummy) under drain
buses that cover all five, and the tail units sit in one row with dummies under buses that run
from dummy to dummy. The high-pass resistor has a p+ tap ring of its own, whose lower side lies
between it and the mirror's N-well.

In ldo_pgood the two pairs are cross-coupled in one row with dummies. PGR and PGF run on
tracks with the same neighbours, VSS on both sides, and the held reference REF_HELD runs below
them beyond another VSS track, so PGR and PGF couple only 0.23 and 0.21 fF to it in the
extraction. A track beside them raised the held reference by about 11 mV as they ramped at
wake-up (`failures/pgood-early-trip.md`). The columns that leave the pair row lie over its dummies.
The mirror is split into halves drawn diode, output, output, diode. The hold capacitor lies
over the tail, the pairs and the mirror, centred on the pairs, with its VSS bottom plate
between them and REF_HELD, and it and the filter resistor are kept away from the latch.

Substrate ties ring every NMOS group and each PMOS well is tied to its source rail. The
comparator's VDDD devices have a well of their own. Metal fill is blocked over the matched
devices and the resistors with the kit's NoMetFiller layer, and Activ and GatPoly fill cannot
fit inside the rings. The areas, wiring capacitances (the sum of the extracted wiring
capacitors) and checks come from the CI run on commit 7673792 named above.

![ldo_ea](img/layout_ldo_ea.png)

![ldo_pgood](img/layout_ldo_pgood.png)

![ldo_seq, routed](img/ldo_seq_routed.png)

## Curves

The curves are drawn by `tclsh scripts/plots.tcl -from build/signoff/notaf_ldo/spec` in the CI
clone of commit 00e0508, from the tt runs of its signoff run, with the extracted core; the step
bench's deck was run once more there to write its waveform. The tt figures of these benches are
the same, to the digits printed here, in the run on commit 7673792.

![Wake-up](img/wake_tt.png)

The VIN current in the wake-up curve has a short spike of about 0.1 mA near 16 us, where the
comparator first rises, besides the bias's kick at enable near 7.5 us.

![Load step](img/step_tt.png)

![Loop gain](img/loop_tt.png)

![PSRR](img/psrr_tt.png)

![Power-on](img/por_tt.png)

![Model against transistors](img/model_wake_tt.png)
