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
