# whittle-pads. `make` builds every variant in variants/; `make test` runs the tests.
# The ambient PDK on these machines is wrong (sky130A): set ours for every recipe and subprocess.
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export PYTHON_EXE ?= /opt/eda/bin/python3
SHELL := /bin/bash

VENV    := .venv
PY      := $(VENV)/bin/python
STAMP   := $(VENV)/.installed
VARIANTS := $(wildcard variants/*.yaml)
VARIANT ?=
FULL    ?= 0
export WHITTLE_FULL := $(FULL)

.PHONY: all test setup clean unmet release-check sizing netlist sim gds drc lvs guard_rule pex lef va datasheet signoff build check-variant

all: $(STAMP)
	@for v in $(VARIANTS); do echo "== building $$v"; $(PY) -m whittle build $$v || exit 1; done

# The tests end by printing the unmet list (UNMET.yaml) with this run's values, pass or fail.
test: $(STAMP)
	$(PY) -m pytest -q -n $$(nproc) tests

# The unmet list with the values of build/ (`make` first): every cell not met yet and every part not built.
unmet: $(STAMP)
	$(PY) -m whittle.signoff.unmet --check

# No release is cut while this fails: it exits non-zero while UNMET.yaml holds any entry without an
# analysis note and three recorded attempts with numbers, and while any part of the brief is unbuilt.
release-check: $(STAMP)
	$(PY) -m whittle.signoff.unmet --release

setup: $(STAMP)

# The venv on python3.11 with what the project imports (requirements.txt pins the versions).
$(STAMP): requirements.txt
	@command -v python3.11 >/dev/null || { echo "python3.11 not found"; exit 1; }
	@command -v rsvg-convert >/dev/null || { echo "installing librsvg2-bin (schematic PNGs)"; \
	  apt-get update -q >/dev/null && apt-get install -y -q librsvg2-bin >/dev/null; } \
	  || { echo "missing tool: rsvg-convert (Debian package librsvg2-bin)"; exit 1; }
	python3.11 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	@for t in ngspice klayout xschem magic openvaf rsvg-convert; do command -v $$t >/dev/null || { echo "missing tool: $$t"; exit 1; }; done
	@test -d $(PDK_ROOT)/ihp-sg13g2 || { echo "kit not found at $(PDK_ROOT)/ihp-sg13g2"; exit 1; }
	touch $(STAMP)

check-variant:
	@test -n "$(VARIANT)" || { echo "set VARIANT=variants/NAME.yaml (one of: $(VARIANTS))"; exit 2; }

# Per-variant targets: make VARIANT=variants/NAME.yaml <target>
sizing netlist sim gds drc lvs guard_rule pex lef va datasheet signoff build: $(STAMP) check-variant
	$(PY) -m whittle $@ $(VARIANT)

clean:
	rm -rf build
