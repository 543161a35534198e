# Tekra

Tekra is a duty-cycled, second-order, continuous-time control-bounded ADC for the IHP SG13G2
process (sg13_lv devices only). It digitizes the received-power monitor of an optical-link
transceiver in a 20 kHz band, sleeps between bursts, and converts again within 5 us of enable.
Two integrators form a Leapfrog chain, and each is held inside its bound by its own clocked
comparator and 1-bit DAC. The integrators are allowed to drift over PVT. At each corner an AC
least-squares fit of the analog system's A, B and Gamma sets the coefficients of the digital
estimator, which turns the two control bit streams back into samples. The first DAC's
reference is vdd, so kappa1, and with it the scale of the estimate, follows the supply. The fit
must be made at the supply in use, because a fit made at another supply scales the estimate by
the ratio of that supply to the one in use.

```
             iref    en    clk
               |      |     |
           +---v--+   |  +--v--------+
           | bias |<--+--| sequencer |--> ready
           +---+--+      +--+-----+--+
  vcm, vcm1 <--+ biases     | rst | comp_en, park
                            v     v
 inp/inn -Rin-> [ int1: active-RC, OTA ] --x1--> [ int2: Gm-C ] --x2--+
             ^       ^                     |          ^               |
             |  Rdac | dacr           comp1|     daci | I        comp2|
             |       +------ s1 <----------+          +---- s2 <------+
             +---------- T-network <-- NMOS followers (sfbuf) <--- x2
                                      s1, s2 --> out
```

The state equations follow the Leapfrog parametrization of *Design Considerations for a
Low-Power Control-Bounded A/D Converter* (F. E. Feyling, 2021), section 3.2, with N = 2:

```
dx1/dt = -rho1 x1 + beta1 alpha x2 + beta1 u + beta1 kappa1 s1
dx2/dt =  beta2 x1 - rho2 x2               + beta2 kappa2 s2
```

## Results

The datasheet (`doc/datasheet.md`) gives every row with its figure at each corner, its source
and the run that made it, and the main curves.

Every figure below comes from the hand-written transistor netlists (junction areas and
estimated wire loads) of every block but the first integrator, whose ota and int1_rc are
simulated from their C-only extraction with the parallel fingers merged (see Layout). All were
simulated in ngspice 45 by the named bench of `signoff/tekra.toml`, in the clean-clone run of
`.ci/run` of commit 0556853 on 2026-12-21 (SIGNOFF PASS, 80.4 minutes on 8 cores). `signoff/pending` says why each open item is open. The
long benches run the sequencer's RTL in d_cosim behind the kit's output buffers, and wakeup,
converting and powerdown run its gate-level netlist.

| Row | Limit | tt | slow | fast | Bench | State |
|---|---|---|---|---|---|---|
| Supply current converting | at most 250 uA | 121.6 uA | | | converting | met |
| Effective control, DC, peak of x1 and x2 | at most 0.4 V | 0.221, 0.205 V | 0.174, 0.171 V | 0.285, 0.263 V | control | met |
| Effective control, 20 kHz | at most 0.4 V | 0.214, 0.190 V | 0.173, 0.159 V | 0.267, 0.252 V | control | met |
| Effective control with mismatch, 4 samples | at most 0.4 V | 0.201 to 0.244 V | | | control | met |
| Effective control with mismatch at fast, 2 samples (project row) | at most 0.4 V | | | 0.257 to 0.282 V | control | met |
| Enable to ready with the cosimulated sequencer (project row) | 3.75 to 4.0 us | 3.977 us | 3.977 us | 3.977 us | control | met |
| DC recovery at -0.9, -0.45, 0, 0.45, 0.9 FS | at most 0.3 % FS | 0.058, 0.057, 0.005, 0.059, 0.048 % | | | dc | met |
| Conversion at 0.5 FS | at most 0.3 % FS | 0.023 % | 0.032 % | 0.026 % | halfscale | met |
| OTA loop phase margin | at least 55 deg | 66.9 | 74.3 | 60.4 | ota_loop | met on the extraction |
| OTA CM loop phase margin | at least 50 deg | 66.7 | 69.3 | 64.0 | ota_cm | met on the extraction |
| Gm-C CM loop phase margin | at least 50 deg | 58.0 | 64.0 | 52.5 | gmc_cm | met |
| Enable to ready, three cases (en after a rising edge, restart after 1.9 us of sleep, en with clk high) | at most 5 us | 3.874, 3.975, 3.765 us | 3.875, 3.976, 3.766 us | 3.874, 3.975, 3.765 us | wakeup | met |
| Early ready, every case | at most 0 ns | 0 | 0 | 0 | wakeup | met |
| Power-down current, cold and 1 to 3 us after a 0.9 FS burst | at most 1 uA | | | 0.755, 0.744 uA | powerdown | met |
| Follower gain, lowest over x2 plus and minus 0.15 V | at least 0.8 | 0.860 | 0.864 | 0.857 | follower | met |
| Follower gain spread | at most 5 % | 1.01 % | 1.16 % | 0.90 % | follower | met |
| Follower output above vss | at least 0.15 V | 0.352 V | 0.219 V | 0.481 V | follower | met |
| x1 common mode from vcm1 over x1 of -0.3 to +0.3 V (project row) | at most 20 mV | 1.60 mV | 2.06 mV | 0.30 mV | ota_swing | met |
| Gm2 change from its value at zero over x1 of -0.3 to +0.3 V from int1 (project row) | at most 25 % | 2.83 % | 3.94 % | 2.56 % | gmc_gm | met |
| Comparator offset, mean minus and plus 3 sigma, 16 samples | within 30 mV | -25.4, 24.3 mV | -23.0, 21.7 mV | -23.0, 23.4 mV | offset | met |
| int1 noise, -3 dBFS tone over noise in 20 kHz at 85 C (.noise estimate) | at least 78 dB | 78.6 dB | 78.2 dB | 79.0 dB | noise | met |
| Enable to ready, stretch | at most 2 us | 3.765 to 3.975 us | 3.766 to 3.976 us | 3.765 to 3.975 us | wakeup | missed, gates nothing |
| Model agreement at 0.5 FS (model against schematic) | at most 0.3 % FS | 0.007 % | 0.037 % | 0.012 % | halfscale | met |
| SNDR, -3 dBFS 3 kHz, 3 sigma offsets (model) | at least 62 dB | 76.51 dB | 74.99 dB | 76.83 dB | sndr | met |
| SNDR, stretch (model) | at least 72 dB | 76.51 dB | 74.99 dB | 76.83 dB | sndr | met, gates nothing |
| Sequencer bench failures (Icarus, model) | at most 0 | 0 | | | sequencer | met |
| Sequencer unknown outputs after reset (Icarus, model) | at most 0 | 0 | | | sequencer | met |
| Sequencer routing and DRC violations (OpenROAD) | at most 0 | 0 | | | sequencer_flow | met |
| Sequencer setup slack, worst of slow and fast, 5 % derate | at least 0 ns | 73.83 ns | | | sequencer_flow | met |
| Sequencer hold slack, worst of slow and fast, 5 % derate | at least 0 ns | 0.124 ns | | | sequencer_flow | met |

The OTA rows are judged here on the merged extraction, and on Magic's own extraction of both
leaves (`signoff/ota.toml` and `signoff/int1_rc.toml`) the loop's margin is the same 66.9, 74.3
and 60.4 degrees at tt, slow and fast, against 71.3, 79.5 and 64.1 on the schematic. The SNDR and model
agreement rows come from the model, with parameters from block runs of the schematic at each
corner. The AC fit at tt (bench sndr) gave beta1 T 0.339, beta2 T 0.360, kappa1 -0.4037 V,
kappa2 -0.4145 V and alpha -2.06e-3, with a misfit of 3.2 %, for the monitor's 2 kOhm source.
The three planted faults were caught: unreset_synchronizer by sequencer_bench (120 failures),
double_rdac_units (planted in the schematic and the layout script of int1_rc) by sndr
(24.64 dB at slow, in the run of 63af08b) and swapped_dac_decision by wakeup_valid (shown in earlier runs; in the run of 63af08b it could not be judged because wakeup at slow had stopped). The planted layout fault
crossed_rdac_chains is caught by the LVS of `signoff/int1_rc.toml`.

## Signal interface

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | supply |
| vss | supply | 0 V | ground |
| inp, inn | input | vcm plus and minus 150 mV | differential input, 300 mV full scale, from the monitor amplifier through 2 kOhm (1.5 to 2.5 kOhm) on each side |
| vcm | output | vdd/2, vss in power-down | common mode for the monitor amplifier's output, draws no DC current |
| iref | input | 5 uA into the pin | reference current, sourced from vdd; pulled to vdd in power-down |
| clk | input | 4 MHz, CMOS | conversion clock |
| en | input | CMOS, active high | enable; low powers the whole IP down; hold low until vdd is within its range, because only en low resets the sequencer |
| s1, s2 | output | CMOS | control bit streams of the first and second integrator, one decision a period |
| ready | output | CMOS | high once both states are inside their bound after enable |

## Key parameters

| Parameter | Design value at tt | Set by |
|---|---|---|
| Clock, period | 4 MHz, 250 ns | bench |
| Monitor source impedance | 2 kOhm per input, 1.5 to 2.5 kOhm | bench, `benches/monitor.spi`, assumed by the fit |
| Band, oversampling ratio | 20 kHz, 100 | |
| Full scale | 300 mV differential amplitude | |
| State bound | 400 mV differential | |
| beta1 T, beta2 T | 0.35, 0.35 | Rin C1 (rppd, cap_cmim), Gm2/C2 |
| kappa1, kappa2 | -0.40 V, -0.40 V | vdd Rin/Rdac, I_dac2/Gm2 |
| alpha | -2e-3 | NMOS followers and the rppd T-network |
| Estimator | Wiener FIR, 60 kHz corner, 128 taps each side, unity gain at DC | `tekra/estimator.py` |
| Wake-up | 15.5 clock cycles from the synchronized en, outputs launched on the falling edge | `rtl/sequencer.sv` |

The design values are targets. The fitted values at tt are given under the results.

## Layout

The first integrator is drawn by `flow/layout.tcl` in Magic from the kit's device generators, as
two leaf cells and an assembly. GDS is built by `make layout` and never committed.

| Cell | Size (um) | Contents | Wiring capacitance (Magic, C only) |
|---|---|---|---|
| ota | 219.2 by 1194.4 | bias row of 38 single 2u/4u fingers in common centroid, input pair as twelve 2-finger cells ABBA, loads and CMFB devices in mirrored groups, 20 kOhm units in one symmetric row, Miller caps as two 23.97 um units a side, dummies at every row end | 2261 fF |
| int1_rc | 127.4 by 1117.1 | Rin and Rdac units interleaved in one row with grounded strips between the groups, T-network units interleaved p/n, C1 as ABBA over BAAB, reset gates; vss tracks on both sides of the virtual grounds | 2526 fF |
| int1 | 350.6 by 1194.4 | both leaves, joined by metal3 straps across a 4 um gap | |

`make layout` draws the three cells, runs Magic's full DRC on a flat copy of each, extracts the
leaves with their parallel fingers merged for the long runs, and compares the assembly's straps
and ports with `circuits/int1.spice` in netgen, the leaves as black boxes. The sign-off's
`signoff/ota.toml` and `signoff/int1_rc.toml` run the kit's KLayout DRC and LVS on both leaves
and judge the loop's phase margin on Magic's own extraction.

## Using it

Two commands cover normal use. The first converts a DC input of 0.45 full scale with the whole
circuit at the typical corner, fits A, B and Gamma there, and prints the estimate
(`estimate_v`) and its error; the second builds everything and runs the tests and the sign-off.

```
make dc
make check
```

`make check` runs the unit tests of the numerics (`pytest`), `make layout`, and then `signoff run`
on `signoff/ota.toml`, `signoff/int1_rc.toml` and `signoff/tekra.toml`. A whole sign-off simulates the converter at three corners and took 60.5
minutes on 8 cores (`doc/cpu-time.md`).

`make layout` builds the layout of the first integrator (see Layout), and `make plots-layout`
redraws the OTA's loop on the schematic and the extraction and the picture of int1.

`make sequencer-tb` runs the sequencer's self-checking Icarus bench around the model, and
`make flow` takes the sequencer through the stock OpenROAD flow and prints its violations and
slacks (`build/flow`). `make plots` runs the sndr and wakeup benches at `PLOT_CORNER` (fast, the worst corner, by
default) and redraws the datasheet's plots in `doc/plots/`. The wake-up plot shows the states of
the model above those of the transistors in the first case of the wakeup bench.

`make crossed` runs every block bench at the crossed corners of `benches/crossed.toml`
(process, supply, temperature and passives varied apart from each other), two simulations at a
time and outside CI, and writes `doc/crossed-corners.md` from the logs.

`make tolerance` runs the long benches at tt at the sign-off tolerances and at half reltol and
trtol (`benches/tolerance.toml`), and `make trtol` runs them at every corner at trtol 7, the
sign-off's, and at the trtol of 1 that ngspice forces on decks with XSPICE devices unless
`xtrtol` is set (`benches/trtol1.toml`). Both run outside CI, and `doc/tolerance-study.md` keeps
their tables.

The bench clock is a PWL source with every corner written out, which `make clock`
(`benches/clock.tcl`) writes to `build/bench/clock.spi`. A periodic PULSE source in ngspice 45
can drop the breakpoint at the end of a rising edge, and the whole-circuit runs then stop. Each
1 ns edge is also split into four straight segments, which holds the step short while the
comparators decide, and the sign-off integrates with the trapezoidal method at an xmu of 0.49
(see `doc/failures/simulation-timestep.md`).

## Tools

- `signoff`, the project's sign-off command, is required. Its last line is the verdict, and only
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the list of open
  items in `signoff/pending`.
- ngspice 45 with OSDI and d_cosim (Icarus Verilog's `ivlng`), Icarus Verilog, Verilator (the
  model's long runs), Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` and
  KLayout (the sequencer's flow), Magic 8.3 and netgen 1.5 (the first integrator's layout),
  Tcl 8.6, and Python 3 with numpy, scipy and pytest. `make plots` also needs matplotlib, and
  `make plots-layout` KLayout's Python module (`$PYTHON_EXE`).
- The IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`.

`.ci/run` installs the Debian and Python packages and checks that the rest is present.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, and the wrappers int1 and tekra |
| benches/ | ngspice testbenches, the fit fixture and the fit-and-estimate command bench |
| rtl/ | the wake-up sequencer in SystemVerilog |
| model/ | the real-number SystemVerilog model of the chain and its long-run top |
| flow/ | Yosys synthesis, the script that writes the sequencer's transistor and d_cosim netlists, and the sequencer's OpenROAD flow with its SDC |
| tekra/ | fit, estimator and SNDR measurement (Python) |
| tests/ | unit tests, their inputs in tests/cases/, and planted faults in tests/faults/ |
| doc/ | datasheet and its plots, design review table, and a note for each design failure met |
| signoff/ | sign-off configuration, the locked limits, and the open items |
