CONFIG := signoff/macgate.toml

# every target runs in the project's own environment, made from requirements.txt on first use,
# because signoff's benches call python3 from PATH and need cocotb and matplotlib
VENV := .venv
PYTHON := $(VENV)/bin/python
BASE_PYTHON := $(shell command -v python3)
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: test unit signoff lane lane_cases logic fll flow training training_plan training_trace eye_scan drift startup replica_mismatch crossed wireload plots channel datasheet clean

# the README's test command: unit tests, then every check of signoff, then what is still open
test: unit signoff

unit: $(VENV)/ready
	$(PYTHON) -m pytest -q

signoff: $(VENV)/ready
	signoff run $(CONFIG)
	@echo "--- signoff/pending: rows and parts not yet met ---"
	@cat signoff/pending

# the lane at the typical corner, with its eye and the channel's loss as PNGs in build/plots
lane: $(VENV)/ready
	signoff sim $(CONFIG) lane --corner tt
	$(PYTHON) bench/plots.py build/plots

# the lane at tt on burst B's own cases (arrival phases and a second PRBS7 seed), outside CI
CASES_RUN := build/signoff/macgate_cases.sim.lane_cases/spec/lane_cases/tt/lane_cases

lane_cases: $(VENV)/ready
	signoff sim bench/lane_cases.toml lane_cases --corner tt; status=$$?; \
	cat $(CASES_RUN)/lane_cases.rst; exit $$status

# the logic bench and the frequency loop at tt, each on its own
logic: $(VENV)/ready
	signoff sim $(CONFIG) logic

fll: $(VENV)/ready
	signoff sim $(CONFIG) fll --corner tt

# the stock OpenROAD flow of the logic on asap7, routing violations and slack at slow and fast
flow: $(VENV)/ready
	signoff sim $(CONFIG) flow

# the real logic calibrated on each corner's deck-fed model, and the eye scan against the model's eye
training: $(VENV)/ready
	signoff sim $(CONFIG) training --corner tt,ss,ff -j 2

# the same on the plan's corner-like model values, in seconds a corner, outside CI
training_plan: $(VENV)/ready
	for corner in tt ss ff; do $(PYTHON) bench/training_bench.py --corner $$corner || exit 1; done

# the lane bench's calibration of the real logic on the tt model, drawn from its record
TRACE_RECORD ?= build/signoff/macgate.sim.lane/spec/lane/tt/lane/training/training.json
training_trace: $(VENV)/ready
	$(PYTHON) bench/training_plot.py $(TRACE_RECORD) doc/training_trace_tt.png

# a full eye scan of 2048 points at tt, drawn beside the model's eye
eye_scan: $(VENV)/ready
	$(PYTHON) bench/eye_scan_plot.py doc/eye_scan_tt.png

# the DAC and gated ring from a 100 ns supply ramp at each corner, and at tt on the four mismatch
# seeds (bench/ring_startup.py); 24 to 39 CPU minutes a run, so CI never runs it
STARTUP_CORNERS ?= tt ss ff

startup: $(VENV)/ready
	$(call corner_runs,startup,$(STARTUP_CORNERS),ring_startup_ghz = \|ring_startup_ref_ghz = \|ring_startup_error_pct = )

# the gating, two-edge and trim decks on the four mismatch seeds at tt, each at its own DAC code and
# ring rail for 3.5 GHz (bench/replica_mismatch.py), outside CI. the table goes to
# doc/replica_mismatch.rst even when a seed fails, and the target then fails; REPLICA_NOMINAL may
# name the blocks bench's tt command.log for the row without mismatch
REPLICA_NOMINAL ?=

replica_mismatch: $(VENV)/ready
	$(PYTHON) bench/replica_mismatch.py run; status=$$?; \
	$(PYTHON) bench/replica_mismatch.py table $(if $(REPLICA_NOMINAL),--nominal $(REPLICA_NOMINAL)) || status=1; \
	exit $$status

# the blocks bench once at each crossing that the specification's ranges allow, outside CI:
# A slow and cold, B fast and hot at low supply, C and D passives against the devices
CROSSED ?= A B C D
CROSSED_A = --corner ss --at temp=0
CROSSED_B = --corner ff --at vdd=0.665 --at temp=105
CROSSED_C = --corner ss --at rfactor=0.85 --at cfactor=0.85
CROSSED_D = --corner ff --at rfactor=1.15 --at cfactor=1.15
crossed: $(VENV)/ready
	mkdir -p build
	failed=""; $(foreach crossing,$(CROSSED),signoff sim $(CONFIG) blocks $(CROSSED_$(crossing)) \
	  --out build/signoff/crossed_$(crossing) > build/crossed_$(crossing).log 2>&1 || failed="$$failed $(crossing)";) \
	test -z "$$failed" || { echo "crossed: failed at$$failed"; exit 1; }

# the trained sampling point held while temperature and supply move, each corner against its own
# training; kept out of signoff/ so that CI never runs it
DRIFT_CORNERS ?= tt ff ss

# a bench of its own configuration bench/NAME.toml at each corner given. each signoff sim empties
# the bench's folder, so every corner's log is copied to build/NAME before the next one starts, and
# a corner that fails fails the target once all have run
define corner_runs
	mkdir -p build/$(1)
	rm -f build/$(1)/*.log
	failed=""; for corner in $(2); do \
	  signoff sim bench/$(1).toml $(1) --corner $$corner || failed="$$failed $$corner"; \
	  cp build/signoff/macgate.sim.$(1)/spec/$(1)/$$corner/command.log build/$(1)/$$corner.log || failed="$$failed $$corner"; \
	done; \
	grep -H "$(3)" build/$(1)/*.log; \
	if [ -n "$$failed" ]; then echo "$(1) failed at:$$failed"; exit 1; fi
endef

drift: $(VENV)/ready
	$(call corner_runs,drift,$(DRIFT_CORNERS),_shift_ui = \|drift_max_ui = )

channel: $(VENV)/ready
	$(PYTHON) -m model.channel --write bench/models/channel.sp

# every row at the corners' own wire loads and with every wire load doubled, in one sweep of signoff
# sim outside CI (bench/wire_load.py); the record goes to build/wireload/run.json, the report to
# doc/wire_load.rst and its headline figures to the datasheet
wireload: $(VENV)/ready
	$(PYTHON) bench/wire_load.py run
	$(PYTHON) bench/wire_load.py table

# the datasheet's results table from the run that make signoff left, named by RUN
datasheet: $(VENV)/ready
	@test -n "$(RUN)" || { echo 'make datasheet: name the run, e.g. RUN="signoff run of commit abc1234"'; exit 1; }
	$(PYTHON) bench/datasheet_table.py build/signoff/macgate/spec/values.csv --run "$(RUN)"

# the environment; remade when requirements.txt changes
$(VENV)/ready: requirements.txt
	@test -n "$(BASE_PYTHON)" || { echo 'make: python3 is not on PATH'; exit 1; }
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

clean:
	rm -rf build
