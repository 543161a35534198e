# ota: outputs stick near vdd after enable (open at slow)

## What fails

The sequencer needs the x1 common mode within 30 mV of vcm1 no later than 1.5 us after en, with rst high and the input at plus or minus 0.9 full scale. With the bias block driving ib and rst high until 3.25 us, the first OTA kept x1 near vdd through the whole reset window at every corner (1.19 V at tt, 1.07 V at slow, 1.31 V at fast).

## Cause

- In power-down the fixed-load gate (pb) was clamped to vdd. At enable it had to fall about 0.6 V with 2 uA into roughly 9 pF of load gates, which takes about 2 us. Meanwhile the tail pulled the first-stage outputs down, so the output devices drove x1 to vdd.
- The input current in reset unbalanced the first stage at slow (ota-reset-imbalance.md).
- The CMFB had almost no range to pull the outputs down (ota-cmfb-range.md).

## Fix

- pb is left free in power-down. A boost sinks 16 uA from pb at enable and turns itself off when a small PMOS replica on pb draws more than a 1 uA sink. The boost is held off in power-down, so it draws no current there.
- The virtual-ground reset gate in int1_rc is 10 um per half.
- The CMFB loads and diodes are wider and shorter, with less degeneration.

The start-up run is int1 with the bias block, 0.3 pF on each x1 node, en rising at 1 us, rst high until 3.25 us, the input through 2 kOhm per side, and dp = dn = vcm, tp = tn = 0.4 V. The time is the last moment the x1 common mode is more than 30 mV from vcm1 before rst falls, measured from en.

| Corner | +0.9 full scale | -0.9 full scale | Peak common mode |
|---|---|---|---|
| tt | 1.46 us | 1.46 us | 0.83 V |
| slow | 1.58 us | 1.58 us | 0.79 V |
| fast | 1.40 us | 1.40 us | 0.89 V |

After rst falls, x1 integrates at 0.37 V/us (tt), 0.31 V/us (slow) and 0.44 V/us (fast) with the DACs parked, with the sign of the input.

## Still open

- Slow misses the 1.5 us limit by about 80 ns. The outputs only start to rise 0.7 us after en, because pb is still settling. The boost ends with pb about 0.13 V above its final value at slow, and the rest takes about 0.6 us at 2 uA. A replica one quarter as wide made the boost end later, but at fast it never turned off and held x1 at vss.
- The outputs then rise at the Miller slew rate, and C1 lifts the virtual grounds with them. The common mode overshoots by about 0.11 V at slow before the CMFB brings it back.

## Next steps

- End the boost from a replica that tracks the final pb more closely over corners, or precharge pb to a diode level in power-down without a static path.
