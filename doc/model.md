# Real-number model

`model/ldo_top.sv` is a real-number SystemVerilog model of the macro for chip simulations in
Icarus Verilog (`iverilog -g2012`). It wraps the sequencer `rtl/ldo_seq.sv` itself, so PGOOD and
FAULT come from the same logic as in silicon, and it replaces the analog core by the equations
below, stepped every 5 ns. Its parameters come from short transistor runs of single blocks at each
corner, and the bench `model` compares it with the whole circuit in transistors.

## Ports

| Port | Direction | Type | Function |
|---|---|---|---|
| VIN | input | real, V | supply |
| VREF | input | real, V | reference source voltage, 1.0 V nominal, behind 10 kOhm as in the benches |
| ILOAD | input | real, A | load current drawn from VOUT |
| EN | input | logic | enable, high to run |
| RSTN | input | logic | reset of the logic, low to reset |
| CLK | input | logic | sequencer clock, 1 MHz |
| VOUT | output | real, V | regulated output |
| PGOOD | output | logic | high in regulation after wake-up |
| FAULT | output | logic | high after 64 cycles without regulation |

Inside, the nets `VIN_OK`, `CMP`, `BIAS_EN` and `PD` carry the same signals as in `spice/ldo_top.sp`,
and the sequencer is the instance `seq`. A testbench may force `VIN_OK` and `CMP`.

## Equations

The lockout sets VIN_OK once VIN passes the release level with VREF present, after the rise
delay, and clears it when VIN falls below the falling level, after the fall delay. A supply that
is present when the simulation starts counts as settled, as in a transistor run that starts from
its operating point. While VIN_OK is low the sequencer is held in OFF.

When the sequencer raises BIAS_EN, the bias is ready after its ready time, and PD falling starts
the soft start:

    dVREFS/dt = (VREF - VREFS) / tau_ss

The soft-start current flows through the source's resistance, so the VREF pin sits at
VREF - k_sag (VREF - VREFS) during the soft start. PD resets VREFS to 0 V.

The divider hold keeps FB at VREFS until VREFS reaches the hold's release level. From then on
C_top and C_bottom (high-frequency ratio c = 0.05) couple VOUT and VREFS into FB, and R_top and
R_bottom pull it towards VOUT/1.2:

    dFB = c dVOUT + (1 - c) dVREFS - (c / tau_div) (1.2 FB - VOUT) dt

The loop runs once the bias is ready and VREFS passes the level at which the amplifier's tail
carries half its current. Its error is FB less VREFS, scaled to VOUT by 1/c, so a lag of FB built
up before the pair conducts moves VOUT at once. The gate integrates the error, and the pass current
follows it:

    e = (FB - VREFS) / c
    u = e + tau_z de/dt + (dV_load sqrt(I_pass / 200 uA) - V_offset) / (1.2 c)
    dI_pass/dt = -G (I_pass / 200 uA)^m u
    C_L dVOUT/dt = I_pass - ILOAD,   C_L = 200 pF

The loop gain follows the pass device's transconductance, which grows with the square root of the
current in strong inversion and in proportion to it in weak inversion. The exponent m lies between
these, and each corner has its own, so that a fast corner's weaker gain at light load is kept.
Below 10 uA the gain is held at its 10 uA value so that the loop can start from zero current. In
steady state VOUT is 1.2 VREFS + V_offset - dV_load sqrt(I / 200 uA).
A load step droops VOUT by what the decap gives before the gate has moved, and the droop depends
on the edge as well as on the current. VOUT never rises above VIN. In power-down, or with VIN_OK
low, VOUT discharges with its own time constant besides the load.

The comparator rises above its rising threshold and falls below its falling threshold, both
scaled with its reference, each after its delay. Its reference is the VREF pin, sampled while
BIAS_EN is low and held from BIAS_EN's rise until the first rising decision, as in ldo_pgood, so
the pin's sag during the soft start does not move the first rise. CMP is low while VIN_OK is low
or the bias is not ready.

## Parameters

Each parameter is a real `parameter` of `ldo_top`. The defaults are the tt values of the run
named in the source file. The bench writes each corner's set as `defparam` lines into
`model_params.svh` in its run folder.

| Parameter | Meaning | Block run (`benches/model/`) |
|---|---|---|
| UVLO_RISE_V | VIN at which VIN_OK rises, 10 mV/us ramp | `uvlo.sp`, ldo_lvlshift |
| UVLO_FALL_V | VIN at which VIN_OK falls, 0.1 V/us ramp | `uvlo.sp` |
| UVLO_RISE_DELAY_S | VIN_OK after VIN passes the release level on a 20 us ramp from 0 V | `uvlo.sp` |
| UVLO_FALL_DELAY_S | VIN_OK after VIN passes the falling level on a 1 us step | `uvlo.sp` |
| BIAS_READY_S | tail currents of amplifier and comparator within 2 % after BIAS_EN_H, the later | `bias.sp`, ldo_bias |
| SOFTSTART_TAU_S | time constant of VREFS after PD_H falls | `ref.sp`, ldo_ref with ldo_bias, ldo_pass, ldo_ea |
| REF_SAG | share of VREF - VREFS lost across the source's 10 kOhm | `ref.sp` |
| HOLD_RELEASE_V | VREFS at which the hold opens | `ref.sp` |
| PAIR_ON_V | VREFS at which the amplifier's tail reaches half its current | `ref.sp` |
| DIVIDER_TAU_S | recharge of C_top with FB held at VREFS by an ideal amplifier | `pass.sp`, ldo_pass |
| DISCHARGE_TAU_S | VOUT on 200 pF with PD_H high | `pass.sp` |
| LOOP_GAIN_A_PER_VS | G at 200 uA, the ramp's slope over the model's error left at the end of a 10 to 200 uA ramp in 5 us | `loop.sp`, ldo_core held in regulation |
| LOOP_GAIN_EXPONENT | m, fitted with tau_z so that the model's droops on that ramp and on a 10 to 40 uA ramp in 5 us come closest to the transistors' | `loop.sp`, `light.sp` |
| LOOP_SETTLE_TAU_S | tau_z, from the same fit | `loop.sp`, `light.sp` |
| LOAD_DROP_V | dV_load, VOUT at 10 uA less VOUT at 200 uA over 1 - sqrt(10/200) | `loop.sp` |
| VOUT_OFFSET_V | VOUT at the light load less 1.2 VREF | `loop.sp` |
| CMP_RISE_V, CMP_FALL_V | VOUT at which CMP rises and falls, 5 mV/us ramps, VREF at 1.0 V | `pgood.sp`, ldo_pgood with ldo_bias and ldo_pass |
| CMP_RISE_DELAY_S, CMP_FALL_DELAY_S | CMP after VOUT crosses the threshold at 100 mV/us | `pgood.sp` |

## Comparison with the transistors

The bench `model` (`signoff sim signoff/notaf_ldo.toml model --corner tt`) runs the block decks,
prints the parameters, then runs the transistors and the model in three cases and prints both
figures and their error in per cent:

| Case | Figure | Rows |
|---|---|---|
| wake bench's conditions, EN at 5 us, 1 mA | EN to the later of VOUT within 2 % and PGOOD high | model_wake |
| VIN from 0 V in 20 us with EN high, 1 mA | first PGOOD rise from the start of the ramp | model_pgood_ramp |
| 10 uA to 1 mA in 5 us | undershoot | model_undershoot |

It also prints the droops of the two block ramps that the loop parameters come from, in the
transistors and in the whole model, and the recovery time constant after the 10 to 200 uA ramp, in
the transistors and in the model's loop equations. The droops are fitted, so their pairs only show
that the model in Icarus follows the fit. The recovery is not fitted, and its pair shows how well
the loop equations carry over to a second figure of the same run. The run folder keeps `wake.dat` (transistors) and `model_wake.dat` (model), VOUT and
PGOOD against time in plain columns, for plots.

## Use in a chip simulation

Compile `model/ldo_top.sv` with `rtl/ldo_seq.sv` and give the parameters of the corner you want:

```
iverilog -g2012 -o sim.vvp chip_tb.sv model/ldo_top.sv rtl/ldo_seq.sv
```

Drive VIN and VREF with the supply and reference voltages, and ILOAD with the current your
circuit draws from VOUT (for a resistive load, VOUT over its resistance). To take a corner's values, `include` that corner's
`model_params.svh` inside your testbench module and name the model's instance `dut`, because its
`defparam` lines address `dut`. `model/ldo_top_tb.sv` shows the three comparison cases.

## Planted fault

The circuit fault `tests/faults/circuit_softstart_resistor.patch` types the soft-start resistor's
length as 91 um instead of 19 um. The row softstart_tau of the block bench `softstart` catches it
at every corner, and the model follows it. With the patch applied to a copy of commit 3ab6c05,
`signoff sim signoff/notaf_ldo.toml model --corner tt` took a soft-start time constant of 7.00 us
from the block run (3.12 us without the patch) and gave a wake-up of 26.8 us in the model against
26.1 us in the transistors with the extracted core (14.4 and 14.5 us without it). That run used the model of commit
3ab6c05, whose loop gain still followed the square root of the pass current.

## Limits

The model does not cover:

- the pass device's resistance: VOUT is only kept under VIN, so dropout is not modeled;
- line transients and PSRR, noise, quiescent and power-down currents;
- the lockout's dependence on VIN's slope (it trips early on steep falls) and the VREF-present
  detector's own delay, which the rise delay includes for a 20 us ramp from 0 V only;
- the VDDD detector, and VREF or IBIAS arriving after VIN;
- the overshoot when the load falls, which follows the same loop equations but was not compared;
- the recovery after a load step at ff_hot, which is about twice as slow as the transistors';
- the lockout's static falling level: UVLO_FALL_V is read on a 0.1 V/us ramp, so it already
  holds the fall delay's share of the ramp, up to about 20 mV with the delays of 0.08 to 0.22 us
  that the CI run on commit 3fbcd10 measured, and the model adds that delay once more on a
  falling VIN.
