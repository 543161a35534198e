# Blocks: offset samples stopped at a comparator decision at slow (fixed)

## What failed

At slow (ss, 1.08 V, -40 C) two mismatch samples of the blocks bench's offset search stopped
with "Timestep too small ... trouble with node clk". Seed 4 stopped at 3.60144 us with a PULSE
clock, and seed 6 stopped at 1.35125 us with the bench clock's PWL edges, 0.25 ns after the end
of a rising edge, while the latch was deciding.

## Cause

It is the Newton divergence at a comparator decision that doc/failures/simulation-timestep.md
traces: the step grows back to a few hundred picoseconds just as the latch regenerates, and
the PSP devices in OSDI have no voltage limiting. The segmented clock edges hold the step only
during the 1 ns ramp, and at slow the decision comes about 1 ns after the ramp.

## Fix

The comparator decks include a source on a node of its own whose PWL corners are breakpoints
every 0.1 ns from 0.9 ns to 2.5 ns after each rising edge, so the step stays near 10 ps through
the decision. The failing seed 6 deck then runs (-9.06 mV) in 4.0 s. The search also stops
halving at 20 uV and reads the mean input over its last two periods, because a latch left with
a few microvolts of overdrive resolves slowly and spends many small steps.
