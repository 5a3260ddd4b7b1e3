# Time steps on the extracted comparator and the clock edges

Transient benches stopped with "timestep too small" once the drawn comparator and the lockout
were in:

- The pgood block bench at ff_cold, at 20.3 us, on node vref, where the taps of the second
  comparator step by 20 mV in 10 ns (run of `signoff run signoff/notaf_ldo.toml` on commit
  4ef9b83, extracted comparator). The bench now solves with more iterations a step (itl4 50) and a
  tight truncation control (trtol 1); a hand run of the same deck with those options finished and
  read a falling threshold of 1.0419 V, and the CI run on commit 97073d3 met every pgood row at
  every corner.
- The por bench at ff_cold, at 27.5 us, on node clk, in a trial with ngspice's default truncation
  control to save time (`signoff sim signoff/notaf_ldo.toml por --corner ff_cold`). The bench keeps
  trtol 1, as the wake bench does (logic-timestep.md), and takes the larger maximum step of 50 ns
  instead.
- The por bench at ss_cold, at 42.58 us, on node clk, as the lockout cleared VIN_OK and reset
  the sequencer in the brown-out (`signoff run signoff/notaf_ldo.toml` on commit e9fd38e; the
  same on commit 4723c90 at tt, 58.5 us). A hand run of that deck to 46 us stalled at the same
  point with a maximum step of 50 ns, with itl4 100 and with trtol 2, and passed with 30 ns and
  20 ns. The bench now takes 20 ns. `signoff sim signoff/notaf_ldo.toml por --corner tt` then
  took 4.9 min with the extraction, alone on the machine, and the five corners side by side
  5.7 min; the run was shortened from 101 to 86 us of simulated time for that.
- The uvlo block bench at ff_hot, at 2251 us, on node bias_en, where VIN_OK rises on the 2 us
  step, once the lockout's comparator had been made faster (`signoff sim signoff/notaf_ldo.toml
  uvlo`). A hand run of that deck passed with trtol 1 and failed with itl4 50 alone; the bench
  now uses trtol 1.
