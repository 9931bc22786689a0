PYTHON ?= python3
VENV := build/venv
RUN := PATH=$(CURDIR)/$(VENV)/bin:$$PATH

.PHONY: setup build test signoff pending blocks plots loop-behavioural clean

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

build: setup
	$(RUN) python3 tools/spicelint.py

test: build
	$(RUN) python3 -m pytest -q tests

signoff: build
	$(RUN) signoff run signoff/athryn.toml
	@$(MAKE) --no-print-directory pending

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# block benches that no row reads, at tt_25c; figures in build/signoff/athryn.sim.BENCH
blocks: build
	for bench in pump lpf divider pfd; do \
	  $(RUN) signoff sim signoff/athryn.toml $$bench --corner tt_25c || exit 1; \
	done

plots: setup
	$(RUN) python3 tools/plots.py

loop-behavioural: setup
	mkdir -p build/behavioural
	cd build/behavioural && ngspice -b ../../bench/behavioural/loop_ideal.sp > loop_ideal.log
	$(RUN) python3 tools/phase_settling.py build/behavioural/loop_ideal.data

clean:
	rm -rf build
