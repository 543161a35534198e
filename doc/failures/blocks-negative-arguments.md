# Blocks: negative offsets taken for options (fixed)

## What failed

`python3 -m tekra spread` stopped with "unrecognized arguments: -2.94886E-07 -0.00252308 ..."
when the blocks bench passed it the eight sample offsets.

## Cause

argparse treats an argument that starts with a dash as an option unless it looks like a plain
negative number. ngspice prints small values in exponent form (-2.94886E-07), which argparse
does not take for a number.

## Fix

The bench passes the values after `--`, and a test feeds the command a negative value in
exponent form.
