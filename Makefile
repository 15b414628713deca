# ==============================================================================
# Makefile : logic build, tests, layout and sign-off
# ==============================================================================

SHELL       := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

PYTHON  ?= python3
IVERILOG = iverilog -g2012 -Wall
VVP      = vvp -N

RTL         = rtl/cmd_ctrl.sv rtl/cmd_gray2bin.sv rtl/cmd_logic.sv
TESTS       = $(sort $(wildcard tests/rtl/*_tb.sv))
GATE_TESTS  = tests/rtl/cmd_sequence_tb.sv tests/rtl/cmd_reset_tb.sv
RTL_IMAGES  = $(patsubst tests/rtl/%.sv,build/rtl/tests/%.vvp,$(TESTS))
GATE_IMAGES = $(patsubst tests/rtl/%.sv,build/synth/tests/%.vvp,$(GATE_TESTS))

CELLS_LIB     = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS_SPICE   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CELLS_VERILOG = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

.PHONY: all rtl test-images test-rtl synth test-gates cosim-smoke clean

all: rtl test-rtl synth test-gates

# ------------------------------------------------------------------------------
# Cosimulation image
# ------------------------------------------------------------------------------

rtl: build/rtl/cmd_logic.vvp

build/rtl/cmd_logic.vvp: $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -s cmd_logic -o $@ $(RTL)

# ------------------------------------------------------------------------------
# Icarus tests
# ------------------------------------------------------------------------------

test-images: $(RTL_IMAGES) $(GATE_IMAGES)

build/rtl/tests/%.vvp: tests/rtl/%.sv tests/rtl/timed_comparator.svh $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -I tests/rtl -o $@ $(RTL) $<

# Run every testbench, then fail if any one exited non-zero or did not end
# with a clean summary line.
test-rtl: $(RTL_IMAGES)
	@status=0; \
	for image in $(RTL_IMAGES); do \
	    name=$$(basename $$image .vvp); \
	    echo "== $$name"; \
	    $(VVP) $$image | tee build/rtl/tests/$$name.log || status=1; \
	    tail -n 1 build/rtl/tests/$$name.log | grep -Eq '^[0-9]+ passed, 0 failed$$' || status=1; \
	done; \
	if [ $$status -ne 0 ]; then echo "test-rtl: FAILED"; else echo "test-rtl: all passed"; fi; \
	exit $$status

# ------------------------------------------------------------------------------
# Synthesis to kit cells
# ------------------------------------------------------------------------------

# Keep lpflow cells out because they carry extra supply pins in the kit.
# Buffer the clock in two stages, because its pin may have 100 ns edges and a
# slow edge on 50 flip-flop clock pins races data through them. Mark the
# kit's clock pins first, since read_liberty leaves them unmarked. Name every
# cell before writing, so the Verilog and JSON netlists share cell names and
# the power bench can load the flip-flop states found in Icarus.
SYNTH_SCRIPT = \
	read_liberty -lib $(CELLS_LIB); \
	read_slang $(RTL) --top cmd_logic; \
	hierarchy -check -top cmd_logic; \
	synth -top cmd_logic -flatten; \
	dfflibmap -liberty $(CELLS_LIB); \
	setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__df*/CLK; \
	clkbufmap -buf sky130_fd_sc_hd__clkbuf_4 X:A -inpad sky130_fd_sc_hd__clkbuf_1 X:A; \
	abc -liberty $(CELLS_LIB) -dont_use sky130_fd_sc_hd__lpflow_*; \
	opt_clean -purge; \
	hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	insbuf -buf sky130_fd_sc_hd__buf_1 A X; \
	opt_clean -purge; \
	check -assert; \
	rename -enumerate; \
	tee -o build/synth/cmd_logic.stat stat -liberty $(CELLS_LIB); \
	write_verilog -noattr build/synth/cmd_logic.v; \
	write_json build/synth/cmd_logic.json

synth: build/synth/cmd_logic.spice

# Keep TMPDIR short because abc hangs on a long temporary path
build/synth/cmd_logic.v build/synth/cmd_logic.json &: $(RTL) Makefile
	@mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -p '$(SYNTH_SCRIPT)'

build/synth/cmd_logic.spice build/synth/cmd_logic_cells.spice build/synth/cmd_logic_flops.txt &: \
        build/synth/cmd_logic.json tools/replay/netlist_spice.py
	$(PYTHON) tools/replay/netlist_spice.py build/synth/cmd_logic.json $(CELLS_SPICE) cmd_logic \
	    build/synth/cmd_logic.spice --cells build/synth/cmd_logic_cells.spice \
	    --flops build/synth/cmd_logic_flops.txt

# ------------------------------------------------------------------------------
# Gate-level tests
# ------------------------------------------------------------------------------

# Rerun the testbenches of the top on the synthesised netlist
build/synth/tests/%.vvp: tests/rtl/%.sv tests/rtl/timed_comparator.svh build/synth/cmd_logic.v
	@mkdir -p $(@D)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -I tests/rtl -o $@ \
	    $(CELLS_VERILOG)/primitives.v $(CELLS_VERILOG)/sky130_fd_sc_hd.v build/synth/cmd_logic.v $<

test-gates: $(GATE_IMAGES)
	@status=0; \
	for image in $(GATE_IMAGES); do \
	    name=$$(basename $$image .vvp); \
	    echo "== $$name on gates"; \
	    $(VVP) $$image | tee build/synth/tests/$$name.log || status=1; \
	    tail -n 1 build/synth/tests/$$name.log | grep -Eq '^[0-9]+ passed, 0 failed$$' || status=1; \
	done; \
	if [ $$status -ne 0 ]; then echo "test-gates: FAILED"; else echo "test-gates: all passed"; fi; \
	exit $$status

# ------------------------------------------------------------------------------
# ngspice smoke decks
# ------------------------------------------------------------------------------

# Fail on a missing image because d_cosim then runs on with every output low
define run_deck
	@mkdir -p build/logic
	ngspice -b $(1) > build/logic/$(2).log 2>&1
	@! grep -q "Unable to open input file" build/logic/$(2).log
	@grep -E '^[a-z_0-9]+ = [0-9.e+-]+$$' build/logic/$(2).log
	@grep -Eq '^ready_ms = [0-9]' build/logic/$(2).log
endef

# Expect the deck's codes, six presets a line, and ready 178 edges after por_n
SMOKE_EXPECTED = trim1 = 27|trim2 = 40|trim3 = 13|preset_pulses2 = 6|preset_pulses3 = 6|preset_pulses4 = 6

cosim-smoke: rtl
	$(call run_deck,benches/logic/cosim_smoke.sp,cosim_smoke)
	@test $$(grep -cxE '$(SMOKE_EXPECTED)' build/logic/cosim_smoke.log) -eq 6
	@awk '/^ready_ms = / { found = 1; ok = ($$3 > 5.38 && $$3 < 5.42) } \
	    END { exit !(found && ok) }' build/logic/cosim_smoke.log

clean:
	rm -rf build/rtl build/synth build/logic build/gds build/flow

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

# KLayout's own Python renders the picture
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-png

layout: build/gds/cmd_stage_trim.gds

build/gds/cmd_stage_trim.gds: layout/cmd_stage_trim.py
	@mkdir -p $(@D)
	$(PYTHON) layout/cmd_stage_trim.py $@

layout-png: doc/cmd_stage_trim_layout.png

doc/cmd_stage_trim_layout.png: build/gds/cmd_stage_trim.gds tools/plot_layout.py
	$(KLAYOUT_PYTHON) tools/plot_layout.py $< $@

# ------------------------------------------------------------------------------
# OpenROAD flow
# ------------------------------------------------------------------------------

# Run the kit's stock flow with every output under build/flow. Start each run
# afresh, because the flow skips a step whose output is newer than its inputs
# and the hooks are not among them. Keep TMPDIR short for abc, as above.
FLOW_CONFIG  = flow/cmd_logic/config.mk
FLOW_SOURCES = $(FLOW_CONFIG) flow/cmd_logic/constraint.sdc flow/cmd_logic/names.tcl \
               flow/cmd_logic/corners.tcl
FLOW_WORK    = build/flow
FLOW_RESULTS = $(FLOW_WORK)/results/sky130hd/cmd_logic/base
FLOW_REPORTS = $(FLOW_WORK)/reports/sky130hd/cmd_logic/base
FLOW_NETLIST = $(FLOW_RESULTS)/6_final.v

# Write the ports in the RTL's order, because the flow sorts them by name and
# every deck connects cmd_logic by position
LOGIC_PORTS = din control trim result

# Drop cells with no function, such as taps and fill, from the SPICE netlist
PHYSICAL_CELLS = sky130_fd_sc_hd__tapvpwrvgnd_* sky130_fd_sc_hd__fill_* sky130_fd_sc_hd__decap_*

.PHONY: flow

flow: build/flow/cmd_logic.spice

$(FLOW_NETLIST) $(FLOW_REPORTS)/6_corner_slack.rpt &: $(RTL) $(FLOW_SOURCES)
	rm -rf $(FLOW_WORK)/logs $(FLOW_WORK)/objects $(FLOW_WORK)/reports $(FLOW_WORK)/results
	@mkdir -p $(FLOW_WORK)
	@echo "flow: stock OpenROAD flow on cmd_logic, log in $(FLOW_WORK)/flow.log"
	@started=$$(date +%s); \
	if ! TMPDIR=/tmp $(MAKE) --no-print-directory -C $(FLOW_HOME) \
	        DESIGN_CONFIG=$(CURDIR)/$(FLOW_CONFIG) WORK_HOME=$(CURDIR)/$(FLOW_WORK) finish \
	        > $(FLOW_WORK)/flow.log 2>&1; then \
	    tail -n 30 $(FLOW_WORK)/flow.log; echo "flow: FAILED"; exit 1; \
	fi; \
	echo "flow: done in $$(( $$(date +%s) - started )) s"

# Read the flow's netlist against the kit's Liberty, which gives pin directions
FLOW_JSON_SCRIPT = \
	read_liberty -lib $(CELLS_LIB); \
	read_verilog $(FLOW_NETLIST); \
	hierarchy -check -top cmd_logic; \
	write_json build/flow/cmd_logic.json

build/flow/cmd_logic.json: $(FLOW_NETLIST)
	TMPDIR=/tmp yosys -q -l build/flow/netlist.log -p '$(FLOW_JSON_SCRIPT)'

build/flow/cmd_logic.spice build/flow/cmd_logic_cells.spice build/flow/cmd_logic_flops.txt &: \
        build/flow/cmd_logic.json tools/replay/netlist_spice.py
	$(PYTHON) tools/replay/netlist_spice.py build/flow/cmd_logic.json $(CELLS_SPICE) cmd_logic \
	    build/flow/cmd_logic.spice --cells build/flow/cmd_logic_cells.spice \
	    --flops build/flow/cmd_logic_flops.txt --physical $(foreach cell,$(PHYSICAL_CELLS),'$(cell)') \
	    --port-order $(LOGIC_PORTS)

# ------------------------------------------------------------------------------
# Set-up, tests and sign-off
# ------------------------------------------------------------------------------

CONFIGS = signoff/cmd_adc.toml signoff/cmd_stage_trim.toml
TOOLS   = ngspice iverilog vvp yosys openroad klayout signoff

.PHONY: setup tools pytest signoff test

setup: tools
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

tools:
	@for tool in $(TOOLS); do \
	    command -v $$tool >/dev/null || { echo "setup: $$tool is missing"; exit 1; }; \
	done
	@test -d "$(PDK_ROOT)/sky130A" || { echo "setup: PDK_ROOT has no sky130A"; exit 1; }
	@test -d "$(FLOW_HOME)/platforms/sky130hd" || { echo "setup: FLOW_HOME has no sky130hd platform"; exit 1; }
	@test -f /usr/local/lib/ngspice/ivlng.so || { echo "setup: ngspice has no Icarus shim"; exit 1; }

pytest:
	$(PYTHON) -m pytest -q tests

# Run every configuration side by side, each into its own log, then print the
# logs in turn and fail if any verdict failed. The small configurations fill
# the cores that the long benches of cmd_adc leave idle near its end.
signoff: setup rtl synth layout flow
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( if signoff run $$config > build/logs/$$name.log 2>&1; \
	      then echo 0; else echo 1; fi > build/logs/$$name.status ) & \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; \
	    cat build/logs/$$name.log; \
	    test "$$(cat build/logs/$$name.status)" = 0 || status=1; \
	done; \
	exit $$status

test: setup pytest test-rtl test-gates signoff

# ------------------------------------------------------------------------------
# Crossing corners, outside CI
# ------------------------------------------------------------------------------

# Run each bench at each crossing corner, two runs at a time, then collect
# the figures and row verdicts into build/crossings/results.md. Keep each
# run's log and status beside its folder, because signoff sim refuses an
# output folder holding files of others. Cap OpenMP at one thread, because
# follower_loop and stage leave ngspice at its default of two.
CROSSING_CONFIG  = crossings/cmd_crossings.toml
CROSSING_CORNERS = slow_hot fast_hot_low slow_passive_low fast_passive_high
CROSSING_BENCHES = bias_loop stage startup follower_loop
CROSSING_JOBS    = 2

.PHONY: crossings

crossings:
	@rm -rf build/crossings
	@mkdir -p build/crossings
	@total=$$(( $(words $(CROSSING_BENCHES)) * $(words $(CROSSING_CORNERS)) )); \
	for bench in $(CROSSING_BENCHES); do \
	    for corner in $(CROSSING_CORNERS); do echo "$$bench $$corner"; done; \
	done | OMP_THREAD_LIMIT=1 xargs -P $(CROSSING_JOBS) -L 1 bash -c ' \
	    run=build/crossings/$$0/$$1; mkdir -p build/crossings/$$0; \
	    echo "crossings: start $$0 at $$1"; \
	    if signoff sim $(CROSSING_CONFIG) $$0 --corner $$1 --out $$run > $$run.log 2>&1; \
	    then echo 0 > $$run.status; else echo 1 > $$run.status; fi; \
	    count=$$(ls build/crossings/*/*.status | wc -l); \
	    echo "crossings: [$$count/'"$$total"'] $$0 at $$1 ends with status $$(cat $$run.status)"'
	$(PYTHON) tools/crossing_table.py $(CROSSING_CONFIG) build/crossings build/crossings/results.md

# ------------------------------------------------------------------------------
# Model records, outside CI
# ------------------------------------------------------------------------------

# Records of the behavioural model over 200 fixed-seed chips and ten sine
# frequencies, written to build/model/. MODEL_CHIP may name a fitted chip,
# such as the chip.json that the model bench leaves in its folder. model-plots
# draws the records already written into doc/
MODEL_RECORDS = build/model
MODEL_CHIPS   ?= 200

.PHONY: model-records model-linearity model-frequency model-calibration model-plots

model-records: model-linearity model-frequency model-calibration

model-linearity:
	@mkdir -p $(MODEL_RECORDS)
	$(PYTHON) -m model.records linearity $(MODEL_RECORDS) --chips $(MODEL_CHIPS)

model-frequency:
	@mkdir -p $(MODEL_RECORDS)
	$(PYTHON) -m model.records frequency $(MODEL_RECORDS)

model-calibration:
	@mkdir -p $(MODEL_RECORDS)
	$(PYTHON) -m model.records calibration $(MODEL_RECORDS) --chips $(MODEL_CHIPS)

model-plots:
	$(PYTHON) tools/plot_model.py $(MODEL_RECORDS) doc
