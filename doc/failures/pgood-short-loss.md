# PGOOD back high before the confirmation after a short CMP loss

The first form of the confirmation clear changed only the good register, so that a loss of the
synchronised CMP cleared it, and left PGOOD as active AND good AND CMP. On a scratch copy of the
RTL the sequencer bench dropped CMP in GOOD for one clock sample with the clock running. PGOOD
fell at once but was high again 10 ns after CMP returned and at the first edge after that, fell
at the second edge and rose again at the fourth (checks loss_1_pgood_low_as_cmp_returns and
loss_1_pgood_back_not_at_edge_1 failed in `tclsh scripts/seqbench.tcl -rtl COPY`, 2026-12-26).

Cause: the loss reaches good only through both synchroniser stages and the good register, two
edges after the first edge that samples it. A loss that ends within those two edges found good
still set, so PGOOD followed CMP back high and fell again when good cleared, a second pulse.

Fix: PGOOD is also ANDed with both synchroniser stages. compare_meta holds it low from the first
edge that samples the loss, compare_sync from the second, and good until the confirmation. A loss
that no edge samples still gives a PGOOD low pulse of its own length. The bench keeps a loss of
one sample and one of three, each checked at every edge until PGOOD returns.
