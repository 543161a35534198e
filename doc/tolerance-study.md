# Tolerance study of the long benches

The long benches (control, dc, halfscale) run at the sign-off tolerances of `signoff/tekra.toml`:
gear integration, reltol 1e-4, the default trtol of 7 and the default chgtol of 1e-14 C. Each
figure must move by less than a tenth of its margin when reltol and trtol are halved. The tighter
runs also take chgtol down to 1e-16 C, below the charge of a latch node, so that they bound the
step through every comparator decision (`benches/tolerance.toml`).

Both columns come from the schematic at tt. The sign-off column is the clean-clone run of
`.ci/run` on 2026-12-20, and the tight column is `signoff sim benches/tolerance.toml BENCH
--corner tt`, the same command that `make tolerance` runs.

| Bench, figure | Limit | Sign-off tolerances | Reltol 5e-5, trtol 3.5, chgtol 1e-16 | Move | Tenth of the margin |
|---|---|---|---|---|---|
| control at 0.9 FS DC, state_peak_v (x1, x2) | at most 0.4 V | 0.2224, 0.2129 V | not finished | | 0.018 V |
| dc at -0.9 FS, error_pct_fs | at most 0.3 % | 0.04714 % | not finished | | 0.025 % |
| halfscale, error_pct_fs | at most 0.3 % | 0.02389 % | not finished | | 0.028 % |

No tight run has finished yet, so the study is open and listed in `signoff/pending`. The first
tight runs of all three benches, started beside a whole sign-off on the same 8 cores, reached the
bench's 100-minute limit at about 3400 CPU-s each. The second control run had used 4480 CPU-s,
2.8 times the 1586 CPU-s of a sign-off control run, when it was stopped for lack of time, and the
second dc and halfscale runs were stopped earlier to leave the cores to the sign-off.
