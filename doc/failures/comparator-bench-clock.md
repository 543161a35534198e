# comparator: offset bench stops at a falling clock edge

## What failed

Two of the 16 mismatch samples of the offset bench at the fast corner stopped with "Timestep too small", each about 0.3 ns into a falling clock edge, on the clock gate output (xdut.clkb). With clk fed through 1 kOhm, another sample had stopped the same way on clk itself.

## Cause

Newton does not converge there within the 1 pA current tolerance, although every node voltage is smooth up to the stop. Small changes to the clock gate sizes or the solver step make the same samples pass, so this is numerical rather than a circuit fault.

## Fix

The bench drives clk straight from the pulse source and sets abstol to 1e-10 (100 pA), and both failing samples then ran to the end with offsets of +6.0 mV and -6.0 mV. The whole-circuit benches run two comparators for hundreds of periods, so they can meet the same stop at the fast corner with mismatch, and the same option is the first thing to try there.
