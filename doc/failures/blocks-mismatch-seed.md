# Blocks: every mismatch sample read the same offset (fixed)

## What failed

The first run of the blocks bench at tt gave exactly the same comparator offset, 4.96941 mV,
for all eight mismatch samples, so the sigma read zero.

## Cause

The mismatch header was the sign-off header with its model libraries switched to their
mismatch sections and a line `.option seed=K` added at the end. The sign-off header already
holds a seed in its own option line (`.option seed=1 method=trap ...`). ngspice keeps the
first seed it reads and only prints "Multiple 'option seed=val|random' found!", so every
sample ran with seed 1.

## Fix

The seed in the header's option line is replaced by the sample's seed, and a separate option
line is added only when the header holds none. At tt the eight samples now read from -10.21 mV
to 13.05 mV (schematic, `signoff sim signoff/tekra.toml blocks --corner tt --samples 0`).
