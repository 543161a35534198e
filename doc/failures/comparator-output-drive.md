# comparator: slow output after the output gate was removed

## What failed

The NOR set-reset latch now drives q and qb directly, with no output gate behind it. With the latch PMOS pairs at 1 um and 30 fF on each output (the dacr pull-down gate, its inverter and the wire), the delay from the rising clk edge to q at 1 mV overdrive was 0.82 ns at tt, against 0.74 ns for the previous comparator in the same testbench.

## Cause

The output load now sits inside the latch loop, and q rises through two 1 um PMOS in series.

## Fix

The series PMOS of both NOR gates are 2 um wide. The delay at tt fell to 0.77 ns in the same testbench.
