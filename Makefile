VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF := signoff
CONFIGS := $(wildcard signoff/*.toml)
RUN_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all layout layout-tables steady coldstart passive bias_start bias_return comparator switching switching-range passive-held clamp mismatch crossings setup test measure-test signoff pending clean

all: steady

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet numpy scipy matplotlib pytest

setup: $(PYTHON)

# MAIN JOB
steady: $(PYTHON)
	$(SIGNOFF) sim signoff/easvdr.toml steady --corner tt --samples 0 --at vdd=1.5

# OTHER BENCHES, NOT RUN IN CI
coldstart: $(PYTHON)
	$(SIGNOFF) sim signoff/easvdr.toml coldstart --corner tt --at vdd=1.8

passive: $(PYTHON)
	$(SIGNOFF) sim signoff/easvdr.toml passive --corner ss_cold --at vdd=1.8

bias_start: $(PYTHON)
	$(SIGNOFF) sim signoff/easvdr.toml bias_start

bias_return: $(PYTHON)
	$(SIGNOFF) sim signoff/easvdr.toml bias_return

switching: $(PYTHON)
	$(SIGNOFF) sim signoff/easvdr.toml switching --corner tt --at vdd=1.2
	$(SIGNOFF) sim signoff/easvdr.toml switching --corner tt --at vdd=1.5
	$(SIGNOFF) sim signoff/easvdr.toml switching --corner tt --at vdd=2.0

switching-range: $(PYTHON)
	$(SIGNOFF) sim signoff/easvdr.toml switching --corner tt --at vdd=1.5 --at vheld=1.8
	$(SIGNOFF) sim signoff/easvdr.toml switching --corner tt --at vdd=1.5 --at rload=500
	$(SIGNOFF) sim signoff/easvdr.toml switching --corner tt --at vdd=1.5 --at rload=5000

# passive path at the EMF that the switching bench printed, e.g. make passive-held CORNER=ff_hot VHELD=1.8 EMF=1.3
passive-held: $(PYTHON)
	$(SIGNOFF) sim signoff/easvdr.toml passive_held --corner $(CORNER) --at vdd=1.5 --at vheld=$(VHELD) --at emf=$(EMF)

clamp: $(PYTHON)
	$(SIGNOFF) sim signoff/easvdr.toml clamp_iv

# reverse charge at 2.0 V peak over 100 fixed seeds, about 10 CPU-hours
JOBS ?= 4
mismatch: $(PYTHON)
	$(SIGNOFF) sim signoff/easvdr.toml steady --corner tt --at vdd=2.0 --samples 100 -j $(JOBS) --out build/mismatch

# each block's shortest bench at the crossing corners
crossings: $(PYTHON)
	$(SIGNOFF) sim benches/crossings.toml bias_start clamp_iv --corner ss_hot,ff_cold,ss_res_low,ff_res_high -j $(JOBS) --out build/crossings
	$(SIGNOFF) sim benches/crossings.toml switching --corner ss_hot,ff_cold,ss_res_low,ff_res_high --at vdd=1.5 -j $(JOBS) --out build/crossings_switching

comparator: $(PYTHON)
	$(SIGNOFF) sim signoff/easvdr.toml comparator_ramp --corner tt
	$(SIGNOFF) sim signoff/easvdr.toml comparator_ramp --corner ss_cold

# LAYOUT
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# The drawn core is matched against spice/ without its estimated wiring, which
# only the schematic simulations carry.
layout:
	mkdir -p build/lvs
	for file in spice/*.spice; do sed '/^Cwire_/d' $$file > build/lvs/$$(basename $$file); done
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/easvdr_core.tcl < /dev/null
	$(PYTHON_EXE) layout/layout_png.py build/layout/easvdr_core.gds doc/layout.png

# placement and track tables of the layout script, from spice/
layout-tables:
	python3 layout/plan.py

# TESTS
measure-test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: $(PYTHON) layout
	@status=0; for config in $(RUN_CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: measure-test signoff pending

clean:
	rm -rf build spec
