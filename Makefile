SHELL := /bin/bash
PYTHON ?= $(firstword $(wildcard $(CURDIR)/.venv/bin/python) python3)
SPEC ?= specs/dldo.toml
SIGNOFF ?= signoff/dldo.toml
# signoff's nominal trip runs, one folder per corner, read by the kick and ceiling checks
SIGNOFF_TRIPS ?= build/signoff/dldo/spec/trip
CROSSINGS ?= signoff/crossings.toml
# shortest bench of each drawn cell
CROSSING_BENCHES ?= offset trip ring
# count the cores from the affinity, since nproc follows OMP_NUM_THREADS
TEST_JOBS ?= $(shell python3 -c 'import os; print(len(os.sched_getaffinity(0)))')

.PHONY: all setup test characterise size views devices layout build commit-views signoff crossings check check-extracted-delay check-ring-startup

all: setup size build signoff check

# SETUP
setup: .venv/installed

.venv/installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q -e '.[test]'
	touch $@

test: setup
	$(PYTHON) -m pytest -q -n $(TEST_JOBS) --dist loadgroup --durations=15

# SIZING
characterise:
	$(PYTHON) -m athwart_sizer characterise

size:
	$(PYTHON) -m athwart_sizer size $(SPEC)
	$(PYTHON) tests/faults/comparator_half_width.py

# VIEWS AND LAYOUT
views:
	$(PYTHON) -m athwart_sizer views
	$(PYTHON) -m athwart_sizer benches $(SPEC)

devices:
	$(PYTHON) -m athwart_sizer devices

layout: devices
	$(PYTHON) -m athwart_sizer layout

build: views layout

commit-views:
	$(PYTHON) -m athwart_sizer views --commit
	$(PYTHON) -m athwart_sizer benches $(SPEC) --commit

# SIGN-OFF
signoff: build
	signoff run $(SIGNOFF)

# not run by CI
crossings: setup build
	rm -rf build/crossings
	mkdir -p build/crossings
	for corner in $$($(PYTHON) -m athwart_sizer.crossings corners --configuration $(CROSSINGS)); do \
		for bench in $(CROSSING_BENCHES); do \
			OMP_NUM_THREADS=1 signoff sim $(CROSSINGS) $$bench --corner $$corner --samples 0 \
				> build/crossings/$$bench.$$corner.log 2>&1; \
			echo "exit status $$?" >> build/crossings/$$bench.$$corner.log; \
		done; \
	done
	$(PYTHON) -m athwart_sizer.crossings table $(CROSSING_BENCHES) --configuration $(CROSSINGS) \
		--logs build/crossings --output doc/crossings.rst

# OWN CHECKS
# bash's time keyword counts every process the step waited for, ngspice included
TIMED = TIMEFORMAT='  step: %1R s wall, %1U s user + %1S s system'; time

check:
	$(TIMED) $(PYTHON) -m athwart_sizer checks delay --spec $(SPEC)
	$(TIMED) $(PYTHON) -m athwart_sizer checks supply --spec $(SPEC)
	$(TIMED) signoff extract $(SIGNOFF) main_comparator
	$(TIMED) $(PYTHON) -m athwart_sizer checks supply --spec $(SPEC) --netlist build/extracted/main_comparator.spice
	$(TIMED) $(PYTHON) -m athwart_sizer checks offset build/signoff/dldo/report.json
	$(TIMED) signoff extract $(SIGNOFF) ladder sense
	$(TIMED) $(PYTHON) -m athwart_sizer checks ladder --spec $(SPEC) --netlist build/extracted/ladder.spice
	$(TIMED) $(PYTHON) -m athwart_sizer checks kick --spec $(SPEC) --netlist build/extracted/sense.spice \
		--trips $(SIGNOFF_TRIPS)
	$(TIMED) $(PYTHON) -m athwart_sizer checks ceiling --spec $(SPEC) --netlist build/extracted/sense.spice \
		--trips $(SIGNOFF_TRIPS)
	$(TIMED) $(PYTHON) -m athwart_sizer checks trip build/signoff/dldo/report.json
	$(TIMED) $(PYTHON) -m athwart_sizer checks decision --spec $(SPEC) --netlist build/extracted/main_comparator.spice
	$(TIMED) signoff extract $(SIGNOFF) ring_clock
	$(TIMED) $(PYTHON) -m athwart_sizer checks ring --spec $(SPEC) --netlist build/extracted/ring_clock.spice

# listed in signoff/pending as misses:comparator_delay_extracted
check-extracted-delay:
	$(TIMED) signoff extract $(SIGNOFF) main_comparator
	$(TIMED) $(PYTHON) -m athwart_sizer checks delay --spec $(SPEC) --netlist build/extracted/main_comparator.spice

# listed in signoff/pending as misses:ring_startup_rate
check-ring-startup:
	$(TIMED) signoff extract $(SIGNOFF) ring_clock
	$(TIMED) $(PYTHON) -m athwart_sizer checks ring-startup --spec $(SPEC) --netlist build/extracted/ring_clock.spice
