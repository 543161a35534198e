# sequencer: ready one edge early

## What failed

The first RTL raised ready on the 15th rising clock edge after en, that is 14 periods plus the phase between en and the first edge.

## Cause

The wake-up budget counts 15 periods after the first edge (3.75 us plus up to one period). Each event compared the counter one step too early.

## Fix

The events compare the counter, before its increment, with SETTLE, SETTLE + 1 and SETTLE + 1 + CONTROL. ready now rises on the 16th edge, 3.85 us after en when en leads the first edge by 50 ns.
