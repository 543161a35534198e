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

## Step control at the clock edges

The stop at 155.1 us had its breakpoints in place, so we traced every rejected step of a 7 us
control run at tt (0.9 full scale DC) in the rebuilt ngspice. After wake-up all 833 rejections
were truncation-error rejections and none came from Newton. 529 fell in the first 1.5 ns of a
rising edge and 269 in the first 2 ns of a falling one. At the start of every rise the first step
(100 ps, backward Euler after the breakpoint) was rejected with a new step of 0.12 ps, because the
clock current into the pin's 50 fF jumps at the corner of the ramp. The step then doubles back
up and reaches 0.1 to 0.3 ns just as the clock crosses the tail threshold and both comparators
start to decide, 0.25 to 0.45 ns into the rise. That is the 0.28 ns step on which Newton
diverged at 155.1 us. The offset bench also stopped 0.3 ns into a rise at one crossed corner
(sf, 1.08 V, -40 C, sample 2, at 17.35 us).

Two changes follow from this, both measured on the same 7 us deck with the installed ngspice.
The Newton iterations set the CPU time, which also depends on the load of the machine.

| Clock edges, method | Newton iterations | Accepted steps | Rejected steps |
|---|---|---|---|
| 1 ns ramp, gear | 25769 | 6132 | 1888 |
| 1 ns ramp in four straight segments, gear | 25323 | 6401 | 1595 |
| 1 ns ramp, trapezoidal | 20208 | 4661 | 1419 |
| four segments, trapezoidal | 20284 | 5070 | 1173 |
| four segments, trapezoidal with xmu 0.49 | 20175 | 5037 | 1174 |
| 1 ns ramp into an sg13g2_buf_2 driving the pin, gear | 32527 | 7329 | 2501 |
| 1 ns ramp into an sg13g2_buf_4 driving the pin, gear | 33651 | 7593 | 2732 |

The peaks of x1 and x2 agreed within 0.15 mV in every row. A kit buffer in front of the pin gives
sharper edges, which cost more steps, so the clock keeps its 100 Ohm and 50 fF. Pure trapezoidal
integration left the branch currents of the bias bench alternating by 3.5 % from one step to the
next at slow (start-up read 5.5 us instead of 0.56 us). An xmu of 0.49 damps that ringing and
costs no more iterations.

## Fix

- The bench clock is a PWL source with every corner written out (benches/clock.tcl writes it at
  build). A PWL source finds its next corner without folding, so every edge has its breakpoints.
  The clock still reaches the pin through 100 Ohm and 50 fF.
- Each 1 ns edge is written as four straight segments. Their inner points lie on the ramp, so
  they add breakpoints without a kink, and the step is held to a tenth of a segment (25 ps) while
  the comparators start to decide.
- The sign-off integrates with the trapezoidal method (xmu 0.49) instead of gear. Its error
  constant is smaller, so it takes fewer steps through the same edges at the same reltol.
- The adc_bridge in front of the cosimulated sequencer has one threshold at mid-supply.
- Every long run is a single attempt at the sign-off tolerances, and a run whose data end before
  its stop time fails. Nothing is repeated and ngspice's messages go to the log unchanged.

These runs of `signoff sim` (8 to 10 runs sharing 8 cores) show the effect on the runs that
stopped.

| Run | Before | Segmented edges, gear | Segmented edges, trapezoidal, xmu 0.5 |
|---|---|---|---|
| control, slow, 0.9 FS DC, 156 us | stopped at 155.1 us | runs, 0.1749 and 0.1747 V, 1544 CPU-s | runs, 0.1746 and 0.1731 V, 1248 CPU-s |
| offset, sf, 1.08 V, -40 C, 6 samples | sample 2 stopped at 17.35 us | runs, -20.37 mV at 3 sigma | runs, -20.37 mV at 3 sigma |
| control, tt, 0.9 FS DC, 156 us | 0.2224 and 0.2129 V, 1586 CPU-s alone | not run | 0.2223 and 0.2127 V, 1202 CPU-s |
| dc, tt, -0.9 FS | 0.04714 % | not run | 0.04714 %, 1290 CPU-s |
| wakeup, slow, gate level | 3.976 us, about 360 CPU-s | not run | 3.976 us, 245 CPU-s |

With xmu 0.49 and the divider pulled down in power-down (doc/failures/wakeup-operating-point.md),
the control run at slow and 0.9 full scale DC read 0.1749 and 0.1780 V in 1155 CPU-s. The
figures of the sign-off itself are in the README.

Items 2 and 3 are in the simulator and cannot be mended here, so a diverged Newton step can
still stop a run. The segmented edges remove the large step at the decision, which is where
every stop traced so far began. Long runs keep the sequencer in d_cosim, since the gate-level
netlist doubles their cost.
