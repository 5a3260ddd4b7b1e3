Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan,
and a second review of the plan followed. Each finding below was worked out by hand against the
plan. The last column names the bench, row or test that now covers it; rows are rows of
``signoff/notaf_ldo.toml`` and its locked limits, and figures come from the schematic at the five
corners unless stated otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The soft start ramped only the REF input while the high-pass input sat at a charged
       reference, so the third input device took the tail and VOUT stepped late (wake-up 30 to
       32 us at ss_cold).
     - blocks wake_time
     - Power-down resets the one soft-start node that feeds REF, the return of R_HP and the
       divider's C_bottom, so all three inputs ramp together.
     - wake bench: rows wake_time, wake_inrush and wake_peak at every corner
   * - R2
     - With a flat divider both poles lie below crossover and the margin stays near 25 degrees.
     - blocks phase_margin
     - Divider shaped to a high-frequency ratio c of 0.05 (C_top 1 pF, C_bottom 19 pF on 12 MOhm),
       its zero at 80 kHz below the lowest crossover of 0.26 MHz; C_HP 1.25 pF and R_HP 13.2 kOhm
       from the C_HP sweep (``doc/compensation.md``).
     - loop bench, row phase_margin at three loads and five corners; ``scripts/compensation.tcl``
       and its tests
   * - R3
     - A return capacitor of 10 C_HP leaves an in-phase floor of 1/11 in beta, which costs up to
       15 degrees.
     - blocks phase_margin
     - The return node is one 200 pF soft-start capacitor shared with the REF input, so the
       floor reaches all three inputs and cancels in the pair; the model still counts a floor.
     - loop bench; the floor cases of ``tests/test_compensation.tcl``
   * - R4
     - Divider shaping gives VREF to VOUT a high-frequency gain of 1/c, so VOUT runs to VIN at wake-up.
     - blocks wake_time
     - C_bottom returns to the soft-start node, so VOUT follows VREF with a lag and never runs ahead of it.
       The replica of the first plan was dropped. A divider hold in ``ldo_ref`` shorts FB to
       the soft-start node until just before the pair conducts, so the lag that FB gathers
       while VOUT is still at 0 V is not removed 20 times over
       (``doc/failures/wake-overshoot.md``).
     - wake bench, row wake_peak; psrr bench, row vref_gain_10k; hold bench, rows
       hold_release (opens at least 30 mV of VREFS before the pair's tail reaches a tenth of
       its current) and hold_open
   * - R5
     - Single voltage injection misreads the margin with tens of pF on the sense side.
     - blocks phase_margin
     - VSENSE port; Tian's two-run injection between VOUT and VSENSE.
     - loop bench; ``tests/test_tian.tcl`` (two-pole loop with 48 pF on the sense side, within
       1 degree of its closed form)
   * - R6
     - Undershoot set by the GATE node and the tail current.
     - blocks undershoot
     - 12-unit tail (5.5 uA with the bench's bias source), GATE node about 90 fF, and c raised
       from 0.03 to 0.05 for more gain in the middle band.
     - step bench, row undershoot at every corner
   * - R7
     - Nothing limits the pass current, so releasing a large load overshoots.
     - degrades margin
     - Recorded. A current limit and clamp come after the specification is built.
     - step bench, row release_overshoot (1 mA to 10 uA)
   * - R8
     - The level shifter's hardest flip is in no locked corner.
     - degrades margin
     - Latch sized against slow N, -40 C, VDDD 1.08 V and VIN 3.6 V (3.2 ns flip in a block run).
     - crossing run, listed as open in ``signoff/pending``
   * - R9
     - With VDDD absent the shifters keep an undefined state.
     - minor
     - A VDDD detector on VIN forces PD_H high and BIAS_EN_H low below about 0.7 V of VDDD.
     - pd bench, row powerdown_no_vddd
   * - R10
     - PGOOD relied on the clock to fall.
     - minor
     - In GOOD, PGOOD is the registered state ANDed with CMP.
     - ``tests/test_seq.tcl``, case with the clock stopped and CMP low
   * - R11
     - A falling threshold of 93 % trips on an allowed undershoot.
     - minor
     - Rising threshold 93 %, falling 87 %, each from its own tap.
     - step bench, row pgood_through_step
   * - R12
     - Bias settling was under-budgeted.
     - degrades margin
     - The IBIAS diode stays biased from the pin in power-down; only the PMOS distribution is
       gated, and a capacitor kicks its mirror gate at enable.
     - bias bench, row bias_ready; wake bench timing
   * - R13
     - A comparator on the ramping reference asserts PGOOD early.
     - blocks wake_time
     - The comparator uses VREF.
     - wake bench, row wake_time (VOUT within 2 % and PGOOD both)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The replica of the divider's pole and zero delays the REF ramp by tens of microseconds,
       and VOUT then runs towards VIN.
     - blocks wake_time
     - Replica dropped; C_bottom returns to the soft-start node, and the divider hold keeps FB
       on it until just before the pair conducts.
     - wake bench, rows wake_time and wake_peak (VOUT peak at most 1.32 V); hold bench, rows
       hold_release and hold_open
   * - S2
     - A PG tap on the shaped divider lags VOUT by tens of microseconds, at wake-up and on loss
       of regulation.
     - blocks wake_time
     - The PG taps come from their own unshaped 10 MOhm string on VSENSE (0.12 uA).
     - wake bench, row wake_time; ``benches/blocks/pgood.sp``
   * - S3
     - Rows that must hold on the extracted core can pass on the schematic alone.
     - blocks sign-off
     - ldo_ea and ldo_pgood are drawn. Their layout keys in the sign-off configuration put the
       extracted netlists into every regulator bench at every corner, to the same limits, and
       each has an analog configuration of its own with DRC, LVS and one locked row.
     - every regulator bench of ``signoff/notaf_ldo.toml``; ``signoff/notaf_ldo_ea.toml``
       (phase_margin) and ``signoff/notaf_ldo_pgood.toml`` (wake_time)

Review of the first cut
-----------------------

The first cut was simulated as a whole against supply sequences that no locked row contains, and
its plan was reviewed once more. F1 to F3 come from whole-circuit runs with the sequencer in kit
cells and a 1.2 kOhm load; F4 to F9 were worked by hand.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - VIN ramped from 0 to 3.3 V in 20 us with EN high: PGOOD pulsed high at 0.74 V of VIN
       with VOUT at 0 V, because the comparator's VDDD stage read an unpowered VIN-domain node.
     - blocks wake_time (wrong PGOOD)
     - A VIN lockout in ``ldo_lvlshift`` gives VIN_OK at VDDD level, low while VIN is absent.
       The sequencer holds OFF while VIN_OK is low, and the comparator's output stage holds CMP
       low.
     - por bench, row por_pgood_early; pgood bench, row pgood_low_without_vin_ok; uvlo bench,
       rows uvlo_low_early and uvlo_no_vref; ``tests/test_seq.tcl`` (VIN_OK cases)
   * - F2
     - Same ramp: the soft start finished before VIN could carry the load, and VOUT peaked at
       1.367 V at tt and 1.427 V at ss_cold.
     - degrades margin
     - The lockout forces power-down until VIN is valid, so the soft start begins with VIN
       above 2.5 V.
     - por bench, row por_peak_on
   * - F3
     - VIN fell from 3.3 to 1.8 V in 1 us at 1 mA and came back after 20 us: VOUT peaked at
       1.61 V because GATE sat at its floor.
     - degrades margin
     - Below the lockout's falling level the macro returns to OFF and restarts with a soft
       start; above it the loop stays out of dropout.
     - por bench, rows por_peak_brownout, por_peak_dip, por_pgood_back, por_pgood_end and
       por_fault
   * - F4
     - The bias had plain mirrors, while the specification names cascoded ones.
     - blocks a requirement
     - Current-mode distribution: the pin's current is copied into a PMOS reference on VIN,
       and cascoded PMOS outputs, gated by BIAS_EN_H, feed each consumer's own NMOS diode.
     - bias bench, rows bias_margin and bias_ready
   * - F5
     - Seven decks named the kit's install path.
     - minor
     - Every deck reads the kit from ``$PDK_ROOT``.
     - CI, which sets PDK_ROOT
   * - F6
     - A cascoded NMOS tail has no headroom with the inputs at 1.0 V.
     - degrades margin
     - Tails stay plain and long; the cascodes are on the PMOS side of the distribution.
     - bias bench, row bias_margin; step bench, row undershoot
   * - F7
     - A lockout released at 2.3 V sets FAULT on a slow power-up at ss_cold with 2 mA.
     - degrades margin
     - Release between 2.5 and 2.65 V, fall between 2.35 and 2.45 V.
     - uvlo bench, rows uvlo_rise and uvlo_fall with 10 mismatch samples
   * - F8
     - A threshold-voltage detector cannot meet the lockout's window over the corners.
     - blocks a requirement
     - A divider of VIN is compared with VREF; a coarse VIN-present detector and a VREF-present
       detector keep the lockout engaged where its comparator cannot decide.
     - uvlo bench at every corner with mismatch; crossing runs (``doc/crossings.md``)
   * - F9
     - A model without VIN raises PGOOD 45 % early on the VIN ramp.
     - degrades margin (chip simulation)
     - The model takes VIN with the lockout's levels and delay.
     - open: ``model`` in ``signoff/pending``; the por bench prints the transistors' first
       PGOOD time (t_pgood_first_us) for that comparison

Review of the signed-off macro
------------------------------

The signed-off macro was read once more as a whole: the drawn core's scripts with their DRC, LVS
and extraction, the sequencer with its benches and flow, the model with its block runs, and
whole-circuit runs against cases that no row held. G1 to G14 are its findings; G9 to G12 and G14
are repaired in later steps and are marked open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The amplifier's input row put the double-weighted REF input outermost, and its buses ended
       at different x, so the six input halves did not lie under the same metal.
     - degrades margin
     - Row reordered to dummy FB REF CP CP REF FB dummy, which leaves REF a fifth of its
       quadratic-gradient offset; every bus over the row, and the mirror's buses over all five
       of its units, run from dummy to dummy.
     - row vout_accuracy with 10 mismatch samples on the extracted core; ``img/layout_ldo_ea.png``
   * - G2
     - The comparator's script searched for free columns, and columns landed over single halves of
       the pairs; PGR coupled 3.06 fF to VREF and PGF 0.10 fF.
     - blocks a requirement
     - Script rewritten with hand-placed rows, tracks and columns; columns leave the pair row
       over its dummies; gate tracks VSS, PGR, REF_HELD, PGF, VSS (5.72 and 5.63 fF to
       REF_HELD); mirror split ABBA in halves.
     - rows pgood_rise and pgood_fall with 10 mismatch samples on the extraction; ``img/layout_ldo_pgood.png``
   * - G3
     - The high-pass resistor had no tap ring, and the sign-off extraction leaves its bodies'
       capacitance (about 61 fF to VSS and 68 fF between segments) on nodes that no terminal
       touches.
     - degrades margin
     - The resistor sits in its own VSS tap ring, whose lower side is the strip between it and
       the mirror's N-well. The dropped capacitance is listed in ``signoff/pending`` as a
       ``tool:`` row, and ``make loop-rsil`` runs the loop at tt with each body's capacitance
       split onto its segment's ends.
     - ``make loop-rsil`` (``doc/compensation.md``): least margin 60.23 deg against 60.47 deg as
       signed off, at 2 mA and tt
   * - G4
     - Nothing kept chip-level fill off the matched devices.
     - degrades margin
     - Fill-block shapes (the kit's NoMetFiller layer) over the inputs, the mirrors, the
       comparator's pairs and the resistor; the per-layer no-fill layers disturbed the
       extraction (``doc/failures/layout-fill-layers.md``).
     - DRC of ``signoff/notaf_ldo_ea.toml`` and ``signoff/notaf_ldo_pgood.toml``
   * - G5
     - The sequencer bench passed a PGOOD that accepted a one-sample CMP pulse, and one that never
       held GOOD.
     - degrades margin
     - The bench drops CMP in GOOD for one sample and for three, checks PGOOD before and at
       every edge until it returns, pulses CMP for one sample in START, keeps the sustained
       loss that sets FAULT, and prints its number of checks.
     - seqbench rows logic_bench and logic_checks (at least 252); the mutations were each
       caught on scratch copies
   * - G6
     - After the first confirmation PGOOD followed raw CMP, so every glitch reached the pin.
     - degrades margin
     - A loss of the synchronised CMP clears the confirmation; PGOOD returns only after two
       confirmed samples and still falls with CMP at once.
     - seqbench, row logic_bench; ``tests/test_seq.tcl``
   * - G7
     - The flow's timing reader passed a report with unconstrained endpoints and one without the
       derate.
     - degrades margin
     - The timing script writes its warnings and the derate in force into the report; the
       reader refuses any warning, unconstrained or unclocked endpoint and any derate but 0.95
       early and 1.05 late.
     - ``tests/test_flow.tcl`` (eleven refused reports); flow bench, row flow_slack
   * - G8
     - The routed netlist was never simulated.
     - degrades margin
     - The flow bench runs the sequencer bench and the reset test on its own routed netlist.
     - flow bench, rows routed_bench, routed_reset and routed_checks (at least 126)
   * - G9
     - The model's wake-up comparison cannot see a poor analog model.
     - degrades margin (chip simulation)
     - Own rows on EN to VOUT at 50 % and 90 %, the PGOOD edge, the recovery and power-down.
     - open, in a later step
   * - G10
     - The model's loop fit has no bounds, and its corner sets bind to one instance name.
     - degrades margin (chip simulation)
     - Bounded fit, parameter override lists printed at time 0.
     - open, in a later step
   * - G11
     - The model has no current limit.
     - degrades margin (chip simulation)
     - Clamp at the circuit's maximum pass current.
     - open, in a later step
   * - G12
     - The lockout released at 1.49 V of VIN when VREF and IBIAS rose with VIN.
     - blocks the lockout's window in a common supply order
     - The VREF-present detector starts from absent and VIN_OK waits for a settled reference.
     - open, in a later step; until then the datasheet asks for VREF and IBIAS before VIN
   * - G13
     - VDDD lost in regulation and restored with EN, RSTN and CLK on VDDD: BIAS_EN rose without
       the three-edge start and PGOOD rose with VOUT at 1.082 V. In the ordinary wake-up CMP rose
       at VOUT 1.083 V.
     - blocks PGOOD's meaning after a VDDD loss
     - VIN_OK, the sequencer's reset, is held low for about 1.6 us after the VDDD detector sees
       VDDD again. CMP rose early because the soft start draws up to 66 uA through the VREF pin's
       10 kOhm source, so the pin sagged to 0.947 V; the comparator now holds the reference that
       it sampled in power-down until its first rising decision, on a track shielded from PGR
       and PGF, and the power-good tap got a 3 pF capacitor from VSENSE and sits 3 mV lower
       (``doc/failures/pgood-early-trip.md``).
     - vddd bench, rows vddd_pgood_early, vddd_reset_hold, vddd_start and vddd_bias_start;
       wake bench, row wake_cmp_rise
   * - G14
     - Releasing a 20 us short of VOUT at 1 mA drove VOUT to 2.92 V.
     - blocks a safe product
     - The current limit of the range mode, in both ranges.
     - open, in the range mode's step

Review of the modes' plan
-------------------------

The plan for the on-chip reference and the 10 mA range was reviewed by hand before either was
built. Every finding is open until its mode is built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - H1
     - A current-mode bandgap, megohms at its output, cannot drive the soft start's 62 uA.
     - blocks the internal mode's wake-up
     - A unity-gain buffer into a 10 kOhm rppd, trimmed at its output.
     - open: the on-chip reference is not built
   * - H2
     - In internal mode the lockout would release when the reference becomes ready, at 2.50 V.
     - blocks the lockout's window in internal mode
     - The lockout is held invalid until VBG is within 1 % and the comparator has decided.
     - open: the on-chip reference is not built
   * - H3
     - A sense replica to ground at the pass device's length breaks the quiescent row.
     - blocks a locked row
     - The replica's current returns to VOUT through a sense resistor.
     - open: the 10 mA range is not built
   * - H4
     - Joining the high-range segment at once drops VOUT by 95 to 250 mV.
     - blocks the range-toggle row
     - A gradual join from non-overlapping phases.
     - open: the 10 mA range is not built
   * - H5
     - A 20 us short cannot show FAULT, and four new whole-circuit benches at five corners overrun CI.
     - degrades the CI margin
     - The short row checks the limit; FAULT in the sequencer bench and the model; mode rows at
       three corners.
     - open: the modes are not built

Review of the datasheet's figures
---------------------------------

The datasheet's figures and conditions were read against the benches that make them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The pd bench fed two macros from one IBIAS source, so the power-down currents read a
       third low.
     - degrades margin
     - Each instance has its own VREF, IBIAS and input sources.
     - pd bench, rows powerdown_current and powerdown_no_vddd
   * - D2
     - The datasheet omitted the resistive load behind the phase margin (a constant 2 mA load
       gives under 45 deg at ss and 125 C) and the overshoot after an overload.
     - degrades margin
     - Both are stated in the datasheet.
     - datasheet; G14
