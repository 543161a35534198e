# Whole circuit: timestep too small at clock edges (fixed)

## What failed

Whole-circuit transients stopped with "Timestep too small" at a clock edge, once after 36 us of
conversion and once during wake-up. The node named was the bench's own clock buffer
(sg13g2_buf_4), the bare clk pin after that buffer was replaced by a resistor, or the clock
gate inside a comparator. The comparator offset bench lost one or two of 16 samples at the fast
corner the same way.

## Cause

The PSP devices on a node with only a few femtofarads give a truncation error that does not
shrink with the step, so ngspice keeps halving the step at that edge. Raising the iteration
limit (itl4) did not help, and a looser charge tolerance (chgtol) moved the offset result, so
neither was kept.

## Fix

- Every node has a 1 TOhm shunt (`rshunt=1e12` in the sign-off options). All 16 fast offset
  samples then ran, with the same figures as the samples that ran before.
- The bench drives clk and en through 100 Ohm and 50 fF, as a real driver would, instead of a
  kit buffer. The wake-up run at tt then ran to the end at both input signs.
