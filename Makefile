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

.PHONY: all deps tables lock lock-sweep lock-corners test unit signoff pending plots \
        ring bias regulator pfd pump model settle loop spur ripple divider buffer startup logic flow datasheet \
        layout layout-plot loop-dev clean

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
# Main job: the two lock runs at the typical corner, extracted pump
# ------------------------------------------------------------------------------

PUMP_NETLIST = build/extracted/kc_pump.spice

lock: $(DEPS) layout
	signoff extract signoff/kohlinkclock.toml kc_pump
	$(RUN) benches/settle.py --corner tt --every-n --pump-netlist $(PUMP_NETLIST) --plot doc/plots/lock_transient_tt.png
	$(RUN) benches/loop.py --corner tt --pump-netlist $(PUMP_NETLIST) --step-plot doc/plots/step_response_tt.png

# ------------------------------------------------------------------------------
# Both lock runs at N = 12, 14 and 16 at one corner, extracted pump, outside CI
# ------------------------------------------------------------------------------

SWEEP_RUNS = build/runs/lock-sweep

lock-sweep: $(DEPS) layout
	signoff extract signoff/kohlinkclock.toml kc_pump
	@status=0; out=$(SWEEP_RUNS)/$(CORNER); rm -rf $$out; mkdir -p $$out; \
	for bench in settle loop; do \
	  $(RUN) benches/$$bench.py --corner $(CORNER) --every-n --pump-netlist $(PUMP_NETLIST) \
	    --rundir $$out/$$bench > $$out/$$bench.txt 2>&1 || status=1; \
	  echo "# $$bench, $(CORNER)"; cat $$out/$$bench.txt; \
	done; \
	exit $$status

# ------------------------------------------------------------------------------
# Whole transistor loop from preset at the five corners, N = 16, outside CI
# ------------------------------------------------------------------------------

LOCK_CORNERS = tt slow fast slow_cold fast_hot
LOCK_RUNS    = build/runs/lock-corners

# One process a corner, side by side; each corner's figures and log stay in its own folder
.PHONY: lock-corners
lock-corners: $(DEPS) layout
	signoff extract signoff/kohlinkclock.toml kc_pump
	@status=0; pids=""; \
	for corner in $(LOCK_CORNERS); do \
	  rm -rf $(LOCK_RUNS)/$$corner; mkdir -p $(LOCK_RUNS)/$$corner; \
	  $(RUN) benches/loop.py --whole --corner $$corner --rundir $(LOCK_RUNS)/$$corner \
	    --pump-netlist $(PUMP_NETLIST) --plot $(LOCK_RUNS)/$$corner/lock_transient.png \
	    > $(LOCK_RUNS)/$$corner/figures.txt 2> $(LOCK_RUNS)/$$corner/errors.txt & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(LOCK_CORNERS); do \
	  echo "# $$corner"; cat $(LOCK_RUNS)/$$corner/figures.txt $(LOCK_RUNS)/$$corner/errors.txt; \
	done | tee $(LOCK_RUNS)/figures.txt; \
	exit $$status

# ------------------------------------------------------------------------------
# Block benches, one corner
# ------------------------------------------------------------------------------

ring regulator: $(DEPS)
	$(RUN) benches/$@.py --corner $(CORNER)

pfd model settle loop spur ripple bias divider buffer startup: $(DEPS) layout
	signoff sim signoff/kohlinkclock.toml $@ --corner $(CORNER) --samples 0

pump: $(DEPS) layout
	signoff sim signoff/kc_pump.toml $@ --corner $(CORNER) --samples 0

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

# The configurations run side by side, each with its own log. Every bench runs one ngspice at a
# time, so a share is the number of simulations at once, and the shares add up to the 8 cores
SIGNOFF_CORES ?= kohlinkclock=7 kc_pump=1

test: $(DEPS) layout
	@status=0; \
	$(RUN) -m pytest -q tests || status=1; \
	mkdir -p build/logs; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cores=$$(for pair in $(SIGNOFF_CORES); do [ "$${pair%%=*}" = "$$name" ] && echo "$${pair#*=}"; done); \
	  [ -n "$$cores" ] || { echo "no core share for $$name in SIGNOFF_CORES"; exit 1; }; \
	  echo "signoff run $$config -j $$cores (log build/logs/$$name.log)"; \
	  ( signoff run $$config -j $$cores > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; \
	wait; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "----- signoff run $$config -----"; cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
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
