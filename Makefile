# jabtick

PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/jabtick.toml
CORNER ?= tt

.PHONY: all venv cosim test lock step flow sim signoff timing plots bbpd-sweep bench-model loop-design crossings wire clean

all: test

# Create the Python environment
$(VENV)/.installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e .
	touch $@

venv: $(VENV)/.installed

# Build the co-simulated logic from source with Verilator
cosim: venv
	$(PYTHON) -m jabtick.cosim build/cosim

# Run the tests of the measurement code and the logic
test: venv
	$(PYTHON) -m pytest -q tests

# Run signoff sim on the bench $(3) at tt into build/$(1), and pass its progress lines on as they come.
# signoff sim prints the figures only at the end, while the bench's standard error goes to command.log.
# A bench with no corners takes no --corner, so $(4) holds the corner option.
define follow_sim
	rm -rf build/$(1)
	mkdir -p build/$(1)
	$(2) signoff sim $(CONFIG) $(3) $(4) --out build/$(1) > build/$(1).log 2>&1 & sim=$$!; \
	log=build/$(1)/spec/$(3)/tt/command.log; \
	while [ ! -f $$log ] && kill -0 $$sim 2>/dev/null; do sleep 1; done; \
	if [ -f $$log ]; then tail -n +1 -f --pid=$$sim $$log; fi; \
	wait $$sim; cat build/$(1).log
endef

# Run the loop at the typical corner, with its progress, and print its figures
# signoff sim exits 1 while the agreement row has no model to measure it, so the target checks the lock row instead.
lock: venv
	$(call follow_sim,lock,,loop,--corner tt)
	grep -q "^row lock_typical, met" build/lock.log

# Run the whole transistor loop from the 200 ps step at tt and compare it with the model
# This takes about an hour of CPU and is not part of the sign-off.
step: venv
	$(call follow_sim,step,JABTICK_LOOP_WHOLE=1,loop,--corner tt)
	find build/step -name step_comparison.csv -exec cp {} build/step_comparison.csv \;
	test -f build/step_comparison.csv
	grep -h "step_error_pct" build/step.log

# Run the logic's OpenROAD flow through its bench, with its stages, and print its figures and rows
# The flow takes about an hour of CPU on two cores, and its work folder is build/flow/spec/flow/tt/orfs.
# The target passes when the bench printed its figures, whether or not its rows are met.
flow: venv
	$(call follow_sim,flow,,flow,)
	grep -q "^flow tt: setup_slack_ns=" build/flow.log

# Run one bench at one corner: make sim BENCH=vco CORNER=ss
sim: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the whole sign-off
signoff: venv
	signoff run $(CONFIG)

# Time 20 ns of the transistor loop and scale it to the 0.6 us run
# signoff sim exits 1 here because the lock rows are not measured, so the target checks for the figure instead.
timing: venv
	mkdir -p build
	JABTICK_LOOP_NS=20 signoff sim $(CONFIG) loop --corner tt --out build/timing | tee build/timing.log
	grep -q "cpu_min_per_600ns=" build/timing.log

# Bisect the detector's decision point at every trim code at one corner: make bbpd-sweep CORNER=ss
bbpd-sweep: venv
	JABTICK_BBPD_EVERY_CODE=1 signoff sim $(CONFIG) bbpd --corner $(CORNER)

# Time the loop model in numba against the same loop in plain Python
bench-model: venv
	$(PYTHON) -m jabtick.model.speed tests/cases/first_loop.json

# Bandwidth, margin and the trim constant K over corners, from the first loop's figures
loop-design: venv
	$(PYTHON) -m jabtick.model.design tests/cases/first_loop.json

# Print the delay reading of a monitor counter dump: make monitor DUMP=path
DUMP ?= tests/cases/monitor_dump.txt
.PHONY: monitor

monitor: venv
	$(PYTHON) -m jabtick.estimator $(DUMP)

# Run the block benches at the crossings of the corner ranges and write doc/crossings.rst
# Slow-cold is ss at the low supply and -40 C, fast-hot is ff at the high supply and 125 C. The other cases
# are ff at 125 C and the low supply, and the passives spread against the transistors (ss with resistors and
# capacitors 20% low, ff with them 20% high). Add the normal corners for the table's side columns with
# CROSSING_CASES="tt ss ff slow_cold fast_hot".
CROSSING_BENCHES ?= vco bbpd mmd dtc cp lf monitor
CROSSING_CASES ?= slow_cold fast_hot
CROSSING_JOBS ?= 3
SLOW_COLD := --corner ss --at vdd=0.665 --at temp=-40
FAST_HOT := --corner ff --at vdd=0.735 --at temp=125
FAST_HOT_LOW := --corner ff --at vdd=0.665 --at temp=125
SLOW_SMALL_RC := --corner ss --at rscale=0.8 --at cscale=0.8
FAST_LARGE_RC := --corner ff --at rscale=1.2 --at cscale=1.2

crossings: venv
	rm -rf build/crossings
	mkdir -p build/crossings
	echo "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice bench jabtick || echo ' with local changes')" > build/crossings/run.txt
	echo "date $$(date -u +%Y-%m-%d)" >> build/crossings/run.txt
	for bench in $(CROSSING_BENCHES); do for case in $(CROSSING_CASES); do echo $$bench $$case; done; done | \
	xargs -P $(CROSSING_JOBS) -L 1 sh -c 'case $$1 in slow_cold) at="$(SLOW_COLD)";; fast_hot) at="$(FAST_HOT)";; \
	fast_hot_low) at="$(FAST_HOT_LOW)";; slow_small_rc) at="$(SLOW_SMALL_RC)";; fast_large_rc) at="$(FAST_LARGE_RC)";; \
	*) at="--corner $$1";; esac; \
	echo "command signoff sim $(CONFIG) $$0 $$at" >> build/crossings/run.txt; \
	JABTICK_JOBS=2 signoff sim $(CONFIG) $$0 $$at --out build/crossings/$$0.$$1 > build/crossings/$$0.$$1.log 2>&1; \
	echo "$$0 $$1: exit $$?"'
	$(PYTHON) -m jabtick.crossings build/crossings --config $(CONFIG) --output doc/crossings.rst

# Run every command bench at every corner with twice the wire load and write doc/wire.rst
# The table compares each row with a run at the normal load, whose BENCH.CORNER.log files WIRE_NORMAL holds
# (make crossings with CROSSING_CASES="tt ss ff ..." leaves them in build/crossings), or the spec/values.csv
# of a signoff run, which WIRE_NORMAL_NAME then names. WIRE_ADD=1 adds benches to the last run instead of
# starting afresh: make wire WIRE_BENCHES="model" WIRE_ADD=1.
WIRE_BENCHES ?= $(shell $(PYTHON) -m jabtick.wire benches $(CONFIG))
WIRE_CORNERS ?= tt ss ff
WIRE_NORMAL ?= build/crossings
WIRE_NORMAL_NAME ?=
WIRE_LOAD := 0.3e-15

wire: venv
	test -n "$(WIRE_BENCHES)"
	$(if $(WIRE_ADD),,rm -rf build/wire)
	mkdir -p build/wire
	echo "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice bench jabtick || echo ' with local changes')" >> build/wire/run.txt
	echo "date $$(date -u +%Y-%m-%d)" >> build/wire/run.txt
	for bench in $(WIRE_BENCHES); do for corner in $(WIRE_CORNERS); do echo $$bench $$corner; done; done | \
	xargs -P $(CROSSING_JOBS) -L 1 sh -c 'echo "command signoff sim $(CONFIG) $$0 --corner $$1 --at cwire=$(WIRE_LOAD)" >> build/wire/run.txt; \
	JABTICK_JOBS=2 signoff sim $(CONFIG) $$0 --corner $$1 --at cwire=$(WIRE_LOAD) --out build/wire/$$0.$$1 > build/wire/$$0.$$1.log 2>&1; \
	echo "$$0 $$1: exit $$?"'
	$(PYTHON) -m jabtick.wire table build/wire --normal $(WIRE_NORMAL) $(if $(WIRE_NORMAL_NAME),--normal-name "$(WIRE_NORMAL_NAME)") --config $(CONFIG) --output doc/wire.rst

clean:
	rm -rf build
