# comparator: timestep too small at the clock gate (open)

## What fails

Some mismatch samples of the offset bench stop with "Timestep too small" about 0.3 ns into a clock edge, always on the clock gate output (xdut.clkb), mostly at a falling clk edge where clkb rises.

| Bench setting | tt | slow | fast |
|---|---|---|---|
| clk through 1 kOhm | 16 of 16 ran | 16 of 16 ran | 15 of 16 ran (sample 15 stopped on clk) |
| clk from the source (bench as committed) | not run | not run | 14 of 16 ran (samples 4 and 7) |
| clk from the source, abstol 1e-10 | 16 of 16 ran | 14 of 16 ran (samples 3 and 4) | 15 of 16 ran (sample 5) |

Each run covers 84 clock periods, so a sample stops about once in a thousand edges at the corners.

## Cause

Not found yet. Every node voltage is smooth up to the stop, with clkb a few millivolts beyond a rail from the clock feedthrough, and small changes to the clock gate sizes, the solver step or the current tolerance make a failing sample pass and another one fail. It looks numerical (Newton on the PSP devices of the clock NAND while one of them has a drain-source voltage near zero), not a circuit fault.

## Next steps

- Try a clock gate without a series stack on clkb, and a larger clkg inverter input so that clkb moves more slowly.
- Try trtol and a minimum step in the bench, and check whether the whole-circuit runs, with two comparators over 600 periods, meet it at all.

## Later change

The clock gate was removed. clk now drives the tail and the precharge gates directly, and en opens a foot device under the tail. A first version returned the set and reset buffers to that foot, and tt sample 8 of the offset bench stopped the same way on the foot node (11.1 us, at a rising clk edge). The buffers now have their own small foot device, and all 16 samples ran at tt, slow and fast.
