# Blocks: the comparator delay run took four CPU minutes (fixed)

## What failed

The first comparator delay run (both comparators with their DAC loads, five clock edges) used
`tran 10p 1.3u`, and ngspice held every step to 10 ps. It took 256 s of the 330 s that the
whole blocks bench used at tt.

## Cause

The print step of the transient also bounds its time step, so 10 ps gave 130,000 steps over
1.3 us, most of them between the edges where nothing moves.

## Fix

The run is shortened to three edges (0.8 us) with a 1 ns print step, and the clock is the
bench clock's PWL, whose edge segments cut the step where the latch decides. At tt on the
schematic the rising delay of comparator 1 then reads 677.8 ps against 684.0 ps at 10 ps and
683.2 ps at 20 ps, and the falling delay 506.5 ps against 513.8 ps. The delay is therefore
read about 1.3 % (7 ps) short, which is small against the 250 ns period. The run takes about
8 s.
