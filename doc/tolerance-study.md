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
@CONTROL@
| dc at -0.9 FS, error_pct_fs | at most 0.3 % | 0.04714 % | not finished | | 0.025 % |
| halfscale, error_pct_fs | at most 0.3 % | 0.02389 % | not finished | | 0.028 % |

The tight runs take about twice the CPU time of the sign-off runs (@CPU@). The first tight runs
of dc and halfscale, started beside a whole sign-off on the same 8 cores, reached the bench's
100-minute limit, and their second runs were stopped for lack of time. The study of those two
benches is therefore still open and listed in `signoff/pending`.
