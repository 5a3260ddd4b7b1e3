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
  BIAS_EN's rise is now taken after VIN_OK's.
- A row that took the highest bias enable on VIN from VDDD's return to VIN_OK's rise read 2.7 V at
  ss_cold. The waveform showed no new enable: at ss_cold the VDDD detector needs about 0.8 us to
  see VDDD gone, longer than the bench's 0.5 us loss, so the bias stayed on from before the loss
  until the detector tripped at 1.45 us, 0.25 us after VDDD had started to return. The row now
  takes the first rise of the bias enable after the force has cleared it, in clock periods after
  VIN_OK's rise (row vddd_bias_start, 2 to 3).

Holding the force into power-down through the wait as well, so that no stale BIAS_EN could reach
the bias latch, was tried and taken out again. It held the level-shifter bench's first input (the
bias latch flipped 491 ns after BIAS_EN at ss_cold, against the 20 ns row), and it made one dc
operating point of 600 settle in power-down (ss_cold, 3.3 V, sample 9, 200 uA: VOUT -0.4 mV), in
the CI run on commit e1630cd. With the force released by the detector again, the four operating
points of that sample converged in a hand run of its deck, and the row vddd_bias_start shows that
no stale BIAS_EN reaches the bias latch in the bench.

The bench first ran 23 us, to PGOOD's return after the restart, and took 349 s alone at tt on
commit 00e0508, over the 4 minutes allowed a whole-circuit bench. It now ends at 13 us, 7.5 us
into the soft start that follows the restart: from BIAS_EN on, the restart is the wake-up that the
wake bench holds to its rows, and the window still covers the 8 us after VDDD's return in which
PGOOD had risen early before the reset was held.
