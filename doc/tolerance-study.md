# Tolerance study of the long benches

The long benches (control, dc, halfscale) run at the sign-off tolerances of `signoff/tekra.toml`:
trapezoidal integration with an xmu of 0.49, reltol 1e-4, the default trtol of 7 and the default
chgtol of 1e-14 C. Each figure must move by less than a tenth of its margin when reltol and trtol
are halved. The tight runs (`benches/tolerance.toml`) also take chgtol down to 1e-16 C, below
the charge of a latch node, so that they bound the step through every comparator decision.
Two earlier sets of tight runs at the same tolerances are kept as further columns: one with
undamped trapezoidal steps (xmu 0.5), and one with gear integration and one-segment clock edges,
the sign-off settings before the change recorded in `doc/failures/simulation-timestep.md`.

Every figure comes from the schematic at tt. The sign-off column is the clean-clone run of
`.ci/run` on 2026-12-20. The tight columns are `signoff sim benches/tolerance.toml BENCH --corner
tt`, the command that `make tolerance` runs. The tight run at the sign-off method used the
committed netlists. The two earlier sets ran before the divider was pulled to vss in power-down,
which is off while the converter runs.

| Bench, figure | Limit | Sign-off | Tight | Tight, xmu 0.5 | Tight, gear | Largest move | Tenth of the margin |
|---|---|---|---|---|---|---|---|
| control at 0.9 FS DC, state_peak_v (x1, x2) | at most 0.4 V | 0.22244, 0.21028 V | 0.22240, 0.21019 V | 0.22223, 0.21262 V | 0.22227, 0.21264 V | 0.0024 V | 0.018 V |
| dc at -0.9 FS, error_pct_fs | at most 0.3 % | 0.04714 % | 0.04714 % | 0.04714 % | 0.04714 % | below 0.00001 % | 0.025 % |
| halfscale, error_pct_fs | at most 0.3 % | 0.02389 % | 0.0239 % | 0.01865 % | 0.01865 % | 0.0052 % | 0.028 % |

Against the tight run at the sign-off method every figure moved by less than 0.0001 V or
0.0001 %, and against the other two by less than a fifth of the allowed move. The tight runs at
the sign-off method took 3170 to 3405 CPU-s each, about 2.8 times a sign-off run, with 3
simulations on 8 cores. The undamped ones took 2911 to 3102 CPU-s and the gear ones 4131 to 4445
CPU-s, both with 6 to 10 simulations sharing the cores.
