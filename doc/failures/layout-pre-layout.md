# layout: the merged extraction kept the schematic's pre_layout (fixed)

## What failed

The first clean-clone sign-off with the first integrator drawn stopped the wakeup bench at slow: its DC sweep of iref with en high, which sets the bias bands, failed gmin stepping, source stepping and the transient operating point ("trouble with node clk"). tt and fast passed. The same sweep with the schematic, or with the sign-off's own extraction of both leaves, converged.

## Cause

The kit's MOS subcircuits take `pre_layout`, 1 by default. At 1 the model adds the overlap capacitance and the gate length offset of the charge model that a drawn device gets from its extraction. The sign-off's extraction sets `pre_layout=0` on every transistor, but the merged netlist of `flow/extract.tcl` did not, so every transistor of ota and int1_rc carried both the extracted wiring and the model's estimate. At slow the changed charge terms were enough to send the Newton steps of that operating point astray.

## Fix

`flow/extract.tcl` appends `pre_layout=0` to every transistor of the merged netlists. The DC sweep of the failed run, rerun by hand with `pre_layout=0` added to the transistors of the two leaves and nothing else changed, converged without gmin or source stepping failing.
