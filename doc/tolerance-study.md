# Tolerance study of the long benches

The long benches (control, dc, halfscale) run at the sign-off tolerances of `signoff/tekra.toml`:
trapezoidal integration with an xmu of 0.49, reltol 1e-4, trtol 7 and the default chgtol of
1e-14 C. These decks hold the sequencer's d_cosim bridges, and ngspice lowers trtol to 1 in any
deck with an XSPICE device ("Reducing trtol to 1 for xspice 'A' devices" in the log) unless
`xtrtol` is set. The sign-off sets `xtrtol=7` in its start-up lines, so the long benches now
integrate at the same trtol of 7 as every other deck. Before that they ran at trtol 1 while this
note said 7.

## trtol 1 against trtol 7

`make trtol` runs the long benches at every corner with both step controls: the sign-off
configuration (trtol 7) and `benches/trtol1.toml` (the same settings without `xtrtol`, so trtol
1). Each figure must move by less than a tenth of its margin, and the sequencer's ready time must
not move. Every figure comes from the schematic of commit d4f2da5, the design signed off before
the power-down, CMFB and gmc changes, run with `signoff sim ... --samples 0` while 4 to 6
simulations shared the 8 cores. The trtol 1 column reproduces that commit's CI figures.

| Bench, corner | Limit | trtol 1 | trtol 7 | Largest move | Tenth of the margin |
|---|---|---|---|---|---|
| control, tt, 0.9 FS DC (x1, x2) | at most 0.4 V | 0.22244, 0.21028 V | 0.22253, 0.21054 V | 0.00026 V | 0.018 V |
| control, tt, 20 kHz | at most 0.4 V | 0.21942, 0.21255 V | 0.21953, 0.21292 V | 0.00037 V | 0.018 V |
| control, slow, 0.9 FS DC | at most 0.4 V | 0.17489, 0.17797 V | 0.17486, 0.17855 V | 0.00058 V | 0.022 V |
| control, slow, 20 kHz | at most 0.4 V | 0.17216, 0.16823 V | 0.17211, 0.16718 V | 0.00105 V | 0.023 V |
| control, fast, 0.9 FS DC | at most 0.4 V | 0.28748, 0.26478 V | 0.28741, 0.26583 V | 0.00105 V | 0.011 V |
| control, fast, 20 kHz | at most 0.4 V | 0.27337, 0.23255 V | 0.27327, 0.23212 V | 0.00043 V | 0.013 V |
| ready_us in every control run | 3.75 to 4.0 us | 3.9767 to 3.9768 us | 3.9767 to 3.9768 us | 0.00001 us | 0.002 us |
| halfscale, tt, error_pct_fs | at most 0.3 % | 0.02389 % | 0.025 % | 0.0011 % | 0.028 % |
| halfscale, slow | at most 0.3 % | 0.02781 % | 0.03253 % | 0.0047 % | 0.027 % |
| halfscale, fast | at most 0.3 % | 0.0285 % | 0.0285 % | below 0.0001 % | 0.027 % |
| halfscale, model_gap_pct_fs, tt / slow / fast | at most 0.3 % | 0.01108, 0.03432, 0.0097 % | 0.01208, 0.03932, 0.0097 % | 0.0050 % | 0.026 % |
| dc at -0.9 FS, tt, error_pct_fs | at most 0.3 % | 0.04714 % | 0.0407 % | 0.0064 % | 0.025 % |

Every figure moved by less than a tenth of its margin and ready did not move, so the sign-off
runs the long benches at trtol 7. The CPU time of a run fell by about a third:

| Bench, corner | trtol 1 (CPU-s) | trtol 7 (CPU-s) |
|---|---|---|
| control, tt, DC / 20 kHz | 1590 / 1802 | 860 / 1002 |
| control, slow, DC / 20 kHz | 1681 / 1697 | 1028 / 1006 |
| control, fast, DC / 20 kHz | 1527 / 1282 | 1014 / 983 |
| halfscale, tt / slow / fast | 1958 / 2388 / 1832 | 1234 / 1633 / 1074 |
| dc at -0.9 FS, tt | 1461 | 1064 |

## Tight tolerances

`make tolerance` runs the long benches at tt at half reltol and half trtol (`benches/tolerance.toml`,
which sets `xtrtol=3.5` so that the halved trtol holds in these decks), with chgtol down to
1e-16 C, below the charge of a latch node, so that they bound the step through every comparator
decision. The runs below were made before `xtrtol` was known, so ngspice ran them at trtol 1 as
well as the sign-off runs they are set against: they halved reltol and chgtol and never moved
trtol. Two earlier sets are kept as further columns: one with undamped trapezoidal steps (xmu
0.5), and one with gear integration and one-segment clock edges, the sign-off settings before the
change recorded in `doc/failures/simulation-timestep.md`. The table has not been rerun with
`xtrtol=3.5`.

Every figure comes from the schematic at tt. The sign-off column is the clean-clone run of
`.ci/run` on 2026-12-20. The tight columns are `signoff sim benches/tolerance.toml BENCH --corner
tt`. The two earlier sets ran before the divider was pulled to vss in power-down, which is off
while the converter runs.

| Bench, figure | Limit | Sign-off | Tight | Tight, xmu 0.5 | Tight, gear | Largest move | Tenth of the margin |
|---|---|---|---|---|---|---|---|
| control at 0.9 FS DC, state_peak_v (x1, x2) | at most 0.4 V | 0.22244, 0.21028 V | 0.22240, 0.21019 V | 0.22223, 0.21262 V | 0.22227, 0.21264 V | 0.0024 V | 0.018 V |
| dc at -0.9 FS, error_pct_fs | at most 0.3 % | 0.04714 % | 0.04714 % | 0.04714 % | 0.04714 % | below 0.00001 % | 0.025 % |
| halfscale, error_pct_fs | at most 0.3 % | 0.02389 % | 0.0239 % | 0.01865 % | 0.01865 % | 0.0052 % | 0.028 % |

The tight runs at the sign-off method took 3170 to 3405 CPU-s each, about 2.8 times a sign-off
run at trtol 1, with 3 simulations on 8 cores.
