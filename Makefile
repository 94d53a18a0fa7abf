# CLAIR amplifier macro

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL_BENCHES := function ac thd noise psrr power stability trim supply_step code_step op_point devices

.PHONY: all setup run test unit layout signoff sim clean

all: run

# Python packages the trim procedure and its tests import
setup: build/.setup
build/.setup: requirements.txt
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build
	touch $@

# The whole amplifier at the typical corner
run: setup
	@for bench in $(TYPICAL_BENCHES); do \
		$(SIGNOFF) sim signoff/clair.toml $$bench --corner tt || exit 1; \
	done

# Unit tests, then the sign-off of every configuration
test: unit signoff

unit: setup
	$(PYTHON) -m pytest -q tests

# Drawn cells into build/layout, with their pictures in doc/
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/draw.py

signoff: setup layout
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || exit 1; \
	done

# One bench at one corner while designing: make sim BENCH=ac CORNER=ss
BENCH ?= function
CORNER ?= tt
sim: setup
	$(SIGNOFF) sim signoff/clair.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
