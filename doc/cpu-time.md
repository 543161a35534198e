# CPU time of the sign-off

Each ngspice run is one thread. The table gives the wall time of every run of the clean-clone
`.ci/run` on 2026-12-20, read from the times of its files, on 8 cores shared by 8 sign-off runs
and, for most of the run, 1 to 4 other simulations. The CPU column comes from single runs timed
with `/usr/bin/time` during the same day, on the same netlists unless noted.

| Bench | Runs | Wall time per run (s) | Sum (s) | CPU time of one run (s) |
|---|---|---|---|---|
| control | 12 (6 corners and inputs, 4 tt samples, 2 fast samples) | 1768 to 2299 | 23389 | 1586 (tt, 0.9 FS DC, before the divider change) |
| dc | 5 (tt) | 2333 to 2607 | 12244 | 2277 (tt, -0.9 FS, before the divider change) |
| halfscale | 3 | 2161 to 2451 | 6881 | |
| converting | 1 (tt) | 707 | 707 | 497 (tt, before the divider change) |
| wakeup | 3 | 384 to 390 (slow found no operating point) | 848 | 358 to 363 (start from power-on, each corner) |
| powerdown | 1 (fast) | 49 | 49 | |
| offset | 48 (16 samples at each corner) | 23 to 29 | 1235 | |
| ota_loop, ota_cm, gmc_cm, follower, noise | 15 | 0 to 2 | 17 | |
| swapped_dac_decision fault | 3 (wakeup) | about 390 | | |

The whole `.ci/run` took 118 minutes of wall time and 38560 CPU-s, of which the spec check took 111 minutes and the fault run 6 minutes.
The runs arrive in three waves of eight: the twelve control runs and converting, then dc and the
rest of control, then halfscale and the two fast samples of the project row, which start last.
Without the other simulations a long run takes about 1600 s, so we expect about 95 minutes for
the whole check alone. Both are over the 60 minutes aimed at.

The largest single cost is the device evaluation of PSP and r3_cmc through OSDI, about 250
accepted time points per clock period, most of them at the four clock corners. The gate-level
sequencer would double each long run (more than 2300 CPU-s for 40 us at slow), so the long
benches keep it in d_cosim. The serpentine resistors took the rppd count from 85 to 38.
