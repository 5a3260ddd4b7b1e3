# Starting the VDDD loss bench in regulation

The vddd bench loses and restores VDDD with the regulator in regulation and the sequencer in kit
cells. A wake-up in cells first would have taken 20 us of a run that costs about 10 s per
microsecond at tt, so the bench starts from an operating point in regulation.

- Node sets for the registers' latches did not hold: the operating point needed gmin stepping, and
  every register settled at 0, so the regulator started in power-down (scratch run at tt,
  2026-12-26). Initial conditions (`.ic`) on each flip-flop's master and slave nodes, which the
  operating point keeps while it solves the rest, start the registers in GOOD. scripts/seq_state.tcl
  writes them from the netlist at build time, so they follow the synthesis.
- With ngspice's default truncation control instead of trtol 1 the run took about 40 % fewer steps,
  but it stopped with "timestep too small" at ss_cold (node clk, 15.0 us) and at ff_cold (node vref,
  11.5 us). The bench keeps trtol 1, as the wake bench did.
- At ss_cold BIAS_EN crossed half of VDDD at 1.45 us, while VDDD ramped back and before the reset
  had cleared the registers, so the first version of the start figure read -1.82 clock periods.
  The level shifters were still forced into power-down by the VDDD detector then. BIAS_EN's rise
  is now taken after VIN_OK's, and a row of its own holds the bias enable on VIN low from VDDD's
  return until VIN_OK rises.
