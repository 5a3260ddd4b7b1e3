# Step bench waveforms for the datasheet

A `.control` block with `run` and `wrdata` was added after the step bench's `.tran` and `.meas`
lines so that the datasheet could plot VOUT. In `signoff sim signoff/notaf_ldo.toml step --corner
tt` the deck then ran twice, the second pass printed `undershoot_mv = failed`, and the three rows
of the step bench had no value. The bench was restored unchanged. `scripts/plots.tcl` now copies
the deck of a finished run, adds the `wrdata` block to that copy and runs it once more by itself.
