# Tekra datasheet

Tekra is a duty-cycled, second-order, continuous-time control-bounded ADC for IHP SG13G2
(sg13_lv devices). It digitizes the received-power monitor of an optical-link transceiver to
62 dB SNDR in a 20 kHz band, sleeps between bursts, and converts again within 5 us of enable.

## How it works

Two integrators form a Leapfrog chain (*Design Considerations for a Low-Power Control-Bounded
A/D Converter*, F. E. Feyling, 2021, section 3.2). The first is an active-RC integrator around
a fully differential two-stage Miller OTA, the second a Gm-C stage. Each state is compared with
zero once a clock period by a StrongARM latch, and the decision drives a 1-bit DAC that pushes
the state back toward zero: resistors to the first virtual grounds, a steered current into the
second integrator. The two decision streams (s1, s2) are the converter's output. The analog
chain never settles to a code, so its time constants may drift over process, supply and
temperature.

The digital estimator undoes that drift. At each corner an AC least-squares fit of the analog
system gives A, B and Gamma, and the FIR form of the control-bounded Wiener filter built from
them (60 kHz corner, 128 taps each side, unity DC gain through the fitted model) turns s1 and s2
back into input samples. The first DAC's reference is vdd, so kappa1, and with it the scale of
the estimate, follows the supply. The fit must be made at the supply in use, because a fit made
at another supply scales the estimate by the ratio of that supply to the one in use. The fit,
the estimator and the SNDR measurement are the Python package `tekra/`.

With en low every block is powered down and the clock is gated off. Both states are pulled
low within about 1 us of en falling, so the followers and the T-network carry no current in
sleep, and a burst after a short sleep starts close to the state of a cold start. When en rises the bias
starts at once, and the sequencer counts 4 MHz clock cycles: two to synchronise en, six for the
bias and common modes, then comp_en rises and park falls with both integrators still in reset,
rst falls one cycle later, and ready rises six cycles after that, once both states are inside
their bound. That is 15 cycles, 3.75 us, plus up to one period of phase.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | supply |
| vss | supply | 0 V | ground |
| inp, inn | input | vcm plus and minus 150 mV | differential input, 300 mV full scale, from the monitor amplifier through its source impedance |
| vcm | output | vdd/2, vss in power-down | common mode for the monitor amplifier's output |
| iref | input | 5 uA into the pin | reference current, sourced from vdd; pulled to vdd in power-down |
| clk | input | 4 MHz, CMOS | conversion clock |
| en | input | CMOS, active high | enable, asynchronous to clk; hold low until vdd is within its range, because only en low resets the sequencer |
| s1, s2 | output | CMOS | control decisions of the first and second integrator, one a period, low until comp_en |
| ready | output | CMOS | high once both states are inside their bound after enable |

## Operating conditions

| Condition | Min | Typ | Max |
|---|---|---|---|
| Supply vdd | 1.08 V | 1.2 V | 1.32 V |
| Temperature | -40 C | 27 C | 85 C |
| Clock | | 4 MHz | |
| Reference current | | 5 uA | |
| Differential input | -300 mV | | 300 mV |
| Source impedance of each input | 1.5 kOhm | 2 kOhm | 2.5 kOhm |

The fit assumes the monitor amplifier's 2 kOhm source impedance on each input
(`benches/monitor.spi`, printed by every fit as `fit_source_ohm`). The input sees it in series
with Rin (210 kOhm at tt, 189 to 231 kOhm over the resistor corners), so a source that differs
from the fitted one by dR scales the estimate by about dR/212 kOhm. At 0.9 full scale the DC
error measured at tt leaves 0.25 % of full scale below the 0.3 % rows, which a 0.5 kOhm offset
uses half of (0.21 %), hence the range in the table. The range is worked out from that
sensitivity and has not been simulated at a source other than 2 kOhm.

The sign-off corners are tt (tt, 1.2 V, 27 C, typical passives), slow (ss, 1.08 V, -40 C,
worst-case passives) and fast (ff, 1.32 V, 85 C, best-case passives).

## Key parameters

Min, typ and max are over the three corners. The fit figures come from the transistors
(schematic) in the sndr runs named under the row table.

| Parameter | Min | Typ (tt) | Max | Source |
|---|---|---|---|---|
| beta1 T (T = 250 ns) | 0.285 | 0.340 | 0.412 | AC fit, schematic |
| beta2 T | 0.323 | 0.360 | 0.409 | AC fit, schematic |
| kappa1 | -0.444 V | -0.404 V | -0.363 V | AC fit, schematic |
| kappa2 | -0.431 V | -0.415 V | -0.385 V | AC fit, schematic |
| alpha | -2.064e-3 | -2.059e-3 | -2.056e-3 | AC fit, schematic |
| Supply current, converting | | 121.6 uA | | schematic, int1 extracted, tt only |
| Power-down current, cold and after a burst | | | 0.755 uA, 0.744 uA (fast) | schematic, int1 extracted |
| Enable to ready, over the three wake-up cases | 3.765 us | 3.874 to 3.975 us | 3.976 us | schematic, int1 extracted |
| SNDR, -3 dBFS 3 kHz, 3 sigma offsets | 74.99 dB | 76.51 dB | 76.83 dB | model |
| Input-referred noise of int1 at 85 C, -3 dBFS over noise in 20 kHz | 78.2 dB | 78.6 dB | 79.0 dB | .noise estimate, schematic |
| Comparator offset, 3 sigma about the mean | 21.7 mV | 25.4 mV | 25.4 mV | schematic, 16 samples a corner |
| x1 common mode from vcm1 over plus and minus 0.3 V of x1 | 0.29 mV | 1.60 mV | 2.06 mV | schematic |
| Gm2 change over plus and minus 0.3 V of x1, driven by int1 | 2.55 % | 2.83 % | 3.94 % | schematic |
| int2 DC gain | 375 | 490 | 441 | schematic, gmc_cm bench |

## Views

| View | Files | State |
|---|---|---|
| Schematic | circuits/*.spice, one subcircuit a block, wrappers int1 and tekra | simulated at every corner |
| Layout script | flow/layout.tcl (ota, int1_rc and the int1 assembly from the kit's Magic generators), flow/extract.tcl, flow/lvs.tcl | `make layout`: GDS, Magic's DRC of each cell, netgen LVS of the assembly |
| Extracted netlist | build/layout/ota.spice, build/layout/int1_rc.spice (C only, parallel fingers merged), and the sign-off's own extraction of both | every whole-circuit run and every block bench of `signoff/tekra.toml` simulates the first integrator from its merged extraction; the other blocks are schematic |
| Model | model/tekra.sv (chain), model/tekra_run.sv (long runs); parameters from benches/blocks.tcl | Verilator for long runs, Icarus for the sequencer bench |
| RTL | rtl/sequencer.sv | synthesised by Yosys for the transistor netlist and by the stock OpenROAD flow |
| Flow | flow/sequencer_flow.tcl, flow/sequencer.mk, flow/sequencer.sdc | routed and timed at slow and fast |
| Testbenches | benches/*.sp (block and whole-circuit decks), benches/*.tcl (command benches), benches/sequencer_tb.sv | judged by `signoff run signoff/tekra.toml` |

## Specification rows

Source: schematic means the hand-written transistor netlists with junction areas and estimated
wire loads, and int1 extracted means that ota and int1_rc come from their C-only extraction
with the parallel fingers merged while the other blocks stay schematic. Every figure comes from
the clean-clone `.ci/run` of commit 0556853 on 2026-12-21 (80.4 minutes on 8 cores,
SIGNOFF PASS).

| Row | Limit | tt | slow | fast | Source | Bench |
|---|---|---|---|---|---|---|
| supply_current | at most 250 uA | 121.6 uA | | | schematic, int1 extracted | converting |
| effective_control, 0.9 FS DC (x1, x2) | at most 0.4 V | 0.221, 0.205 V | 0.174, 0.171 V | 0.285, 0.263 V | schematic, int1 extracted | control |
| effective_control, 0.9 FS 20 kHz (x1, x2) | at most 0.4 V | 0.214, 0.190 V | 0.173, 0.159 V | 0.267, 0.252 V | schematic, int1 extracted | control |
| effective_control_mismatch, 4 samples | at most 0.4 V | 0.201 to 0.244 V | | | schematic, int1 extracted | control |
| dc_recovery at -0.9, -0.45, 0, 0.45, 0.9 FS | at most 0.3 % FS | 0.058, 0.057, 0.005, 0.059, 0.048 % | | | schematic, int1 extracted | dc |
| conversion, 0.5 FS | at most 0.3 % FS | 0.023 % | 0.032 % | 0.026 % | schematic, int1 extracted | halfscale |
| model_agreement, 0.5 FS over 600 periods | at most 0.3 % FS | 0.007 % | 0.037 % | 0.012 % | model against schematic, int1 extracted | halfscale |
| ota_loop_pm | at least 55 deg | 66.9 | 74.3 | 60.4 | int1 extracted | ota_loop |
| ota_cm_pm | at least 50 deg | 66.7 | 69.3 | 64.0 | int1 extracted | ota_cm |
| gmc_cm_pm | at least 50 deg | 58.0 | 64.0 | 52.5 | schematic | gmc_cm |
| wakeup_time, three cases | at most 5 us | 3.874, 3.975, 3.765 us | 3.875, 3.976, 3.766 us | 3.874, 3.975, 3.765 us | schematic, int1 extracted | wakeup |
| wakeup_valid (early ready), every case | at most 0 ns | 0 | 0 | 0 | schematic, int1 extracted | wakeup |
| powerdown_current, cold and after a burst | at most 1 uA | | | 0.755, 0.744 uA | schematic, int1 extracted | powerdown |
| sndr | at least 62 dB | 76.51 dB | 74.99 dB | 76.83 dB | model | sndr |
| sequencer_bench (failures) | at most 0 | 0 | | | RTL in the model, Icarus | sequencer |
| sequencer_reset (unknown outputs) | at most 0 | 0 | | | RTL in the model, Icarus | sequencer |
| sequencer_routed (violations) | at most 0 | 0 | | | routed layout of the sequencer | sequencer_flow |
| sequencer_setup, worst of slow and fast, 5 % derate | at least 0 ns | 73.83 ns | | | routed layout of the sequencer | sequencer_flow |
| sequencer_hold, worst of slow and fast, 5 % derate | at least 0 ns | 0.124 ns | | | routed layout of the sequencer | sequencer_flow |

The wake-up cases are en 1 ns after a rising clock edge at +0.9333 FS, the same run restarted
after 1.9 us of sleep with en 100 ns before a rising edge, and en 15 ns before clk falls at
-0.9333 FS. With clk high, en passes a pulse through the clock gate that the synchronizer
counts, so the third case is the shortest. The power-down current after a burst is averaged
over 1 to 3 us after en falls, at the end of a 0.9 FS burst that reached ready.

The project's own rows (schematic, same run): follower gain 0.860, 0.864, 0.857 (at least 0.8);
follower gain spread 1.01, 1.16, 0.90 % (at most 5 %); follower output 0.352, 0.219, 0.481 V
above vss (at least 0.15 V); comparator offset -25.4 to 24.3, -23.0 to 21.7, -23.0 to 23.4 mV
(within 30 mV); int1 noise 78.6, 78.2, 79.0 dB at 85 C (at least 78 dB); effective control with
mismatch at fast 0.245 to 0.296 V (at most 0.4 V); enable to ready with the cosimulated
sequencer 3.977 us at every corner (3.75 to 4.0 us); x1 common mode within 1.60, 2.06, 0.29 mV
of vcm1 over plus and minus 0.3 V of x1 (at most 20 mV); Gm2 within 2.83, 3.94, 2.55 % of its
value at zero over the same x1, driven by int1 (at most 25 %). Each list is tt, slow, fast.

The sequencer's slack is the worse of its two corners: setup 73.83 ns at slow and hold 0.124 ns
at fast. The routed block also carries 13 global density and coverage errors of the kit's
KLayout deck, which hold only for the whole chip after its fill and are listed as an open item.

### Stretch rows

| Row | Goal | tt | slow | fast | Source |
|---|---|---|---|---|---|
| sndr_stretch | at least 72 dB | 76.51 dB | 74.99 dB | 76.83 dB | model |
| wakeup_time_stretch | at most 2 us | 3.765 to 3.975 us | 3.766 to 3.976 us | 3.765 to 3.975 us | schematic, missed |

## Curves

The first three plots are written by `make plots` (doc/plots/plot.py) from one sndr run and one
wakeup run at the corner named in each title, and carry that in their PNG description. The
spectrum and the states show the model, and the wake-up shows the model above the transistors.
The last two are written by `make plots-layout`.

![Spectrum of the model's estimate](plots/sndr-spectrum.png)

![States over a 0.9 full-scale DC run](plots/states.png)

![Wake-up sequence](plots/wakeup.png)

The OTA's loop gain inside int1 at fast, the corner of the smallest margin, on the schematic and
on Magic's extraction of both leaves (`signoff sim signoff/ota.toml ota_loop --corner fast`, with
and without `--schematic`). The extraction lowers the unity-gain frequency from 9.91 to 9.02 MHz
and the margin from 64.1 to 60.4 degrees.

![OTA loop gain, schematic and extraction](plots/ota-loop.png)

The drawn int1 (build/layout/int1.gds, doc/plots/layout.py), 350.6 by 1194.4 um. The ota is on
the left and int1_rc on the right, joined at the gap near the top. The tall strips are the
1.05 MOhm units of the OTA's common-mode averaging and of the T-network.

![Layout of int1](plots/int1-layout.png)

## SNDR estimate

The sndr row runs the model over 65,536 clock periods (tone bin 49, 61 Hz resolution) with a
-3 dBFS 3 kHz input, and reads its decisions through the estimator of the transistors' AC fit
at the same corner, not through the model's own parameters. Both comparators carry 3 sigma of a
fixed-seed mismatch run (16 samples, as many as the offset row) in both sign orders, and the worse SNDR is kept. The input
noise of int1 enters as seeded white noise at the density that .noise gives at the corner's
temperature. ngspice has no periodic noise analysis, so this is an estimate, and it sets most
of the in-band floor.
