# CPU time of the sign-off

Each ngspice run is one thread. The table gives the wall time of every run of the clean-clone
`.ci/run` of commit 96856d7 (2026-12-21), read from the times of the files in its run folders.
Eight runs shared the 8 cores and nothing else ran on the machine, so a run's wall time is close
to its CPU time. The long benches integrate at trtol 7 (`doc/tolerance-study.md`), which took
about a third off each of them against the trtol of 1 that ngspice had forced on them before.

| Bench | Runs | Wall time per run (s) | Sum (s) |
|---|---|---|---|
| control | 12 (6 corners and inputs, 4 tt samples, 2 fast samples) | 701 to 794 | 8917 |
| dc | 5 (tt) | 783 to 921 | 4233 |
| halfscale | 3 | 825 to 894 | 2575 |
| wakeup | 3 (three cases each) | 342 to 355 | 1043 |
| offset | 48 (16 samples at each corner) | 15 to 21 | 839 |
| sndr | 3 | 197 to 217 | 615 |
| converting | 1 (tt) | 346 | 346 |
| powerdown | 1 (fast, cold and after a burst) | 190 | 190 |
| sequencer_flow | 1 | 99 | 99 |
| ota_loop, ota_cm, ota_swing, gmc_cm, gmc_gm, follower, noise | 21 | 0 to 5 | 36 |
| sequencer | 1 | 1 | 1 |

The spec check took 2656 s and the fault check 880 s (wakeup at three corners for
swapped_dac_decision, sndr at three corners for double_rdac_units, and the sequencer bench).
The whole `.ci/run` took 3629 s (60.5 minutes) of wall time, and the run folders add up to about
18,900 CPU-s for the spec check. That is over the 30 minutes that the specification aims at, and
under the 95 minutes allowed to this work. The longest single run was dc at tt and 0 FS (921 s).
The control rows run first in the limits file, so the long runs fill the first two waves, and the
two fast mismatch samples of the project row stand first among the project's rows so that they
start before the 48 offset runs.

Against the clean-clone run of commit 9ee804f (86.5 minutes, trtol 1 in the long benches) the
spec check fell from 4665 s to 2656 s. The converter now evaluates 194 MOSFETs and 47 rppd
in every time step, against 193 and 38 before, 4 % more devices.

## Cost of the extraction

Magic's extraction gives every finger a device of its own, so its ota has 117 MOSFETs where the
schematic has 34 instances. `flow/extract.tcl` extracts both leaves again with Magic's parallel
merge (one device with m = N for the fingers of one transistor), keeps every wiring capacitor,
and writes the schematic's port order. The sign-off simulates that netlist through the
`extracted` key of `signoff/tekra.toml`. It holds 35 MOSFETs and 19 rppd in ota (2 rppd and
3 MOSFETs of them merged dummies) and 6 MOSFETs, 31 rppd and 8 MIM units in int1_rc.

A 20 us control run at fast and 0.9 full scale was timed three ways before the layout went into
the sign-off. Each line is one batch of runs started together, and the time is the ngspice time
that the bench prints (`control_wall_s`, one thread), which leaves out the extraction that
`signoff sim` makes first.

| Batch | Schematic | Merged extraction | Magic's extraction |
|---|---|---|---|
| 1 (three runs at once) | 68.2 s | 72.5 s (+6 %) | 99.2 s (+45 %) |
| 2 (three runs at once) | 91.4 s | 92.4 s (+1 %) | 116.9 s (+28 %) |

The state peaks moved by less than 7 mV between the three. Magic's own netlist grows the run by
more than the 10 % allowed to it, and the merged one does not, so the sign-off uses the merged
one. The ota and int1_rc configurations, whose one row is a short AC run, simulate Magic's own
extraction.

The long runs of a whole sign-off grew by more than the short runs foretold. In the clean-clone
`.ci/run` of 63af08b, the first with the layout keys (merged extraction, still at the
schematic's pre_layout of 1), eight runs shared the 8 cores as before:

| Bench | Runs | Wall time per run (s) | Sum (s) | Sum on the schematic, 96856d7 (s) |
|---|---|---|---|---|
| control | 12 | 837 to 1026 | 10909 | 8917 |
| dc | 5 | 998 to 1105 | 5295 | 4233 |
| halfscale | 3 | 1147 to 1241 | 3553 | 2575 |
| wakeup | 3 | 384 to 733 | 1509 | 1043 |
| offset | 48 | 17 to 32 | 1066 | 839 |
| sndr | 3 | 252 to 290 | 795 | 615 |
| converting | 1 | 406 | 406 | 346 |
| powerdown | 1 | 202 | 202 | 190 |

The spec check took 3470 s against 2656 s, the faults 910 s, and the whole run 4956 s (82.6
minutes). The schematic blocks (offset, sndr's block runs) grew too, so part of the growth is
the machine and not the extraction. The slow wakeup run stopped in that run (doc/failures/
layout-pre-layout.md), and its 733 s are the two cases that ran.

In the clean-clone run of 0556853 (pre_layout=0 in the merged netlists) the spec check took
3370 s: control 12 runs of 800 to 952 s, dc 5 runs of 1008 to 1200 s, halfscale 3 runs of 1130
to 1226 s, wakeup 3 runs of 425 to 435 s, offset 48 runs of 17 to 26 s and sndr 3 runs of 251
to 276 s.
