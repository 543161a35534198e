# Whole circuit: timestep too small at clock edges (fixed)

## What failed

Long transients of the whole converter stopped with "Timestep too small" at the start of a
rising clock edge, with "cause unrecorded" when the sequencer ran in d_cosim and "trouble with
node clk" with its gate-level netlist. The control bench at slow with the 20 kHz input stopped at
13.35 us (d_cosim) and 8.6 us (gate level), both exactly at an edge. At reltol 1e-3 the
gate-level sequencer also changed state at the first time point after some clock edges, with no
message at all. Earlier runs repeated a stopped run at tighter tolerances, which made some runs
finish and hid the cause.

## Cause

We rebuilt ngspice 45 from its public sources with the same options as the installed one
(XSPICE, OSDI, predictor) and a few lines that print every rejected step, the node that failed
the convergence test and the largest Newton update. The rebuilt program stops at the same times
on the same decks. It is a diagnostic only and is not part of the project. Three things combine.

1. The PULSE source sets one breakpoint at a time. At an edge it folds the time into the period
   with `floor((t - td)/per)`, and at some edges the quotient rounds just below an integer. The
   source then takes the start of the edge for the end of the last period and asks for the start
   again, so the end of the rise never enters the breakpoint list. ngspice limits the first step
   after a breakpoint to a tenth of the gap to the next one, and with that gap missing the step
   was 2 ns (a tenth of tmax) in both stopped runs above. Printed at 8.6 us: the next breakpoints
   were 8.6 us and the end of the run, not 8.601 us.
2. A 2 ns step spans the whole rise, the comparator decision and the SR latch. The PSP model
   compiled for OSDI has no voltage limiting, and OSDI devices start Newton from the last
   solution, not from the predictor. The updates grew from 98 V on the comparator's set node to
   1e81 V within 17 iterations and then became NaN.
3. When a step is rejected, OSDI devices start the next attempt from the last iterate. After a
   NaN every retry is NaN as well, whatever its step, and the step is cut down to the minimum.
   The node in the message is only the last one that failed before the NaN.

The same divergence also occurs without a missing breakpoint, more rarely. The gate-level
sequencer alone at reltol 1e-3 stopped 0.3 ns into an edge after a 0.25 ns step, with the update
first running away on a floating node inside a flip-flop, and the whole circuit at slow stopped
0.68 ns into an edge after a 0.27 ns step, starting at the comparator's buffer foot. These steps
are set by the truncation error, which for the femtofarad nodes of the latches is governed by
chgtol (1e-14 C by default, about ten times their charge), so the latches do not limit the step.
The state changes at loose tolerance come from the same large steps: Newton at such a step can
land on either stable state of a latch.

| Deck | Setting | Result |
|---|---|---|
| sequencer alone, tt, reltol 1e-3 | PULSE clock | stops at 4.1003 us (0.25 ns step, no missing breakpoint) |
| sequencer alone, tt, reltol 1e-3 and 1e-4 | PWL clock | runs its 14 us |
| control, slow, 20 kHz, d_cosim, 40 us | PULSE clock, chgtol 1e-16 or trtol 1 | stops at 12.85 us and 13.35 us (missing breakpoint) |
| control, slow, 20 kHz, d_cosim, 40 us | PULSE clock, tmax 2 ns | runs, 646 CPU-s |
| control, slow, 20 kHz, d_cosim, 40 us | PWL clock | runs, 549 CPU-s |
| control, slow, 20 kHz, gate level, 40 us | PULSE clock | stops at 8.6 us (missing breakpoint) |
| control, slow, 20 kHz, gate level, 40 us | PWL clock | stops at 5.60068 us (0.27 ns step) |
| control, slow, 20 kHz, gate level, 40 us | PWL clock, chgtol 1e-16 | runs, 2340 CPU-s |
| control, tt, 0.9 FS DC, d_cosim, 156 us | PWL clock | runs, 1586 CPU-s |
| control, slow, 0.9 FS DC, d_cosim, 156 us (clean-clone sign-off) | PWL clock | stops at 155.1004 us (0.28 ns step, comparator decision) |
| control, tt, 0.9 FS DC, d_cosim, 156 us | PWL clock, chgtol 1e-16 | more than 2169 CPU-s (stopped by hand) |

The d_cosim runs also raised ready too early: the adc_bridge gave an unknown level between its
two thresholds, and Verilog takes both 0 to x and x to 1 as rising edges. The first run above
with the PWL clock peaked at 0.375 V because ready came before the states had settled, against
0.173 V with one threshold.

## Fix

- The bench clock is a PWL source with every corner written out (benches/clock.tcl writes it at
  build). A PWL source finds its next corner without folding, so every edge has its breakpoints.
  The clock still reaches the pin through 100 Ohm and 50 fF.
- The adc_bridge in front of the cosimulated sequencer has one threshold at mid-supply.
- Every long run is a single attempt at the sign-off tolerances, and a run whose data end before
  its stop time fails. Nothing is repeated and ngspice's messages go to the log unchanged.

Items 2 and 3 are in the simulator and cannot be mended here, so a diverged Newton step can still
stop a run. In the clean-clone sign-off one of the 20 long runs stopped this way: control at slow
and 0.9 full scale DC, at 155.1 us. The rebuilt ngspice shows the breakpoints of that edge in
place, the step growing from 12.5 ps to 0.28 ns along the rise, and Newton diverging on that
step from comparator 1's din and comparator 2's set node. The other 19 long runs finished, and the gate-level sequencer stops rarely enough for the short benches (wakeup,
converting, powerdown), which ran wherever they are judged. A chgtol of 1e-16, below the charge of a latch
node, made the gate-level run at slow finish, but it costs at least 37 % more CPU time in the
long runs, so the sign-off keeps the default for now and the tolerance study checks the figures
against a run with it. It is the next step for the stop at 155.1 us. Long runs keep the sequencer in d_cosim, since the gate-level netlist doubles their
cost.
