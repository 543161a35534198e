# sequencer: outputs unknown with en low from time zero (bench fixed, RTL unchanged)

## What failed

With en initialised low in its declaration (`logic en = 1'b0`), the reset test of benches/sequencer_tb.sv read unknown_outputs = 4. rst, comp_en, park and ready were still X after the first clock, and the first wake-up never reached ready. Every output was known after the first fall of en.

## Cause

The RTL writes the asynchronous reset as an edge (`negedge en`), the usual idiom. Icarus starts every flop at X, and a declaration's initial value makes no event, so no flop is reset. The gated clock is stopped while en is low, so nothing else clears them. The kit's flops reset on the level of their reset pin, so the synthesised netlist does not show this.

## Fix

The bench leaves en at X and drives it low at time zero with a nonblocking assignment, as a supply ramp would. That assignment lands after every process waits on its event, so the reset does not depend on the order in which Icarus starts the processes. A blocking assignment at time zero also reached the flops in this Icarus build (13.0), and the d_cosim wrapper relies on that. The RTL is unchanged.

Figures are from the model (model/tekra.sv at its default parameters) in Icarus 13.0, with the bench's first line changed by hand for the failing run. `tclsh benches/sequencer.tcl` on the committed bench gives unknown_outputs = 0.
