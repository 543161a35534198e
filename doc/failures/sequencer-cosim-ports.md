# sequencer: d_cosim bit order and undefined start-up state

## What failed

In the first d_cosim netlist clk drove en, rst appeared on comp_en, and after en rose every output stayed undefined.

## Cause

d_cosim hands the first node of an XSPICE vector to the most significant bit of the Verilog vector, and the wrapper had the bits the other way round. Icarus starts every flop at X, and an en held low from time zero gives no negedge to reset them.

## Fix

The wrapper lists its bits in the order of the XSPICE vectors, and it holds en low for 1 ps at time zero, as a supply ramp would. The digital outputs are still 0 at the operating point, so rst and park read low for the first nanosecond of a transient. Benches that start in power-down are not affected.
