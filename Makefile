# CLAIR amplifier macro

SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL_BENCHES := function ac thd noise psrr power stability trim supply_step code_step op_point startup devices

.PHONY: all setup run test unit layout signoff sim crossings window mismatch records plots clean

all: run

# Python packages the trim procedure and its tests import
setup: build/.setup
build/.setup: requirements.txt
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build
	touch $@

# The whole amplifier at the typical corner, on the drawn cells, without mismatch: the
# benches side by side, one per core, and every row printed together at the end
CORES ?= $(shell nproc)
run: setup layout
	$(SIGNOFF) sim signoff/clair.toml $(TYPICAL_BENCHES) --corner tt --samples 0 -j $(CORES)

# Unit tests, then the sign-off of every configuration
test: unit signoff

unit: setup
	$(PYTHON) -m pytest -q tests

# Drawn cells into build/layout, with their pictures in doc/; LAYOUT_CELLS=clair_trim draws one
LAYOUT_CELLS ?=
layout:
	LAYOUT_CELLS="$(LAYOUT_CELLS)" KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/draw.py

# Each run's wall, user and system seconds, children included, go to build/signoff_times.txt
signoff: setup layout
	@cat signoff/pending
	@rm -f build/signoff_times.txt
	@for config in $(CONFIGS); do \
		TIMEFORMAT="$$(basename $$config .toml) %R %U %S"; \
		{ time $(SIGNOFF) run $$config 2>&3; } 3>&2 2>>build/signoff_times.txt || exit 1; \
	done

# One bench at one corner while designing, without mismatch: make sim BENCH=ac CORNER=ss
BENCH ?= function
CORNER ?= tt
sim: setup layout
	$(SIGNOFF) sim signoff/clair.toml $(BENCH) --corner $(CORNER) --samples 0

# Crossings of the specification's ranges, by hand and outside CI, without mismatch.
# Each run keeps its printout in build/crossings/NAME.txt, and a missed row does not
# stop the runs after it.
CROSSING_BENCHES := ota pseudo trim_array op_point ac thd
IREF_BENCHES := ota op_point ac thd
JOBS ?= 3
crossings: setup layout
	@mkdir -p build/crossings
	@run() { name=$$1; shift; \
		echo "== $$name: $(SIGNOFF) sim $$* -j $(JOBS) --out build/crossings/$$name"; \
		$(SIGNOFF) sim "$$@" -j $(JOBS) --samples 0 --out build/crossings/$$name > build/crossings/$$name.txt 2>&1; \
		cat build/crossings/$$name.txt; }; \
	run ss_1v32 signoff/clair.toml $(CROSSING_BENCHES) --corner ss --at vdd=1.32; \
	run ff_1v08 signoff/clair.toml $(CROSSING_BENCHES) --corner ff --at vdd=1.08; \
	run ss_bcs sweeps/crossings.toml $(CROSSING_BENCHES) --corner ss_bcs; \
	run ff_wcs sweeps/crossings.toml $(CROSSING_BENCHES) --corner ff_wcs; \
	run iref_160n signoff/clair.toml $(IREF_BENCHES) --corner tt --at iref=160n; \
	run iref_240n signoff/clair.toml $(IREF_BENCHES) --corner tt --at iref=240n

# THD at 4 mVpp and 10 Hz against out's DC level, which a current into fa moves, at the three
# corners and at both ends of the supply range. Each run keeps its printout in
# build/window/NAME.txt.
WINDOW_CURRENTS := iinj=-12n,-9n,-6n,-3n,0,3n,6n,9n,12n
window: setup layout
	@mkdir -p build/window
	@run() { name=$$1; shift; \
		echo "== $$name: $(SIGNOFF) sim sweeps/window.toml out_window $$* -j $(JOBS)"; \
		$(SIGNOFF) sim sweeps/window.toml out_window "$$@" --at $(WINDOW_CURRENTS) -j $(JOBS) \
			--out build/window/$$name > build/window/$$name.txt 2>&1; \
		cat build/window/$$name.txt; }; \
	run tt --corner tt; run ss --corner ss; run ff --corner ff; \
	run ff_1v08 --corner ff --at vdd=1.08; run ss_1v32 --corner ss --at vdd=1.32

# The trim bench on fixed-seed mismatch samples at tt (seeds 1 to SAMPLES), then the
# record of every sample. The record is written even when a sample fails.
SAMPLES ?= 200
mismatch: setup layout
	-$(SIGNOFF) sim signoff/clair.toml trim --corner tt --samples $(SAMPLES) -j $(JOBS) --out build/mismatch
	$(PYTHON) sweeps/mismatch_record.py build/mismatch/spec/trim --samples $(SAMPLES) --csv build/mismatch_tt.csv

# The model's records too long for CI, by hand: the model bench at each corner with THD
# over amplitude, the common-mode gain at every code, the production procedure with the
# model's noise and ap's return over a day after a common-mode step. Each corner's run
# folder is linked as build/records/model/CORNER.
records: setup layout
	@mkdir -p build/records/model
	@for corner in tt ss ff; do \
		CLAIR_MODEL_RECORDS=1 $(SIGNOFF) sim signoff/clair.toml model --corner $$corner \
			--out build/records/$$corner || exit 1; \
		ln -sfn ../$$corner/spec/model/$$corner build/records/model/$$corner; \
	done

# Datasheet plots in doc/ from the records' run folders. matplotlib has its own
# requirements file, because CI never draws the plots.
plots: build/.plots_setup
	$(PYTHON) doc/plots/make_plots.py build/records/model

build/.plots_setup: doc/plots/requirements.txt
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -r doc/plots/requirements.txt
	mkdir -p build
	touch $@

clean:
	rm -rf build
