PYTHON ?= python3
VENV := build/venv
RUN := PATH=$(CURDIR)/$(VENV)/bin:$$PATH

.PHONY: setup build test signoff pending blocks plots loop-behavioural step-check isf-check wire2 duty-sweep duty-wire2 ssc-divider spur spur-check \
        crossings flow layout-plot clean

setup: $(VENV)/.installed

# the benches and the model as one editable package, so that benches, tools and tests import
# bench and model by name; signoff starts each bench with python3 -m from the tree it runs in
$(VENV)/.installed: requirements.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	$(VENV)/bin/pip install --quiet --disable-pip-version-check --editable .
	touch $@

build: setup
	$(RUN) python3 tools/spicelint.py

# one pytest a test file, side by side, each file's output printed whole when it ends
TEST_FILES := $(sort $(wildcard tests/test_*.py tests/*/test_*.py))
TEST_RUNS := $(TEST_FILES:%=pytest/%)
TEST_JOBS ?= $(shell nproc)

test: build rtl
	@$(MAKE) --no-print-directory --output-sync=target -j $(TEST_JOBS) $(TEST_RUNS)

.PHONY: $(TEST_RUNS)
$(TEST_RUNS): pytest/%:
	$(RUN) python3 -m pytest -q -p no:cacheprovider $*

# every bench run starts at once, so -j covers all of them (29 with the spur bench) rather than the
# cores; their ngspice, Icarus and flow runs share one slot a core (bench/spicerun.py), and the loop
# and spur benches, at normal priority, take free slots first
SIGNOFF_JOBS ?= 40

signoff: build
	$(RUN) signoff run -j $(SIGNOFF_JOBS) signoff/athryn.toml
	@$(MAKE) --no-print-directory pending

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# the divider bench's integer runs at tt_25c; figures in build/signoff/athryn.sim.divider
blocks: build
	$(RUN) signoff sim signoff/athryn.toml divider --corner tt_25c

# block tables of tests/cases from one model bench run a corner, in build/cases
.PHONY: cases
cases: build
	$(RUN) python3 tools/cases.py

# the first 80 ns of the loop's settling deck at its first step and the ten-cycle deck at 5 ps, each
# against 2 ps at tt_25c, all with chgtol at 1e-17 C; the log is
# build/signoff/step_check/spec/step_check/tt_25c/command.log
step-check: build
	$(RUN) signoff sim signoff/athryn.toml step_check --corner tt_25c --out build/signoff/step_check
	@grep -h "deck to" build/signoff/step_check/spec/step_check/tt_25c/command.log

# every wire load doubled: the model bench at every corner and the loop bench at tt_25c, with the
# figures recorded in doc/margins.rst; logs in build/signoff/wire2_model and build/signoff/wire2_loop
wire2: build
	$(RUN) signoff sim signoff/athryn.toml model --at wire_scale=2 --out build/signoff/wire2_model
	$(RUN) signoff sim signoff/athryn.toml loop --corner tt_25c --at wire_scale=2 --out build/signoff/wire2_loop

# the duty bench near 5.6 and 7.2 GHz at tt_25c, wire loads as drawn (the wire_scale row would run it
# twice); logs in build/signoff/duty_sweep/GHZ/spec/duty/tt_25c_wire_scale_1.0
duty-sweep: build
	@status=0; for ghz in 5.6 7.2; do \
	  ATHRYN_DUTY_TARGET_GHZ=$$ghz $(RUN) signoff sim signoff/athryn.toml duty --corner tt_25c \
	    --at wire_scale=1.0 --out build/signoff/duty_sweep/$$ghz || status=1; \
	  grep -h "^# band\|^# worst" build/signoff/duty_sweep/$$ghz/spec/duty/*/command.log; \
	done; exit $$status

# the duty bench with every wire load doubled at every corner, judged against duty_cycle_wire2 of
# sweeps/sweeps.toml, which CI's signoff run leaves out for its time
duty-wire2: build
	$(RUN) signoff sim sweeps/sweeps.toml duty --at wire_scale=2 --out build/signoff/duty_wire2

# the fractional divider on the transistor ring at every corner, judged against the ssc rows of
# sweeps/sweeps.toml, which CI's signoff run leaves out for its time; logs in
# build/signoff/ssc_divider/spec/fraction/CORNER/command.log
ssc-divider: build
	$(RUN) signoff sim sweeps/sweeps.toml fraction --out build/signoff/ssc_divider

# the reference spur bench at every corner, as CI runs it; the log of each corner is
# build/signoff/spur/spec/spur/CORNER/command.log
spur: build
	$(RUN) signoff sim signoff/athryn.toml spur --out build/signoff/spur

# each block's shortest bench at the corners of sweeps/crossings.toml, where the specification's ranges
# cross beyond the signed corners, about an hour of CPU a corner with the PFD and model benches taking
# most of it. One bench runs at a time, so no more than three ngspice runs share the machine. The logs
# are build/signoff/crossings/BENCH/spec/BENCH/CORNER/command.log, which tools/crossings.py sums up
CROSSINGS := ss_m40c,ff_125c_lv,ss_125c_p08,ff_m40c_p12

crossings: build
	@status=0; for bench in ring pump lpf divider pfd model; do \
	  at=; if [ $$bench = ring ]; then at="--at wire_scale=1.0"; fi; \
	  $(RUN) signoff sim sweeps/crossings.toml $$bench --corner $(CROSSINGS) $$at -j 1 \
	    --out build/signoff/crossings/$$bench || status=1; \
	done; \
	$(RUN) python3 tools/crossings.py build/signoff/crossings; exit $$status

# the spur bench's lock run at its first step and at 2 ps at tt_25c
spur-check: build
	$(RUN) signoff sim signoff/athryn.toml spur_step_check --corner tt_25c --out build/signoff/spur_check

# the ring with a seeded white current into one node at tt_25c, its jitter against the prediction from
# the impulse sensitivity; the log is build/signoff/isf_check/spec/isf_check/tt_25c/command.log
isf-check: build
	$(RUN) signoff sim signoff/athryn.toml isf_check --corner tt_25c --out build/signoff/isf_check
	@grep -h "fs\|ratio" build/signoff/isf_check/spec/isf_check/tt_25c/command.log

plots: setup
	$(RUN) python3 tools/plots.py

loop-behavioural: setup
	mkdir -p build/behavioural
	cd build/behavioural && ngspice -b ../../bench/behavioural/loop_ideal.sp > loop_ideal.log
	$(RUN) python3 tools/phase_settling.py build/behavioural/loop_ideal.data

clean:
	rm -rf build

# logic: read every rtl/*.sv and synthesise for ASAP7 at the slow corner; log and netlist in build/rtl
ASAP7_LIB_DIR = $(FLOW_HOME)/platforms/asap7/lib/NLDM
RTL_SEQ_LIB = $(ASAP7_LIB_DIR)/asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib
RTL_COMB_LIBS = $(foreach group,SIMPLE_RVT_SS_nldm_211120 INVBUF_RVT_SS_nldm_220122 AO_RVT_SS_nldm_211120 \
                  OA_RVT_SS_nldm_211120,$(ASAP7_LIB_DIR)/asap7sc7p5t_$(group).lib.gz)
RTL_DONT_USE = -dont_use *x1p* -dont_use *xp* -dont_use SDF* -dont_use ICG*

.PHONY: rtl
rtl:
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set, so the ASAP7 Liberty files cannot be found"; exit 1; }
	mkdir -p build/rtl
	yosys -q -l build/rtl/yosys.log -p "read_slang rtl/*.sv --top athryn_ctrl; \
	  hierarchy -check -top athryn_ctrl; synth -top athryn_ctrl -flatten; \
	  select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr t:\$$_DLATCH_* t:\$$_DLATCHSR_* t:\$$_SR_*; \
	  dfflibmap -liberty $(RTL_SEQ_LIB) $(RTL_DONT_USE); \
	  abc -liberty $(RTL_SEQ_LIB) $(foreach lib,$(RTL_COMB_LIBS),-liberty $(lib)) $(RTL_DONT_USE); \
	  opt_clean -purge; select -assert-none t:\$$*; \
	  tee -q -o build/rtl/stat.txt stat; write_verilog -noattr build/rtl/athryn_ctrl.v"
	@awk '$$2 == "cells" {print "athryn_ctrl cells: " $$1; exit}' build/rtl/stat.txt

# logic: synthesis, floorplan, placement, clock tree and routing in OpenROAD-flow-scripts for ASAP7 with
# repair at the slow and fast corners, from a clean build/flow each time, since the flow's own make
# does not rebuild when flow/config.mk or the SDC changes; nothing is written under FLOW_HOME
FLOW_RESULTS = build/flow/results/asap7/athryn_ctrl/base
LAYOUT_PYTHON = $(or $(PYTHON_EXE),/usr/bin/python3)

flow:
	rm -rf build/flow
	flow/run.sh build/flow finish

$(FLOW_RESULTS)/6_final.gds:
	$(MAKE) --no-print-directory flow

# the routed logic's metals from the flow's GDS, drawn with KLayout into doc/plots/logic_layout.png;
# the flow runs first when build/flow holds no GDS
layout-plot: $(FLOW_RESULTS)/6_final.gds
	$(LAYOUT_PYTHON) tools/layout_plot.py $< doc/plots/logic_layout.png
