# Humvert build and test. `make test` is what CI runs.

BUILD := build
SIGNOFF := signoff
CONFIG := signoff/humvert.toml
# Every configuration in signoff/ runs in CI; one that fails does not stop the others.
CONFIGS := signoff/puf_core.toml signoff/crossings.toml $(CONFIG)
# Ten runs at once on CI's eight cores. The twenty discharge_ramp runs come last in humvert's queue and
# held its end for about 51 minutes in the run of 87303b8 (doc/cpu.md).
SIGNOFF_JOBS := 10
# puf_core spends much of its time in DRC, LVS and extraction on one core, so it runs beside crossings,
# and its report is printed after crossings'. The two share the ten slots: with thirteen, two crossing
# and core runs went past their limits.
CORE_CONFIG := signoff/puf_core.toml
CORE_JOBS := 2
CROSSINGS_JOBS := 8
GENERATED := circuits/puf_core.sp circuits/puf_macro.sp

.PHONY: all rtl layout generated check-generated test test-ctrl test-synth test-cosim test-measure test-kit-copies test-model test-logic test-flow flow ctrl-hold signoff typical typical-long reset-hold reset-under-hold pending plots clean

all: rtl generated layout

# CONTROLLER
rtl: $(BUILD)/rtl/puf_ctrl.vvp

$(BUILD)/rtl/puf_ctrl.vvp: rtl/puf_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

$(BUILD)/rtl/puf_ctrl_tb.vvp: rtl/puf_ctrl.sv tests/puf_ctrl_tb.sv model/puf_array.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s puf_ctrl_tb $^

# DRAWN CORE
# The GDS is built, never committed. Any Python with the klayout module will do.
PYTHON ?= python3

layout: $(BUILD)/layout/puf_core.gds

$(BUILD)/layout/puf_core.gds: layout/puf_core.py layout/puf_periphery.py layout/puf_drawing.py
	$(PYTHON) layout/puf_core.py

# GENERATED NETLISTS
generated:
	tclsh tools/gen_netlists.tcl

# The committed copies must be what the generators write.
check-generated: generated
	git diff --exit-code -- $(GENERATED)

# TESTS
test-ctrl: $(BUILD)/rtl/puf_ctrl_tb.vvp
	vvp -n $< | tee $(BUILD)/rtl/puf_ctrl_tb.log
	tclsh tools/check_testbench.tcl $(BUILD)/rtl/puf_ctrl_tb.log tests/known_misses.txt

# The controller must synthesise with no latch but its clock gate.
test-synth:
	mkdir -p $(BUILD)/rtl
	yosys -q -p "read_slang rtl/puf_ctrl.sv; synth -top puf_ctrl; tee -o $(BUILD)/rtl/synth_stat.txt stat"
	test "$$(grep -c 'DLATCH' $(BUILD)/rtl/synth_stat.txt)" = 1 || { echo "test-synth: the controller must have exactly one latch, its clock gate"; exit 1; }
	@echo "test-synth: puf_ctrl synthesised with one latch"

# The controller's cycle counts through the harness and bridges, with a stub in place of the macro.
test-cosim: all
	tclsh tests/cosim/run.tcl

test-measure: all
	tclsh tests/measure/run.tcl

# CONTROLLER FLOW
# The kit's stock OpenROAD flow on the controller; the sign-off's flow bench runs the same script.
FLOW_NETLIST := $(BUILD)/flow/run/results/ihp-sg13g2/puf_ctrl/base/6_final.v
FLOW_SOURCES := rtl/puf_ctrl.sv flow/config.mk flow/puf_ctrl.sdc flow/tracks.tcl flow/fastroute.tcl flow/report.tcl flow/run.tcl flow/parse.tcl

flow: $(FLOW_NETLIST)

$(FLOW_NETLIST): $(FLOW_SOURCES)
	tclsh flow/run.tcl

# The flow's mapped controller on transistors at ff_hot in the hold (DR17).
ctrl-hold: $(FLOW_NETLIST)
	tclsh flow/ctrl_hold.tcl

# The flow's report readers, the netlist converter and the hold-state writer.
test-flow:
	tclsh tests/flow/run.tcl

# The model's own code on known cases, and the recorded run at tt that its agreement test needs.
test-model:
	tclsh tests/model/run.tcl

# The logic bench's log readers, and the bench on copies with planted bugs.
test-logic:
	tclsh tests/logic/run.tcl

# The check of repeated kit cells in the sign-off runs' netlists, on its own cases first.
KIT_CASES := tests/cases/kit_copies
test-kit-copies:
	tclsh tools/check_kit_copies.tcl $(KIT_CASES)/same
	tclsh tools/check_kit_copies.tcl $(KIT_CASES)/differ; test $$? = 1
	tclsh tools/check_kit_copies.tcl $(KIT_CASES)/cut; test $$? = 1
	tclsh tools/check_kit_copies.tcl $(KIT_CASES)/empty; test $$? = 2
	@echo "test-kit-copies: 4 passed, 0 failed"

signoff: all
	mkdir -p $(BUILD)
	status=0; \
	$(SIGNOFF) run -j $(CORE_JOBS) $(CORE_CONFIG) > $(BUILD)/puf_core.signoff.log 2>&1 & core=$$!; \
	for config in $(filter-out $(CORE_CONFIG),$(CONFIGS)); do \
	    if [ -n "$$core" ]; then jobs=$(CROSSINGS_JOBS); else jobs=$(SIGNOFF_JOBS); fi; \
	    $(SIGNOFF) run -j $$jobs $$config || status=1; \
	    if [ -n "$$core" ]; then wait $$core || status=1; core=; cat $(BUILD)/puf_core.signoff.log; fi; \
	done; \
	tclsh tools/check_kit_copies.tcl $(foreach config,$(CONFIGS),$(BUILD)/signoff/$(basename $(notdir $(config)))) || status=1; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'

test: check-generated test-ctrl test-synth test-cosim test-measure test-kit-copies test-model test-logic test-flow signoff ctrl-hold pending

# RECORDED RUNS
# The main job at typical: the serial response of both mismatch samples on transistors. Under the
# sign-off run's 3-minute limit both runs stop; typical-long runs the decks that it wrote again with
# ngspice alone and no limit, about 80 CPU-minutes each, side by side.
RESPONSE_RUNS := $(BUILD)/signoff/humvert.sim.response

typical: all
	$(SIGNOFF) sim $(CONFIG) response --corner tt --samples 2

# The sign-off command's exit is ignored here because its runs are expected to stop at the limit;
# the decks it wrote must exist, and the figures must come out of the long runs.
typical-long: all
	-$(SIGNOFF) sim $(CONFIG) response --corner tt --samples 2
	for sample in 1 2; do \
	    folder=$(RESPONSE_RUNS)/spec/response/tt_sample_$$sample; \
	    test -f $$folder/run.sp || { echo "typical-long: $$folder/run.sp is missing"; exit 1; }; \
	    (cd $$folder && SPICE_USERINIT_DIR=$(CURDIR)/$(RESPONSE_RUNS)/spice ngspice -b run.sp > long.log 2>&1; \
	        echo "tt sample $$sample: exit $$?") & \
	done; wait
	grep -H -E "^(stream_errors|fail_flag|hw1|split_mv1|vdda_first_wl1) =" $(RESPONSE_RUNS)/spec/response/tt_sample_*/long.log

# A reset in the hold followed by a power-up, on transistors at typical.
reset-hold: all
	$(SIGNOFF) sim $(CONFIG) reset_hold --corner tt --samples 2

# A reset under the hold on transistors, SLEEP, DIS and HDR_ON switched together, at three corners.
# Each corner gets its own folder, because a run of the sign-off command empties its folder first.
reset-under-hold: all
	status=0; \
	$(SIGNOFF) sim $(CONFIG) reset_under_hold --corner tt --samples 2 -j 2 --out $(BUILD)/signoff/reset_under_hold.tt || status=1; \
	for corner in ss_cold ff_hot; do \
	    $(SIGNOFF) sim $(CONFIG) reset_under_hold --corner $$corner --out $(BUILD)/signoff/reset_under_hold.$$corner || status=1; \
	done; exit $$status

# DATASHEET PLOTS
# Drawn from the run folders of the last `make signoff` (ramp, drift and aging) and from the core's
# layout; the PNG files in doc/ are written here and committed.
plots: layout
	python3 tools/plots.py $(BUILD)/signoff/humvert/spec doc
	$(PYTHON) layout/puf_core_png.py doc/puf_core.png

clean:
	rm -rf $(BUILD)
