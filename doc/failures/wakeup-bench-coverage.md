# Wake-up: the bench checked less than its rows (fixed)

## What failed

The wakeup bench met both of its rows while checking less than they state.

- Bias settling was judged as 2 % of each bias line's voltage. The lines are gate voltages of
  2 um by 4 um NMOS diodes, so that band was 7 % (fast) to 13 % (slow) of the line current, not
  the 2 % of current that the bias bench states.
- en always rose 100 ns before a rising clock edge with clk low. en rising while clk is high,
  which sends a pulse through the clock gate as the flops leave reset, was never run on the
  gate-level sequencer.
- Only a cold start was run. A part that sleeps between bursts wakes from the states of its
  last burst, and before x2 was pulled low in power-down those states floated
  (doc/failures/powerdown-after-burst.md).

## Fix

The bench first runs a two-point DC sweep of the reference with en held high, at iref and at
iref plus 2 %. The step of each bias line between the two points is that line's band for 2 %
of its current. The judge reads node voltages only, so it works on the extracted netlist as it
does on the schematic, where device probes would not. A failed sweep prints failed for every
case.

The first cut took two separate operating points. Once the averaging CMFB and the folded gmc
were in, the second one (iref plus 2 %) no longer converged at slow: gmin and source stepping
failed, the transient operating point stopped with "timestep too small" at node clk, and the
whole run was void. A DC sweep starts its second point from the first, a 2 % step away, and
converged at once (35 CPU-s for both points at slow).

| Corner | Band for 2 % of current | 2 % of the line voltage |
|---|---|---|
| tt | 1.60 mV | 7.3 mV |
| slow | 1.31 mV | 8.3 mV |
| fast | 1.89 mV | 6.3 mV |

Switching kicks on the bias lines stay below 0.2 mV at tt while converting, so the band needs no
averaging. The settled level of each check is its average over the last clock period of the
burst.

Two runs now cover three wake-ups, and each prints ready_us and early_ready_ns:

| Case | Input | en against clk |
|---|---|---|
| 1 | +0.9333 FS | 1 ns after a rising edge |
| 2 | case 1 continued, en low at 5.1 us and high again at 7.0 us | 100 ns before a rising edge, clk low |
| 3 | -0.9333 FS | 15 ns before a falling edge, clk high |

In cases 1 and 3 the clock gate passes a pulse as en rises, and the synchronizer counts it as
its first edge, so ready comes earlier after en than with clk low. The shortest time from en to
ready is for en rising just before clk falls (case 3). The longest is for en rising just after
clk falls, about 4.0 us, or 4.13 us should the synchronizer miss the pulse.

## Results

From `signoff sim signoff/tekra.toml wakeup --corner tt` (and slow, fast):

| Corner | ready_us, cases 1, 2, 3 | early_ready_ns | Bias settled after en, cases 1, 2, 3 | Old judge |
|---|---|---|---|---|
| tt | 3.874, 3.975, 3.765 | 0, 0, 0 | 1.23, 1.17, 1.23 us | 0.95 us |
| slow | 3.875, 3.976, 3.766 | 0, 0, 0 | 2.22, 2.01, 2.23 us | 0.69 us |
| fast | 3.874, 3.975, 3.765 | 0, 0, 0 | 1.07, 0.98, 1.06 us | 0.90 us |

The old judge column is the cold start with en 100 ns before a rising edge, the phase of case 2.
At slow the bias lines reach 2 % of their current 1.3 us later than the old band said, about
when the comparators are enabled and still 1.7 us before ready. vcm settles last at tt and fast,
2.0 to 2.3 us after en.

With the planted swapped DAC decision (tests/faults/swapped_dac_decision.patch) the bench reads
early_ready_ns of 624, 524 and 1324 ns at tt in cases 1, 2 and 3, so wakeup_valid still
catches it in every case.
