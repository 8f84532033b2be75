PYTHON := build/venv/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv logic logic-cases logic-sweep demux-delays flow lane test unit lane-standins crossed wire2 offset-fresh clean

all: venv

venv: build/venv/ready

build/venv/ready: requirements.txt
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# The firmware and the two Verilator harnesses, in build/logic.
logic:
	tb/build.sh build/logic

# The logic bench's cases, remade from the committed model tables (identical files).
logic-cases: venv
	$(PYTHON) tests/cases/logic/make_cases.py

# Outside CI: every logic case at seeds 1 to 70, two runs at a time. The table goes to
# build/logic_sweep and the summary to doc/logic_sweep.rst.
logic-sweep: venv logic
	$(PYTHON) scripts/logic_sweep.py

# The logic through the stock OpenROAD flow outside signoff, and the layout picture.
flow:
	tclsh flow/run.tcl build/flow/run
	$(PYTHON_EXE) scripts/plot_layout.py build/flow/run --output doc/layout.png

# The demux's clock-to-data delays at tt, ss and ff, written as the input delays of the logic's flow.
demux-delays:
	tclsh scripts/demux_delays.tcl run

unit: venv logic
	$(PYTHON) -m pytest -q tests

lane: venv logic
	signoff sim signoff/wurrel.toml lane --corner tt

# The lane on behavioural stand-ins, for debugging the bench outside signoff.
lane-standins: venv
	tests/standins/run.sh lane standins

test: venv logic unit
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# Outside CI: each block's shortest bench at the crossed corners and the lane at the two worst,
# and the ac, model and lane benches with every wire load doubled. Tables go to build/ and doc/.
# WIRE1 names a run folder that holds the same benches at wire 1 (for example a CI run's
# build/signoff/wurrel); without it wire 1 is run too.
crossed: venv logic
	tclsh scripts/corners.tcl crossed

WIRE1 ?=
wire2: venv logic
	tclsh scripts/corners.tcl wire2 $(if $(WIRE1),-reference $(WIRE1),-wire1)

# Outside CI: the offset bench at ss and tt on mismatch seeds 501 to 520, which no recorded run
# of the project drew before. The page goes to doc/offset_fresh.rst with the commit it ran on.
offset-fresh: venv logic
	tclsh scripts/offset_fresh.tcl run

clean:
	rm -rf build
