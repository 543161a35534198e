# comparator: 16 mV hysteresis from the set-reset latch

## What failed

With the StrongARM outputs driving a NAND set-reset latch directly, the offset bench flipped q up at +16 mV and down at -16 mV at tt. A step from +50 mV to -5 mV kept q high.

## Cause

Both StrongARM outputs fall by several hundred millivolts before the PMOS pair regenerates. On the side that lost the last decision, that drop already starts to flip its NAND, whose output then couples back through the gate-drain capacitance and holds that side up. The previous decision is favoured.

## Fix

An inverter buffers each StrongARM output, and the set-reset latch is made of NOR gates. Both inverters see the same state during the common-mode drop, so the load no longer depends on the last decision. q now flips up at +1.2 mV and down at -1.2 mV at tt, with a ramp step of 3 mV.
