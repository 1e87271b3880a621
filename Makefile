# ------------------------------------------------------------------------------
# Makefile  Kohlinkclock tables, benches, loop and tests
# ------------------------------------------------------------------------------

SYSTEM_PYTHON ?= python3
VENV     = build/venv
PYTHON   = $(VENV)/bin/python
CORNER  ?= tt
RUN      = PYTHONPATH=$(CURDIR) $(PYTHON)
CONFIGS  = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DEPS     = $(VENV)/.deps

.PHONY: all deps tables lock test unit signoff pending plots \
        ring bias regulator pfd pump model divider buffer logic flow datasheet layout layout-plot loop-dev clean

all: lock

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

deps: $(DEPS)

# A Debian python3 refuses system-wide installs, so every Python run goes through this environment
$(DEPS): requirements.txt
	test -x $(PYTHON) || $(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

tables: $(DEPS)
	$(RUN) -m kohlinkclock.devtables --corner $(CORNER) --out tables

# ------------------------------------------------------------------------------
# Main job: transistor loop at the typical corner, N = 16
# ------------------------------------------------------------------------------

lock: $(DEPS)
	$(RUN) benches/loop.py --corner tt --plot doc/plots/lock_transient_tt.png --step-plot doc/plots/step_response_tt.png

# ------------------------------------------------------------------------------
# Block benches, one corner
# ------------------------------------------------------------------------------

ring regulator: $(DEPS)
	$(RUN) benches/$@.py --corner $(CORNER)

pump pfd model bias divider buffer: $(DEPS)
	signoff sim signoff/kohlinkclock.toml $@ --corner $(CORNER) --samples 0

logic: $(DEPS)
	$(RUN) benches/logic.py

flow: $(DEPS)
	$(RUN) benches/flow.py

plots: $(DEPS)
	$(RUN) benches/ring.py --corner tt --plot

loop-dev: $(DEPS)
	$(RUN) benches/dev/loop_dev.py --corner $(CORNER)

# ------------------------------------------------------------------------------
# Datasheet tables from the last whole sign-off run's reports
# ------------------------------------------------------------------------------

COMMIT  ?= $(shell git rev-parse --short HEAD)
DATE    ?= $(shell git log -1 --format=%cs)

datasheet: $(DEPS)
	$(RUN) doc/plots/block_diagram.py doc/plots/block_diagram.png
	$(RUN) -m kohlinkclock.datasheet --commit $(COMMIT) --date $(DATE) --out doc/datasheet_electrical.rst

# ------------------------------------------------------------------------------
# Pump layout: GDS under build/, its picture in doc/plots/
# ------------------------------------------------------------------------------

KLAYOUT_PYTHON ?= $(PYTHON_EXE)

layout: $(DEPS)
	$(PYTHON) layout/kc_pump.py --out build/gds/kc_pump.gds

layout-plot: layout
	$(KLAYOUT_PYTHON) layout/kc_pump.py --out build/gds/kc_pump.gds --render doc/plots/kc_pump_layout.png

# ------------------------------------------------------------------------------
# Tests: unit tests, sign-off of every configuration, open items
# ------------------------------------------------------------------------------

test: $(DEPS) layout
	@status=0; \
	$(RUN) -m pytest -q tests || status=1; \
	for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

unit: $(DEPS)
	$(RUN) -m pytest -q tests

signoff: $(DEPS) layout
	@set -e; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
