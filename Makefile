# ascolgate build and tests

BUILD := build
IVERILOG := iverilog -g2012 -Wall
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt,ss_cold,ss_hot,ff_hot
CROSSINGS := ss_cold,ff_hot_low,ff_cold,ss_hot_passives_low,ff_cold_passives_high
JOBS ?= 8

.PHONY: build model-build test check signoff seqr-test seqr-reset flow script-test cosim-smoke cases clean chain corners mc range wake wake-time pixel-dc overload crossings offset-200 \
	layout drc lvs pex layout-png model model-inl256 model-line640

MODEL_SOURCES := model/model_params.sv model/channel_model.sv model/bank_model.sv
MODEL_HEADERS := model/bank_harness.svh model/column_scan.svh

build: $(BUILD)/rtl/seqr_cosim.vvp model-build

model-build: $(BUILD)/model/model_tb.vvp

# The sequencer's clock gate is a kit cell, simulated from the kit's own
# functional model
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
SEQR := rtl/seqr.sv $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v
SEQR_DEFINES := -DFUNCTIONAL -DUNIT_DELAY=

# Compile the sequencer for d_cosim
$(BUILD)/rtl/seqr_cosim.vvp: rtl/seqr_cosim.sv $(SEQR)
	mkdir -p $(@D)
	$(IVERILOG) $(SEQR_DEFINES) -s seqr_cosim -o $@ $^

# Compile the channel model and its testbench
$(BUILD)/model/model_tb.vvp: $(MODEL_SOURCES) model/model_tb.sv $(MODEL_HEADERS)
	mkdir -p $(@D)
	$(IVERILOG) -I model -s model_tb -o $@ $(filter %.sv,$^)

# Run the own tests, then sign off every configuration
test: check signoff

check: seqr-test seqr-reset script-test cosim-smoke

# The configurations run side by side, because the faults of the models
# configuration leave most cores idle; each one's output is printed when it
# ends. A status left from an earlier run is removed first, so a run that
# writes none fails.
signoff: build layout
	@echo "open items, signoff/pending:"
	@cat signoff/pending
	@mkdir -p $(BUILD)
	@rm -f $(BUILD)/signoff-*.status
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config, output in $(BUILD)/signoff-$$name.log"; \
		( signoff run $$config -j $(JOBS) > $(BUILD)/signoff-$$name.log 2>&1; \
			echo $$? > $(BUILD)/signoff-$$name.status ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config"; \
		cat $(BUILD)/signoff-$$name.log; \
		[ "$$(cat $(BUILD)/signoff-$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

# Run the whole channel at typical
chain: build
	signoff sim signoff/ascolgate.toml chain --corner tt --samples 0

# Run the whole channel at every corner
corners: build
	signoff sim signoff/ascolgate.toml chain --corner $(CORNERS) --samples 0 -j $(JOBS)

# Run the offset bench with 30 fixed-seed mismatch samples at three corners,
# and the channel with 10 at typical
mc: build layout
	signoff sim signoff/ascolgate.toml offset --corner tt,ss_cold,ff_hot --samples 30 -j $(JOBS) --out $(BUILD)/signoff/mc-offset
	signoff sim benches/records.toml chain --corner tt --samples 10 -j $(JOBS) --out $(BUILD)/signoff/mc-chain

# Run the model bench at typical: the block parameters, the transistor
# reference and the model against it
model: build layout
	signoff sim signoff/ascolgate.toml model --corner tt --samples 0 --out $(BUILD)/signoff/model

# Model records from the typical parameter file of make model
MODEL_PARAMS ?= $(BUILD)/signoff/model/spec/model/tt/model_params.txt
MODEL_RECORDS := $(BUILD)/model/inl256_tb.vvp $(BUILD)/model/line640_tb.vvp

$(MODEL_RECORDS): $(BUILD)/model/%_tb.vvp: $(MODEL_SOURCES) model/%_tb.sv $(MODEL_HEADERS)
	mkdir -p $(@D)
	$(IVERILOG) -I model -s $*_tb -o $@ $(filter %.sv,$^)

# Sweep 256 photocurrent levels at both gains
model-inl256: $(BUILD)/model/inl256_tb.vvp
	tclsh scripts/model_records.tcl inl256 $(MODEL_PARAMS)

# Read a 640-column line of ten banks on one bus
model-line640: $(BUILD)/model/line640_tb.vvp
	tclsh scripts/model_records.tcl line640 $(MODEL_PARAMS)

# Record the buffer range and wake runs and the pixel levels
range:
	signoff sim benches/records.toml range --corner $(CORNERS) --samples 0 -j $(JOBS)

wake:
	signoff sim benches/records.toml wake --corner $(CORNERS) --samples 0 -j $(JOBS)

# Record the bias-up time of the pair at wake, at every corner and crossing
wake-time:
	signoff sim benches/records.toml wake_time --corner $(CORNERS),ff_hot_low,ff_cold,ss_hot_passives_low,ff_cold_passives_high --samples 0 -j $(JOBS)

pixel-dc:
	signoff sim benches/records.toml pixel_dc --corner $(CORNERS) --samples 0 -j $(JOBS)

# Record the overload run and each block's shortest bench at the crossing corners
overload:
	signoff sim benches/records.toml overload --corner $(CORNERS),ff_hot_low,ff_cold,ss_hot_passives_low,ff_cold_passives_high --samples 0 -j $(JOBS)

# Run the offset bench with 200 fixed-seed mismatch samples at typical
offset-200: build
	signoff sim signoff/ascolgate.toml offset --corner tt --samples 200 -j $(JOBS)

crossings:
	signoff sim benches/records.toml settle ctia_loop pixel_dc offset stability vcm_loop vcm_shift power --corner $(CROSSINGS) --samples 0 -j $(JOBS)

# Draw the buffer pair in Magic. The log keeps Magic's own chatter; the
# script's progress lines are printed.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/colbuf.tcl > $(BUILD)/layout/magic.log 2>&1; \
		status=$$?; grep '^colbuf:' $(BUILD)/layout/magic.log; \
		if [ $$status -ne 0 ] || ! grep -q '^colbuf: written' $(BUILD)/layout/magic.log; then \
			echo "layout: failed, log in $(BUILD)/layout/magic.log"; exit 1; fi

# Check the drawn pair
drc: layout
	signoff run signoff/colbuf.toml --only drc

lvs: layout
	signoff run signoff/colbuf.toml --only lvs

# Extract the pair and settle it on the bus at typical and at the slow, hot corner
pex: layout
	signoff extract signoff/colbuf.toml colbuf
	signoff sim signoff/colbuf.toml settle --corner tt,ss_hot --samples 0 -j 2 --out $(BUILD)/signoff/layout-pex

# Redraw the layout picture in doc/
layout-png: layout
	klayout -zz -r layout/colbuf_png.py

# Run the self-checking sequencer testbench
seqr-test:
	mkdir -p $(BUILD)/tests
	$(IVERILOG) $(SEQR_DEFINES) -s seqr_tb -o $(BUILD)/tests/seqr_tb.vvp $(SEQR) tests/seqr_tb.sv
	vvp -n $(BUILD)/tests/seqr_tb.vvp

# Run the reset test, which must find no unknown output
seqr-reset:
	mkdir -p $(BUILD)/tests
	$(IVERILOG) $(SEQR_DEFINES) -s seqr_reset_tb -o $(BUILD)/tests/seqr_reset_tb.vvp $(SEQR) tests/seqr_reset_tb.sv
	vvp -n $(BUILD)/tests/seqr_reset_tb.vvp > $(BUILD)/tests/seqr_reset.log; \
		status=$$?; cat $(BUILD)/tests/seqr_reset.log; \
		[ $$status -eq 0 ] && tail -n 1 $(BUILD)/tests/seqr_reset.log | grep -q '^unknown_outputs = 0$$'

# Run the sequencer through the stock OpenROAD flow on sky130hd
flow:
	tclsh scripts/flow.tcl

# Run the measurement scripts on their known-answer inputs
script-test:
	tclsh tests/run_scripts.tcl

# Rewrite the known-answer inputs from their generator
cases:
	tclsh tests/cases/make_cases.tcl

# Run one line through the co-simulated sequencer. Plain ngspice does not
# replace $ROOT, so a copy of the include file is made with the path
# relative to the run folder.
cosim-smoke: build
	rm -rf $(BUILD)/cosim_smoke
	mkdir -p $(BUILD)/cosim_smoke/rtl
	sed 's|\$$ROOT|../..|g' rtl/seqr_cosim.spice > $(BUILD)/cosim_smoke/rtl/seqr_cosim.spice
	cd $(BUILD)/cosim_smoke && timeout 300 ngspice -b ../../tests/cosim_smoke.sp > smoke.log 2>&1; \
		status=$$?; grep -E ': (pass|FAIL)$$| passed, ' smoke.log; \
		if [ $$status -ne 0 ]; then echo "cosim-smoke: ngspice exit status $$status, log in $(BUILD)/cosim_smoke/smoke.log"; fi; \
		exit $$status

clean:
	rm -rf $(BUILD)

# Write the datasheet and its plots from the last full sign-off run (make
# signoff), naming that run, for example RUN="the CI run of commit 1234567"
datasheet:
	tclsh scripts/datasheet.tcl "$(RUN)"

plots:
	tclsh scripts/plots.tcl
