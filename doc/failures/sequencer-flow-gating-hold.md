# sequencer flow: clock-gating hold check on en

## What failed

With en constrained like an ordinary input (an input delay of 0.2 T against clk, the stock example's SDC), the clock tree step of the stock flow stopped with RSZ-0060 (max buffer count reached). Its hold repair found two endpoints, the worst at -74.941 ns on the en input of the clock gate (`_20_/B`, the AND of clk and en), inserted 143 hold buffers, grew the area by 254 % and still left -40.1 ns. This was a deliberate run of flow/sequencer_flow.tcl on a scratch copy with the exception removed, made to confirm the design review's fault 11 in the flow itself.

## Cause

OpenSTA infers a clock-gating check on the AND gate that en closes. For an AND gate the enable may change only while clk is low, so an en launched at the rising edge is judged against the falling edge and misses hold by about half a period less the input delay. The latch-based gate sg13g2_lgcp_1 that would make this a real path is on the platform's dont_use list.

## Fix

flow/sequencer.sdc declares en asynchronous with a false path from the port, and gives the reason beside it. en only resets the flops and closes the gate, and the two-flop synchronizer absorbs the short gated clock pulse at its edges. The committed flow then finishes with a worst hold slack of 0.1238 ns at the fast corner (extracted layout, run `signoff sim signoff/tekra.toml sequencer_flow --corner tt`).
