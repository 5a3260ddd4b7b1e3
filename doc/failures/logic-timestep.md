# Time step at clock edges in the whole-circuit runs

The first wake run stopped at a clock edge with "timestep too small" (at the node vref, and
with looser tolerances at the node clk).

Cause: the sequencer's cells at transistor level have internal nodes that float between
edges, and the solver could not settle them at a clock edge.

Fix: every node gets 1 TOhm to ground (`rshunt`) and the whole-circuit transients take at
most 10 ns a step. A 60 us wake run then takes about 185 s of CPU at tt.
