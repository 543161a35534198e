# sequencer: comp_en rises inside an evaluation (fixed)

## What failed

comp_en rose one clock-to-output delay after a rising clk edge. The StrongARM evaluates while clk is high, so the foot of each comparator opened part-way into an evaluation, while rst still shorted x1 and x2. park fell at the same instant, so the DACs left their parked state on a partial decision.

## Cause

All registers of the sequencer were launched by the rising edge of the gated clock, the same edge that starts an evaluation.

## Fix

The count and its decodes (starting, releasing, finishing) stay on the rising edge. Three flops on the falling edge launch comparing, released and valid half a period later, so comp_en, park, rst and ready change in the precharge phase. en still resets every flop and closes the clock gate. The flow maps the falling-edge flops to sg13g2_dfrbpq_1 behind one NAND of clk and en, and `opt_merge` after `dfflibmap` keeps that inverted clock to a single cell.

The first evaluation with comp_en high is now a whole one. It still sees x1 and x2 shorted, and rst falls one period after comp_en, again in precharge, so the first evaluation on free states follows half a period of integration. ready now rises 15.5 periods after the first clock edge.

| Corner | comp_en rise, clk level | rst fall, clk level | ready after en |
|---|---|---|---|
| tt | -3.8 mV | 0.1 mV | 3.975 us |
| slow | 0.3 mV | 0.02 mV | 3.976 us |
| fast | 148 mV (of 1.32 V, on the falling edge) | 150 mV | 3.975 us |

Figures are from the schematic, `signoff sim signoff/tekra.toml wakeup --corner tt` (and slow, fast), both polarities alike. At fast the flops switch before the 1 ns clk fall has ended, with the comparator tail already below threshold.

The worst phase of en against clk adds up to one period, which gives 4.13 us from en to ready, so three more cycles of CONTROL would still meet 5 us and a fourth would not.

The three added flops raise the power-down current at fast from 0.599 uA to 0.638 uA (limit 1 uA, `signoff sim signoff/tekra.toml powerdown --corner fast`). The supply current converting at tt reads 114.2 uA (limit 250 uA, `signoff sim signoff/tekra.toml converting --corner tt`).
