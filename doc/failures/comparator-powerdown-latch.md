# comparator: 59 uA each in power-down (fixed)

## What failed

The powerdown bench read 123.6 uA at the fast corner. A run with one supply source per block
put 59 uA in each comparator and less than 0.4 uA everywhere else.

## Cause

With en low the StrongARM outputs sat precharged, so both inputs of the NOR set-reset latch
were low and the latch held whatever it had. The operating point put the latch exactly at its
metastable point, where both NOR gates conduct, and nothing in power-down ever moved it.

## Fix

In the slimmer comparator two PMOS raise set and reset while en is low, which forces q and qb
low. Power-down current of one comparator is then 0.033 uA at the fast corner.
