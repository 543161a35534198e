Design review
=============

The plan was read against the specification before any circuit was drawn, and again later by
a second reading of the plan alone. Each row below is a failing case that the reading showed,
with its fix and the test or run in this project that covers it. Rows whose cover is a part
not built yet are also listed in ``signoff/pending``.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The Wiener FIR reads a DC input low. The Leapfrog caps the DC gain near 500, so with a
       20 kHz corner a DC input reads 19 % low at tt and 48 % low at the fast corner, and tap
       truncation adds up to 6 %.
     - high
     - Taps are truncated and scaled so that a DC input, through the fitted model and the
       truncated taps, reads exactly one. DC benches average over the record the taps cover.
     - ``tests/test_estimator.py`` (fast-corner matrices, DC at four levels), rows
       ``dc_recovery`` and ``conversion``
   * - 2
     - A PMOS follower for alpha needs 1.11 V at 1.08 V and -40 C, and each T arm lifts vcm by
       about 70 mV.
     - high
     - x2 sits at vcm1. NMOS followers copy it about 0.35 V down, and the T-network shunt joins
       the two T-nodes.
     - Project rows ``follower_gain``, ``follower_linearity``, ``follower_headroom``
   * - 3
     - With positive kappa the control terms are positive feedback, and x1 leaves the bound in
       the second period.
     - high
     - kappa1 and kappa2 are negative. Comparator q drives the DAC input that lowers its own
       state.
     - ``effective_control``, and the planted fault ``tests/faults/swapped_dac_decision.patch``
       caught by ``wakeup_valid``
   * - 4
     - With the Rdac ends parked low the OTA input common mode falls to 0.42 V, and an offset
       of 1 mV parks x2 at 0.5 V, so the fit linearises gmc, daci and sfbuf in compression.
     - medium
     - park ties the Rdac ends to vcm. The fit trims a DC input until x2 is within 10 mV of
       zero and logs x1, x2 and the OTA input common mode.
     - The fit's printed operating point in ``dc`` and ``halfscale``, ``tests/test_fit.py``
   * - 5
     - At the fast corner x1 peaks at 0.40 V with a 50 mV comparator offset, and kappa2 falls
       below the stage-2 condition for effective control.
     - medium
     - beta T is 0.35 at tt, kappa2 is 0.40 V at tt, and the comparator has a 3 sigma offset
       budget of 30 mV.
     - ``effective_control``, ``effective_control_mismatch``, project rows
       ``effective_control_mismatch_fast`` and ``comparator_offset``
   * - 6
     - Power-down current has three paths at the fast corner: the reference shunted to vss, the
       wide PMOS Rdac drivers, and decap fill cells.
     - high
     - The reference diode is disconnected and iref pulled to vdd, a PMOS header stacks above
       the drivers, and the sequencer's flow uses fill cells only.
     - ``powerdown_current`` with the reference sourced from vdd through a PMOS mirror
   * - 7
     - Resetting each OTA output to its own input leaves the OTA in a stable off state under its
       CMFB.
     - high
     - Reset is differential (x1p to x1n, vgp to vgn).
     - ``wakeup`` at every corner, with the bias lines and both common modes checked
   * - 8
     - x2 is never reset and can enter control near 0.9 V differential, and ready comes before
       the states are inside the bound.
     - medium
     - gmc shorts x2 in reset, park drops with comp_en, and ready follows rst by 6 cycles
       (15.5 cycles in all). comp_en, park, rst and ready are launched on the falling clock
       edge, in the comparators' precharge phase, so the first evaluation after comp_en is a
       whole one.
     - ``wakeup_valid`` at every corner, and ``sequencer_bench`` for the cycle counts and the
       launch edge
   * - 9
     - A transistor sequencer makes each long run about 11 CPU-minutes, and CI about 45 minutes.
     - medium
     - control, dc and halfscale run the sequencer's RTL in d_cosim behind kit output buffers.
     - CPU time of each long run, printed by the benches
   * - 10
     - The noise budget left out Rdac and the T-network.
     - medium
     - The budget is 78 dB below a -3 dBFS tone at 85 C.
     - Project row ``int1_noise``, and ``sndr``, whose model takes the input noise density of
       .noise at each corner
   * - 11
     - The en-gated clock fails the flow's clock-gating hold check by about 75 ns.
     - high
     - The flow's SDC declares en asynchronous, with the reason beside it.
     - ``sequencer_hold`` (``flow/sequencer.sdc``), ``doc/failures/sequencer-flow-gating-hold.md``,
       and ``sequencer_bench``, which toggles en at random clock phases

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The SNDR row never exercises the AC fit. If the x2 control column were scaled by the
       whole steered current, kappa2 would double and in-band x1 would leak to the estimate,
       while the DC rows would still pass.
     - high
     - The dac2 excitation is 1 A from x2n into x2p, and a decision moves half the steered
       current, so the column is scaled by minus half of it. Both DAC levels come from block
       runs at the same corner. The sndr bench must build its estimator from that corner's fit
       of the transistors, and the model must take beta1, C2 and the DAC levels from block runs.
     - ``tests/test_fit.py``, ``tests/test_records.py`` (known RC system, factor-of-2 check);
       ``sndr``, whose bench builds its estimator from the fit of the transistors while the
       model takes its parameters from the block runs of ``benches/blocks.tcl``
   * - 13
     - ota and int1_rc drawn as separate cells leave the wires at the virtual grounds outside
       every DRC, LVS and extraction.
     - medium
     - A drawn int1 cell places and routes both, and whole-circuit runs use its extraction.
     - Rows 43 and 45: ``make layout`` (Magic's DRC of int1, netgen LVS of its straps), and
       the extraction of both leaves in every whole-circuit run
   * - 14
     - NMOS-only reset switches in int1_rc barely conduct at the slow corner, so x1 saturates
       during reset and recovers too slowly at full scale.
     - high
     - int1_rc takes vdd and inverts rst locally, and its reset switches are transmission
       gates.
     - ``wakeup`` at plus and minus full scale, each 10 mV beyond 0.9 full scale
   * - 15
     - Rescaling a 20 kHz Wiener estimator to unity at DC makes a 12 kHz tone read 37 % high
       at the fast corner, and no row looks above 3 kHz.
     - medium
     - The Wiener corner is 60 kHz, and the band is limited afterwards by the averaging of the
       DC benches or the FFT of the SNDR bench.
     - ``tests/test_estimator.py`` (gain at DC, 3, 12 and 20 kHz at tt and fast)

Third reading
-------------

A clean-clone sign-off of the first transistor converter was read against the long transients
that stopped or could not be trusted. Rows 16 to 25 are its measurements, and rows 26 and 27 come
from a reading of the next pieces of work against the plan. Rows 28 and 29 were found while
closing them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - Eight of the 20 long runs stopped with "Timestep too small" at every tolerance, each
       within 1 ns after the start of a rising clock edge.
     - high
     - The PULSE clock dropped the breakpoint at the end of some rising edges, so the first
       step spanned the edge and the comparator decision, Newton diverged on the PSP devices
       and the NaN was carried into every retry. The bench clock is a PWL source with every
       corner listed, and each long run is a single attempt.
     - Every long run in CI (control, dc, halfscale); ``doc/failures/simulation-timestep.md``.
       The last stop, control at slow and 0.9 full scale DC at 155.1 us, is row 28
   * - 17
     - At reltol 1e-3 the gate-level sequencer changed state at the first time point after a
       clock edge, with en held high, and gave no message.
     - high
     - Steps that span a latch's regeneration let Newton land on either stable state, and the
       dropped breakpoints of row 16 made the largest of them. Every run keeps the sign-off
       tolerance, reltol 1e-4, and none is repeated at a looser one.
     - ``wakeup``, ``converting`` and ``powerdown`` on the gate-level netlist;
       ``doc/tolerance-study.md``
   * - 18
     - A measure over a window past the end of the data still prints a number, so a stopped
       run gave a supply current.
     - high
     - Every transient prints the time it reached. A command bench fails and a plain deck
       prints its figure as failed when the data end before the stop time.
     - ``benches/simulate.tcl``, ``converting``, ``powerdown``, ``wakeup``
   * - 19
     - The DC errors grew with the input, about 0.5 % of the reading (0.473 % of full scale at
       -0.9 full scale).
     - high
     - The fit's dac1 excitation worked against 3 kOhm of park gates. The dac1 response is
       referred to the drive left at the Rdac ends.
     - ``dc_recovery``, ``conversion``; ``tests/test_fit.py``
   * - 20
     - The gate-level sequencer doubled the CPU time of a whole-circuit run, and one rppd costs
       as much as one PSP device.
     - medium
     - Long runs keep the sequencer's RTL in d_cosim behind the kit's output buffers. The
       T-network arms, the divider and the OTA degeneration are serpentine resistors, 38
       rppd instances instead of 85.
     - CPU table of the closing note; ``ci-time`` in ``signoff/pending`` when over 60 minutes
   * - 21
     - At the fast corner and plus full scale, ready came 539 ns before the states and common
       modes had settled.
     - high
     - The late check was vcm1, which carries the gmc cascode gates and followed their sources
       in bursts of 14 mV. The divider is four times lower in impedance (about 50 kOhm at vcm1).
     - ``wakeup_valid`` at every corner, both polarities
   * - 22
     - comp_en rose one clock-to-output delay after the rising edge, inside the evaluation
       phase, while rst still shorted the states, and park fell at the same instant.
     - medium
     - comp_en, park and rst are launched on the falling edge, in the precharge phase.
     - ``wakeup`` at every corner
   * - 23
     - At the sign-off tolerance the d_cosim runs still stopped (slow with the 20 kHz input at
       18.1 us, mismatch sample 4 at 16.85 us).
     - high
     - Row 16. The two stops that were traced lay at edges whose end breakpoint the PULSE
       clock had dropped.
     - ``effective_control`` and ``effective_control_mismatch``
   * - 24
     - The d_cosim sequencer raised ready 2.1 to 2.6 us after en instead of 3.85 us, because
       the adc_bridge's unknown level between its thresholds made Verilog count every edge
       twice.
     - high
     - The adc_bridge has one threshold at mid-supply.
     - ``cosim_ready`` (project row, every corner of the control runs)
   * - 25
     - Timed sources in place of the sequencer made three stopped runs finish, so the logic
       looked like the cause.
     - medium
     - The logic only moved the step sequence. The cause is row 16, and every sign-off run keeps
       the sequencer's logic and the kit's output buffers.
     - ``doc/failures/simulation-timestep.md``
   * - 26
     - 20 long runs at the sign-off tolerance need about 6 CPU-hours, over the CI aim.
     - high
     - The sign-off integrates with the trapezoidal method, which takes fewer steps than gear
       at the same reltol, and the clock edges are segmented (row 28). The rate is measured per
       bench and CI is kept under 90 minutes, with ``ci-time`` listed when over 60.
     - CPU table of the closing note
   * - 27
     - The lock gained the limits of ota and int1_rc, and the lock check fails until the project
       holds equal copies.
     - medium
     - Both are copied, unused until the layout.
     - The sign-off's lock check
   * - 28
     - With every breakpoint in place, control at slow and 0.9 full scale DC still stopped at
       155.1 us, and the offset bench stopped once at a crossed corner, both a fraction of a
       nanosecond into a rising edge.
     - high
     - The first step after the corner of the clock ramp was rejected and restarted at 0.12 ps,
       and by the time the comparators decided it had grown back to 0.28 ns, on which Newton
       diverged. Each clock edge is four straight segments, so the step is held to 25 ps there.
     - ``effective_control`` at slow; ``make crossed``; ``doc/failures/simulation-timestep.md``
   * - 29
     - The powered-down converter had no operating point at slow, so the wakeup bench started
       with ``uic`` and the power-down state was left undefined.
     - medium
     - The divider's open string, and with it vcm, vcm1 and the int1 network, is pulled to vss
       in power-down. The wakeup bench starts from the powered-down operating point.
     - ``wakeup_time`` and ``wakeup_valid`` at every corner, ``powerdown_current``;
       ``doc/failures/wakeup-operating-point.md``

Fourth reading
--------------

The design that met every row on the schematic and the model was read block by block, with short
schematic runs of its own beside the reading, and the plan for the work that follows was read
against it. The rows below are the faults it showed and the fixes that went into the design.
None of them was caught by a row before, so each fix comes with the row or bench case that
would have caught it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - At fast, 1 to 3 us after en fell at the end of a burst, the supply current was above 1 uA
       for about 9 us. x1 and x2 floated near 0.45 V, the followers stayed on, and their current
       ran through the T-network and Rin into the monitor's outputs. The power-down bench never
       enabled the part.
     - high
     - x1 and x2 are pulled into en, which is low in power-down, by small NMOS switches on enb
       inside the OTA and the follower block. Both states are low within about 1 us of en
       falling, and the followers turn off. While converting, en sits above both states, so
       the switches leak picoamperes.
     - ``powerdown_current`` at fast, cold and after a burst at 0.9 full scale, and the
       restart case of ``wakeup``
   * - 31
     - The OTA's CMFB sense pairs steered fully beyond about 50 mV per side, so the x1 common
       mode followed the higher output: 111 mV low at slow with x1 at -0.3 V.
     - high
     - x1p and x1n are averaged through two 1 MOhm rppd resistors, each bypassed by a small
       cap_cmim, into one undegenerated sense pair.
     - Project row ``ota_cm_swing`` at every corner, ``ota_cm_pm``, ``int1_noise``
   * - 32
     - gmc's cascode gates sat at the input common mode, so the input pair and its tails had no
       saturation margin. At slow the low-side tail fell to 37 mV at x1 = 0.3 V against a Vdsat
       of 0.14 V, and Gm2 ranged from 0.37 to 1.86 times its value at zero.
     - high
     - gmc is a folded cascode. The input drains join the PMOS load nodes, so nothing stacks
       above the inputs. The input pair (40/2 um) runs near weak inversion, the tails are 24/2
       um, and the load shift comes from a PMOS diode in strong inversion instead of a resistor
       drop. The margins per corner are in ``doc/failures/gmc-input-headroom.md``.
     - Project row ``gmc_gm_flat`` at every corner, ``gmc_cm_pm``
   * - 33
     - The model's Gm2 curve came from gmc driven by ideal sources symmetric about vcm1, a drive
       the loop never gives. The OTA-driven curve was 14 % and 49 % higher at 0.173 and 0.3 V.
     - medium
     - The block run takes the curve from int1 driving gmc, over plus and minus 0.3 V.
     - ``sndr``, ``model_agreement``, ``tests/test_blocks.py``
   * - 34
     - The wake-up bench judged bias settling as 2 % of a gate voltage (6 to 12 % of the
       current), ran one phase of en against the clock, and never restarted from a short sleep.
     - medium
     - Each bias line's band is the voltage step for 2 % more reference current, taken in the
       same deck. The two polarity runs take the worst phase and en rising with clk high, and
       one of them restarts after 2 us of sleep.
     - ``wakeup_time`` and ``wakeup_valid`` at every corner, every case
   * - 35
     - The T-network arms were single serpentines and the OTA's degeneration and CMFB resistors
       set their ratios through bend corrections, so none of them could be drawn common-centroid
       with the units they must match.
     - medium
     - Each T arm is two straight 525 kOhm units. The OTA's resistors are whole numbers of one
       20 kOhm unit.
     - ``ota_cm_pm``, the CM offset in ``ota_cm``, and the layout of the first integrator
   * - 36
     - Multi-finger devices carried single-finger junction areas and perimeters (XM1p, 12
       fingers: 32.64p against the kit's 18.2p drain and 20.6p source).
     - medium
     - Every multi-finger device carries the kit's finger formula.
     - Every row, rerun after the change
   * - 37
     - The monitor's source impedance was written in three benches, and the pin table gave none,
       though the estimator's gain moves by about Rs/212 kOhm.
     - medium
     - One parameter, ``rs_mon`` in ``benches/monitor.spi``. Every fit prints the value it
       assumed, and the datasheet gives the allowed range.
     - ``fit_source_ohm`` in ``dc``, ``halfscale`` and ``sndr``
   * - 38
     - At 64 steps a period the model applied the comparator's 0.59 ns decision delay as 3.9 ns.
     - low
     - The model splits the integration step at the measured comparator delay.
     - ``sndr``, ``tests/test_model_commands.py``
   * - 39
     - A replica bias on gmc's cascodes moves the input's drain, not the low-side tail, which is
       the input's source, so it cannot close the stack at both slow and fast.
     - high
     - Row 32: the levers that move the source.
     - Project row ``gmc_gm_flat``
   * - 40
     - Degenerating the OTA's CMFB pairs would divide their Gm by four or five and multiply the
       static CM error, 13 to 15 mV, as much.
     - medium
     - Row 31: averaging into one undegenerated pair.
     - ``ota_cm_swing``, CM offset in ``ota_cm``
   * - 41
     - Three more wake-up cases would add about 23 CPU-minutes and rerun under the planted fault,
       and device probes would fail on the extracted OTA.
     - medium
     - Row 34: the cases are folded into the two polarity runs and the judge reads node
       voltages only.
     - CPU time of ``wakeup`` in the closing note
   * - 42
     - ngspice lowers trtol to 1 in any deck with an XSPICE device, so the long benches ran at
       trtol 1 while the tolerance study said 7 and never moved trtol.
     - medium
     - The study is corrected and has a column at trtol 7 at every corner of the long benches.
       Every figure moved by less than a tenth of its margin and ready did not move, so the
       sign-off keeps trtol at 7 in those decks (``set xtrtol=7``).
     - ``doc/tolerance-study.md``, ``make trtol``

Fifth reading
-------------

The plan for drawing the first integrator was read against the kit notes and the sign-off's
help before the first line of the layout script, and the drawing brought its own failures. Each
row names the check that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 43
     - The sign-off checks listed leaves only, so the wiring between ota and int1_rc would get
       no DRC, LVS or extraction, and x1p and x1n crossed at the assembly would pass every row.
     - high
     - int1_rc carries the wiring to the gap, where short metal3 straps meet the OTA's pins.
       ``make layout``, which CI runs, extracts the assembly with both leaves as subcells and
       compares its straps and ports with int1 in netgen, the leaves as black boxes.
     - ``make layout`` (``flow/lvs.tcl``)
   * - 44
     - A moved C1 unit cannot be a planted layout fault: LVS merges the units and no row sees
       the placement.
     - medium
     - The planted layout fault crosses the two Rdac chains at one unit pair, so that dp
       reaches vgp and the first DAC feeds back with the wrong sign. Magic's DRC stays clean.
     - Fault ``crossed_rdac_chains`` of ``signoff/int1_rc.toml``, caught by ``lvs``
   * - 45
     - On IHP the sign-off runs only the kit's KLayout deck, so Magic's DRC would never run.
     - medium
     - ``make layout`` runs Magic's full DRC on flat copies of ota, int1_rc and int1 and fails
       on any error. Magic checks each subcell alone, where the generators' own small pads
       break the area rules, so the copy is flat.
     - ``make layout`` (``build/layout/*.drc``)
   * - 46
     - Once int1_rc has a layout key every bench simulates its extraction, so the planted
       circuit fault that patched only ``circuits/int1_rc.spice`` would no longer move sndr.
     - high
     - The fault patches the schematic and the layout script alike and draws the layout again
       (``build = "make layout"``). A sink of daci at half width was tried first and moved
       sndr by 4 dB only, because the fit follows the smaller kappa2.
     - Fault ``double_rdac_units`` of ``signoff/tekra.toml``, caught by ``sndr``
   * - 47
     - Magic extracts every finger as its own device, so ota grows from 34 transistors to 117
       and every long run slows with the count.
     - high
     - The long runs simulate an extraction with the parallel fingers merged
       (``flow/extract.tcl``), which keeps every wiring capacitor. A 20 us control run at fast
       took 1 to 6 % longer than the schematic on it, and 28 to 45 % longer on Magic's own.
     - ``doc/cpu-time.md``, the CPU table of each closing note
   * - 48
     - Magic's MIM.e check flags any TopMetal1 that leaves a MIM top plate, even one of the
       same net, and abutted Miller units broke TM1.b.
     - medium
     - Top plates are joined on TopMetal2 through TopVia2, and the units stand 1 um apart.
     - Magic's DRC in ``make layout``, ``drc`` of both analog configurations
   * - 49
     - The geometry reader of the layout script assumed 0.005 um units, but Magic leaves out
       ``magscale 1 2`` when every coordinate of a cell is even, so a 14 um MIM was read at
       half its size.
     - medium
     - The reader takes the scale from the file.
     - ``lvs`` of ``signoff/ota.toml``
   * - 50
     - The virtual grounds carry far more than their 8 fF estimate once drawn: the OTA's inputs
       about 107 fF each (the 12-finger pair and its wiring) and int1_rc's vgp and vgn about
       65 fF each, of which 21 fF is between the two. The loop's phase margin falls with it.
     - medium
     - The estimates of the wrapper and the block benches keep only the straps (1 fF each), and
       the stability rows are judged on the extraction.
     - ``ota_loop_pm`` of ``signoff/ota.toml`` and ``int1_loop_pm`` of
       ``signoff/int1_rc.toml`` on Magic's extraction, and both OTA rows of
       ``signoff/tekra.toml`` on the merged one
   * - 51
     - netgen could not match the flat assembly, nor int1_rc alone, because it broke the exact
       symmetry of the two halves by property value before it used the pin names.
     - low
     - The assembly's LVS keeps the leaves as black boxes, and the leaves are matched by the
       sign-off's own LVS.
     - ``make layout``, ``lvs`` of both analog configurations

Documents
---------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 52
     - Neither document said that the fit holds only at its own supply, nor that en must be low
       while vdd rises; a reading could be scaled, or ready rise early.
     - medium
     - Both now say so.
     - No row; documents only
