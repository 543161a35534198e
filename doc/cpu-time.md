# CPU time of the sign-off

Each ngspice run is one thread. The table gives the wall time of every run of the clean-clone
`.ci/run` on 2026-12-20, read from the times of its files. Eight runs shared the 8 cores and
nothing else ran on the machine, so a long run's wall time is close to its CPU time. The last
column comes from single runs of `signoff sim` timed with `/usr/bin/time` on the same netlists,
with 6 to 10 simulations sharing the cores.

| Bench | Runs | Wall time per run (s) | Sum (s) | CPU time of one run (s) |
|---|---|---|---|---|
| control | 12 (6 corners and inputs, 4 tt samples, 2 fast samples) | 1129 to 1309 | 14515 | 1155 (slow, 0.9 FS DC) |
| dc | 5 (tt) | 1164 to 1406 | 6339 | |
| halfscale | 3 | 1242 to 1730 | 4361 | |
| converting | 1 (tt) | 378 | 378 | |
| wakeup | 3 | 218 to 227 | 672 | |
| powerdown | 1 (fast) | 46 | 46 | |
| offset | 48 (16 samples at each corner) | 14 to 26 | 947 | |
| ota_loop, ota_cm, gmc_cm, follower, noise | 15 | 0 to 1 | 11 | |
| swapped_dac_decision fault | 3 (wakeup) | about 240 | | |

The whole `.ci/run` took 4431 s (74 minutes) of wall time and 27949 CPU-s, of which the spec
check took 4136 s and the fault run 242 s. That is over the 60 minutes aimed at. The runs arrive
in three waves of eight, and the third is the longest: the slow halfscale run and the two fast
samples of the project row start after 2200 to 2800 s and end at 4017 to 4135 s.

Against the sign-off before (gear integration, one-segment clock edges, 118 minutes while
sharing the cores with other simulations) a long run needs about a quarter less CPU time. The
control run at tt and 0.9 full scale DC took 1586 CPU-s alone before and 1202 CPU-s with the
cores shared after. The
remaining cost is the device evaluation of PSP through OSDI at about 250 accepted time points
per clock period, most of them in the first 1.5 ns of each clock edge, where the comparators
decide. The gate-level sequencer would double each long run, so the long benches keep it in
d_cosim.

## Model, sequencer and flow benches

These benches came after the clean-clone run above. The clean-clone `.ci/run` of commit 9ee804f
(2026-12-21, nothing else on the machine) took 5189 s (86.5 minutes) of wall time and 33391
CPU-s, of which the spec check took 4665 s and the fault run 377 s. The table gives each new
run's wall time there, read from the times of its files, and the CPU time (user plus system) of
single `signoff sim ... --samples 0` runs timed with `/usr/bin/time` while six simulations shared
the 8 cores.

| Bench | CI wall, tt / slow / fast (s) | CPU of one sim run, tt / slow / fast (s) | Note |
|---|---|---|---|
| sndr | 236 / 487 / 208 | 257 / 614 / 231 (8 samples); 210 / 464 / 194 (16 samples, four simulations sharing) | fit, block runs for the model, two Verilator builds and runs of 65,536 periods; the fit's trim sweep alone takes about 330 s at slow |
| halfscale | 1670 / 1872 / 1519 | 1920 / 2272 / 1801 | as before, plus about 100 s of block runs and one model run |
| sequencer | 2 | 2 | Icarus |
| sequencer_flow | 119 | 111 | stock OpenROAD flow on one core, KLayout check and two timing sessions |

The halfscale run at slow was the longest of the CI run. The planted fault double_rdac_units
reruns sndr at every corner in the fault check. After that CI run the sndr bench moved from 8 to
16 offset samples (about 40 s more a corner) and halfscale dropped its 8 samples, which its
noiseless model run never used.
