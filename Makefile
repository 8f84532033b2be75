PYTHON := build/venv/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv logic lane test unit lane-standins clean

all: venv

venv: build/venv/ready

build/venv/ready: requirements.txt
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# The firmware and the two Verilator harnesses, in build/logic.
logic:
	tb/build.sh build/logic

unit: venv logic
	$(PYTHON) -m pytest -q tests

lane: venv
	signoff sim signoff/wurrel.toml lane --corner tt

# The lane on behavioural stand-ins, for debugging the bench outside signoff.
lane-standins: venv
	tests/standins/run.sh lane standins

test: venv logic unit
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
