# Model bench: the logic view's path in a folder with capitals

`bash .ci/run` on a clean clone in a folder from `mktemp -d` (`/tmp/tmp.svb0qRvRgq`, commit
69f2beb, two cores) failed the rows model_wake, model_pgood_ramp and model_undershoot at every
corner. The model bench wrote the logic view with the absolute path of the compiled RTL, and
ngspice folds the case of d_cosim's sim_args, so Icarus looked for
`/tmp/tmp.svb0qrvrgq/main/build/seq/ldo_seq.vvp`, which does not exist. d_cosim then ran with no
ports ("mismatched XSPICE/co-simulator input counts: 5/0"), the sequencer never started, VOUT
stayed at 64 uV, and the bench stopped at its first PGOOD crossing. Every other run of that CI
passed, because the sign-off tool links the compiled RTL into each run folder under a short
relative name. The earlier CI runs used folders without capitals.

Fix: the model bench copies `build/seq/ldo_seq.vvp` into its run folder and names it
`./ldo_seq.vvp`, and it fails if `spice/ldo_top_logic.sp` no longer names the path it replaces.
`signoff sim signoff/notaf_ldo.toml model --corner tt` in a clone at `/tmp/CapTest_Run/main`
then gave the figures of the runs without capitals (model_wake 0.470 %, model_pgood_ramp
0.027 %, model_undershoot 1.71 %) in 91 s.
