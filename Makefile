PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all sequencer sequencer-tb clock flow layout layout-draw plots plots-layout test signoff check dc crossed crossed-runs tolerance trtol clean

all: sequencer clock

sequencer: build/sequencer/sequencer.spice build/sequencer/sequencer_cosim.spice

build/sequencer/sequencer.spice build/sequencer/sequencer_cosim.spice: rtl/sequencer.sv flow/netlist.tcl
	tclsh flow/netlist.tcl

# Self-checking bench of the sequencer around the model, in Icarus
sequencer-tb:
	tclsh benches/sequencer.tcl

clock: build/bench/clock.spi

build/bench/clock.spi: benches/clock.tcl
	tclsh benches/clock.tcl $@

# Stock OpenROAD flow of the sequencer, with its figures printed at the end
flow:
	tclsh flow/sequencer_flow.tcl build/flow

# LAYOUT
# ota, int1_rc and the int1 assembly drawn by flow/layout.tcl, Magic's DRC of each on a flat
# copy, and netgen's LVS of the assembly, which the sign-off does not see.
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout-draw:
	rm -rf build/layout
	mkdir -p build
	$(MAGIC) flow/layout.tcl > build/layout.log 2>&1 || { tail -n 20 build/layout.log; cat build/layout/*.drc; exit 1; }
	grep -h "Magic DRC" build/layout.log

layout: layout-draw
	for cell in ota int1_rc int1; do \
	    EXTRACT_CELL=$$cell $(MAGIC) flow/extract.tcl > build/layout/extract.$$cell.log 2>&1 \
	        || { tail -n 20 build/layout/extract.$$cell.log; exit 1; }; \
	done
	mkdir -p build/layout/lvs
	netgen -batch source flow/lvs.tcl > build/layout/lvs/netgen.log 2>&1
	grep -q "Circuits match uniquely" build/layout/lvs/int1.lvs || { tail -n 40 build/layout/lvs/int1.lvs; echo "int1 assembly: netgen LVS mismatch"; exit 1; }
	! grep -q "Property errors were found" build/layout/lvs/int1.lvs || { grep -B2 -A10 "Property errors" build/layout/lvs/int1.lvs; echo "int1 assembly: netgen LVS mismatch"; exit 1; }
	echo "int1 assembly: netgen LVS match"

test:
	$(PYTHON) -m pytest -q tests

signoff: sequencer clock layout
	$(SIGNOFF) run signoff/ota.toml
	$(SIGNOFF) run signoff/int1_rc.toml
	$(SIGNOFF) run signoff/tekra.toml

check: test signoff

# One DC conversion at the typical corner, printed as the estimator reads it
dc: sequencer clock
	$(SIGNOFF) sim signoff/tekra.toml dc --corner tt --at udc=0.45

# DATASHEET PLOTS
# One sndr run and one wakeup run at the worst corner, then the spectrum and states of the
# model and the wake-up of the model beside the transistors.
PLOT_CORNER ?= fast

plots: sequencer clock
	rm -rf build/plots
	$(SIGNOFF) sim signoff/tekra.toml sndr --corner $(PLOT_CORNER) --samples 0 --out build/plots/run
	$(SIGNOFF) sim signoff/tekra.toml wakeup --corner $(PLOT_CORNER) --samples 0 --out build/plots/wakeup
	$(PYTHON) doc/plots/plot.py build/plots/run/spec/sndr/$(PLOT_CORNER) build/plots/wakeup/spec/wakeup/$(PLOT_CORNER) doc/plots

# LAYOUT PLOTS
# The OTA's loop at PLOT_CORNER on the schematic and on the extraction, and a picture of int1.
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

plots-layout: layout
	rm -rf build/plots-layout
	$(SIGNOFF) sim signoff/ota.toml ota_loop --corner $(PLOT_CORNER) --schematic --out build/plots-layout/schematic
	$(SIGNOFF) sim signoff/ota.toml ota_loop --corner $(PLOT_CORNER) --out build/plots-layout/extracted
	$(PYTHON) doc/plots/loop.py build/plots-layout/schematic/spec/ota_loop/$(PLOT_CORNER)/loop.txt \
	    build/plots-layout/extracted/spec/ota_loop/$(PLOT_CORNER)/loop.txt doc/plots/ota-loop.png --corner $(PLOT_CORNER)
	$(KLAYOUT_PYTHON) doc/plots/layout.py build/layout/int1.gds doc/plots/int1-layout.png

# CROSSED CORNERS
# Each block bench at each corner of benches/crossed.toml, two simulations at a time. A run
# that fails or stops still leaves its log, and the table records it.
CROSSED_CORNERS = tt slow fast ss_cold_high ss_hot_low ff_hot_low ff_cold_high ss_pass_bcs ff_pass_wcs sf_cold_low fs_cold_low
CROSSED_BENCHES = ota_loop ota_cm ota_swing gmc_cm gmc_gm follower offset noise bias dacr
CROSSED_LOGS = $(foreach bench,$(CROSSED_BENCHES),$(foreach corner,$(CROSSED_CORNERS),build/crossed/$(bench).$(corner).log))

crossed: clock
	rm -rf build/crossed
	$(MAKE) -j2 crossed-runs
	tclsh flow/crossed.tcl benches/crossed.toml build/crossed doc/crossed-corners.md

crossed-runs: $(CROSSED_LOGS)

build/crossed/%.log:
	@mkdir -p build/crossed
	-/usr/bin/time -f 'cpu_s = %U %S' -o build/crossed/$*.time $(SIGNOFF) sim benches/crossed.toml $(basename $*) --corner $(patsubst .%,%,$(suffix $*)) -j 1 --out build/crossed/$* > $@.part 2>&1; echo "exit = $$?" >> $@.part
	mv $@.part $@

# TOLERANCE STUDY
# The long benches at tt, at the sign-off tolerances (tekra) and at half reltol and trtol
# (tolerance, from benches/tolerance.toml). The table is kept in doc/tolerance-study.md.
TOLERANCE_LOGS = $(foreach config,tekra tolerance,build/tolerance/control.$(config).log build/tolerance/dc.$(config).log build/tolerance/halfscale.$(config).log)
TOLERANCE_AT_control = --at fin=0
TOLERANCE_AT_dc = --at udc=-0.9

tolerance: sequencer clock
	$(MAKE) -j6 $(TOLERANCE_LOGS)
	tail -n 4 $(TOLERANCE_LOGS)

build/tolerance/%.log:
	@mkdir -p build/tolerance
	-$(SIGNOFF) sim $(if $(filter tekra,$(subst .,,$(suffix $*))),signoff/tekra.toml,benches/tolerance.toml) \
	    $(basename $*) --corner tt $(TOLERANCE_AT_$(basename $*)) --samples 0 --out build/tolerance/$* > $@.part 2>&1; \
	    echo "exit = $$?" >> $@.part
	mv $@.part $@

# TRTOL STUDY
# The long benches at every corner with trtol 1, the step control that ngspice forces on a deck
# with XSPICE devices (benches/trtol1.toml), and at the sign-off's trtol of 7 (signoff/tekra.toml).
TRTOL_CASES = $(foreach corner,tt slow fast,control_dc.$(corner) control_sine.$(corner) halfscale.$(corner)) dc_low.tt
TRTOL_LOGS = $(foreach case,$(TRTOL_CASES),$(foreach config,tekra trtol1,build/trtol/$(case).$(config).log))
TRTOL_JOBS ?= 4
TRTOL_BENCH_control_dc = control --at fin=0
TRTOL_BENCH_control_sine = control --at fin=20000
TRTOL_BENCH_halfscale = halfscale
TRTOL_BENCH_dc_low = dc --at udc=-0.9
trtol_word = $(word $(1),$(subst ., ,$(2)))

trtol: sequencer clock
	$(MAKE) -j$(TRTOL_JOBS) $(TRTOL_LOGS)
	grep -H 'state_peak_v\|ready_us\|error_pct_fs\|model_gap_pct_fs\|cpu_s\|exit' $(TRTOL_LOGS)

build/trtol/%.log:
	@mkdir -p build/trtol
	-/usr/bin/time -f 'cpu_s = %U %S' -o build/trtol/$*.time \
	    $(SIGNOFF) sim $(if $(filter tekra,$(call trtol_word,3,$*)),signoff/tekra.toml,benches/trtol1.toml) \
	    $(TRTOL_BENCH_$(call trtol_word,1,$*)) --corner $(call trtol_word,2,$*) \
	    --samples 0 -j 1 --out build/trtol/$* > $@.part 2>&1; echo "exit = $$?" >> $@.part
	cat build/trtol/$*.time >> $@.part
	mv $@.part $@

clean:
	rm -rf build
