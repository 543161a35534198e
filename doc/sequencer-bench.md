# Sequencer bench

benches/sequencer_tb.sv drives en of the model (model/tekra.sv, which holds rtl/sequencer.sv) in Icarus, with a 4 MHz clock, and checks every output against the wake-up sequence. benches/sequencer.tcl builds it, runs it in $SIGNOFF_DIR (or build/sequencer_tb) and prints the two figures. `make sequencer-tb` runs it outside the sign-off, and `signoff sim signoff/tekra.toml sequencer --corner tt` judges it.

| Figure | Row | Counts |
|---|---|---|
| failures | sequencer_bench | every failed check, each also printed as a line "FAIL at TIME ns" |
| unknown_outputs | sequencer_reset | outputs (s1 s2 ready rst comp_en park) at X or Z at three check points: en low after the first clock, after a wake-up, and after a power-down |

## Checks

Monitors run for the whole simulation, whatever the stimulus:

- comp_en rises once per wake-up, more than 8 and at most 9 periods after en, on a falling clk edge.
- rst falls exactly one period after comp_en rises, on a falling clk edge.
- ready rises exactly 6 periods after rst falls, 15 to 16 periods after en, with comp_en high and park low.
- None of them moves back while en is high.
- park equals the inverse of comp_en, and s1 and s2 stay low while comp_en is low.
- One ns after en falls, every output holds its power-down value (rst 1, comp_en 0, park 1, ready 0, s1 0, s2 0), and none leaves it until en rises.
- A wake-up that lasts 16 periods and one ns is complete (ready 1, rst 0, comp_en 1, park 0).

## Stimulus

In order, with one fixed seed for every random phase and duration:

1. en low from time zero for 1.5 periods (first reset check point).
2. Three wake-ups of 200 periods after ready at DC inputs of 0 and plus and minus 0.9 full scale (0.27 V). The peaks of |x1| and |x2| while ready is high must stay below 0.4 V.
3. One wake-up for the second check point, then 20 periods of power-down for the third.
4. Three rounds of one en drop in each phase of the sequence (synchroniser, settle count, comp_en to rst, control wait, after ready), at a random point inside the phase, each followed by a full wake-up.
5. 64 random en pulses: a quarter shorter than 1.5 periods (down to 10 ps), a third ending inside the sequence, the rest complete, with low times from 2 ns to 4 periods.

Each en drop is sorted into its phase by the gated clock edges since en rose and by what the outputs have done. A phase with no drop is a failure.

## Results

At the default parameters of the model, one run gives failures = 0 and unknown_outputs = 0, with 99 wake-ups (48 complete) and en drops of 15, 19, 5, 11 and 50 in the five phases. The state peaks are 0.138 V and 0.161 V at 0, 0.192 V and 0.186 V at 0.27 V, and 0.198 V and 0.201 V at -0.27 V (x1 and x2, model). The run takes about 1.7 s of CPU.

The planted fault tests/faults/unreset_synchronizer.patch gives failures = 120 on a patched copy of the tree (same model, same seed). The first wake-up is still correct. Later ones raise comp_en (66 failures) and ready (53) one or two periods early, and the drops meant for the comp_en to rst phase then fall elsewhere (1).
