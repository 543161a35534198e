# gmc: outputs fall to vss beyond the control range (fixed)

## What failed

With the folded input stage, the fit's coarse trim sweep at slow (the input from -30 mV to
+30 mV in 0.5 mV steps, the whole chain open loop) fell back to gmin stepping, source stepping
and a transient operating point at point after point. Run alone, the deck passed 19 such
fallbacks in about 5 CPU-minutes and was stopped there. With the earlier gmc the same deck took
25 CPU-s with none.

## Cause

Beyond the control range one input takes both tail currents (12 uA), more than its load
delivers, so that side's cascode turns off. The output is then held only by the daci sink and
falls to vss, while the other output rises to vdd. The CMFB cannot pull it back, because its two
sense pairs saturate in opposite directions and their sum looks balanced. An output at vss turns
its follower off and the T-network drags the int1 virtual grounds low, and the operating point
of the OTA becomes hard to find. The earlier gmc had a floor of about 0.4 V, the source of its
vcm1 cascode.

A current source in the deck that held each output above 0.35 V (0.12 V) brought the sweep back
to 28 CPU-s with no fallback (33 CPU-s with one).

## Fix

XMkp and XMkn (0.5 um by 0.13 um NMOS from vdd to each output, gates at vcm1) source current
into an output that falls 0.45 V (fast) to 0.6 V (slow) below vcm1. Within the control range their gate-source
voltage is at most 0.1 V, and the short channel keeps their threshold high. The same deck now
takes 38 CPU-s with two fallbacks. The cost is about 2 % of the int2 DC gain at fast
(gmc-dc-gain.md). The floor at slow is low (about 0.06 V at 3 uA), so the margin against this
failure is smallest there.
