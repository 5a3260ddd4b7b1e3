# Operating point of the whole core

With ldo_pgood in the core, ngspice's operating point failed or settled in a wrong state: the
dc bench read VOUT of 0.4 mV or NaN at some loads, and the psrr bench read 87 dB because VOUT
sat in power-down (schematic, working runs whose output was not kept).

Cause: the level-shifter latches and the comparator's self-steered hysteresis are bistable
loops, and gmin and source stepping cannot choose a state. With a current-source load,
ngspice's transient fallback ramps the load before the regulator is up and drives VOUT
negative.

Fix: the op-based benches (dc, loop, psrr, step) load VOUT with resistors sized for each load
current at 1.2 V and give the bistable nodes a start point in `benches/nodeset.inc`. Every
node also gets 1 TOhm to ground (`rshunt`), which is negligible against the 100 nA currents of
the design. The iq bench and the whole-circuit benches start from zero supplies, so they need
no start point, and the wake bench shows that the circuit reaches the enabled state itself.

Still open: in the run of `signoff run signoff/notaf_ldo.toml` that the datasheet gives
(schematic, ended 2026-12-25 13:46 UTC), and in the run before it, 9 of
the dc bench's 600 operating points (one in each of nine of its 150 runs, at ff_cold, ss_cold
and tt, at the 200 uA, 1 mA or 2 mA load) converged only by ngspice's transient fallback after
gmin and source stepping failed, and the sign-off tool notes that a node may then float or be
unsettled. Read from those nine logs: in each run VOUT falls steadily with load over all four
loads (for example 1.2009, 1.1983, 1.1946 and 1.1915 V at tt, 3.3 V, sample 1, where the
200 uA point took the fallback), so no figure of the row stands out as a wrong state. Which
node defeats the stepping was not looked into.

## Held reference of the comparator

Once the comparator held its reference, one of 150 operating points of the dc bench failed (tt,
3.6 V, sample 9, the second load after `alterparam`): gmin stepping, source stepping and the
transient operating point all stopped, the last on node vref (`signoff run
signoff/notaf_ldo.toml` on commit cbb89a5). With the hold switch open the held node has only
1 TOhm of shunt to pull it anywhere. Node sets of 1.0 V on the held node and its filter, beside
the comparator's other start values in benches/nodeset.inc, made all four operating points of
that sample converge in a hand run of the same deck.
