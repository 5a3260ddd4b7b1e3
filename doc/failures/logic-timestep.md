# Time step at clock edges in the whole-circuit runs

The first wake runs on the schematic stopped at a clock edge with "timestep too small" (at the node vref, and
with looser tolerances at the node clk). Later, after the divider hold went in, the ss_cold
wake run stopped again at the clock edge at 17.5 us, at the node clk, with trapezoidal steps.

Cause: the sequencer's cells at transistor level have internal nodes that float between
edges, and the solver could not settle them at a clock edge. With trapezoidal steps the stiff
node of the clock source (1 kOhm into 100 fF, 0.1 ns) rang from step to step.

Fix: every node gets 1 TOhm to ground (`rshunt`) and the whole-circuit transients take at
most 10 ns a step. The wake and pd benches keep the configuration's gear steps, with a
truncation tolerance of 1, 50 iterations a step and absolute tolerances of 0.1 nA and 10 uV,
and the clock pin carries 1 pF for its wire and its driver's output; with the 1 kOhm source
that is a 1 ns time constant under the source's 5 ns edge. Two trials at ss_cold on the same deck: gear with
the tighter step control alone passed, and trapezoidal steps with the 1 pF clock load alone
passed; both changes are kept. A 60 us wake run takes about 200 s of CPU at ss_cold (202 s of user time for
`signoff sim signoff/notaf_ldo.toml wake --corner ss_cold` on the schematic, 2026-12-25).

The whole-circuit benches have since moved to the logic view of the sequencer
(whole-circuit-run-time.md). The pd bench's half without VDDD keeps the cells, with no clock.
The wake, por and pd decks keep these solver options. Wake and por keep their steps of at most
10 and 20 ns, and pd now takes up to 50 ns.
