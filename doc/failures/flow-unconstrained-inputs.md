# Unconstrained synchroniser inputs in the flow's timing

The first SDC of the routed sequencer bounded the asynchronous inputs and the outputs with
`set_max_delay` alone and set no input or output delay. The flow routed clean and every slack
was met, but `check_setup` in a session on the routed database listed the D pins of the two
synchronisers' first registers as unconstrained endpoints, and warned about every input and
output without a delay.

Cause: OpenSTA starts a clocked path only at a port with an input delay. The bound still
applied to those paths, as `report_checks` showed, but `check_setup` looks for clocked
paths and did not count it.

Fix: every input and output gets a delay of 0 against clk. The max delay replaces the clock's
setup and recovery checks on those paths, so the bound is unchanged (10 ns, with no hold or
removal check), and `check_setup` is clean. The corner timing report now begins with its
output.
