PYTHON ?= python3
VENV := build/venv
RUN := PATH=$(CURDIR)/$(VENV)/bin:$$PATH

.PHONY: setup build test signoff pending plots loop-behavioural clean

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

plots: setup
	$(RUN) python3 tools/plots.py

loop-behavioural: setup
	mkdir -p build/behavioural
	cd build/behavioural && ngspice -b ../../bench/behavioural/loop_ideal.sp > loop_ideal.log
	$(RUN) python3 tools/phase_settling.py build/behavioural/loop_ideal.data

clean:
	rm -rf build
