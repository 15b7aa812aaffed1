PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
RUN := env PYTHONPATH=python $(PY)
CORNER ?= tt

.PHONY: all venv test lane lane-behavioural lane-eye startup bench signoff plots model-tt clean

all: venv

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# TESTS
test: venv
	$(RUN) -m pytest -q tests

# LANE AND BENCHES
lane: venv
	signoff sim signoff/rx.toml lane --corner $(CORNER)

# the lane on ideal blocks, at tt, outside signoff
lane-behavioural: venv
	mkdir -p build/lane-behavioural
	env SIGNOFF_CORNER=tt SIGNOFF_VDD=1.2 SIGNOFF_VCC=2.5 SIGNOFF_DIR=build/lane-behavioural \
	    SIGNOFF_HEADER=/dev/null SIGNOFF_NETLIST=/dev/null sh benches/lane/run.sh --behavioural

bench:
	signoff sim signoff/rx.toml $(BENCH) --corner $(CORNER)

signoff: venv
	signoff run signoff/rx.toml

# PLOTS
plots: venv
	$(VENV)/bin/pip install -q -r requirements-plots.txt
	$(RUN) -m alster.plot_channel

# the transistor lane's eye at the slicer inputs, from its own run at tt; LANE_RUN may name
# the folder of a finished `signoff sim ... lane --corner tt --out` run
LANE_RUN ?= build/lane-eye
lane-eye: venv
	test -f $(LANE_RUN)/spec/lane/tt/lane.txt || signoff sim signoff/rx.toml lane --corner tt --out $(LANE_RUN)
	$(VENV)/bin/pip install -q -r requirements-plots.txt
	$(RUN) -m alster.plot_eye $(LANE_RUN)/spec/lane/tt --run "schematic, tt, lane bench"

# start-up of the interpolator loop (clock bench) and of the DAC gate lines (dacbias bench) at
# the four corners; no row uses these benches, so CI does not run them
startup:
	for corner in tt ss_hot ss_cold ff_cold; do \
		signoff sim signoff/rx.toml clock --corner $$corner --out build/startup/clock-$$corner || exit 1; \
		signoff sim signoff/rx.toml dacbias --corner $$corner --out build/startup/dacbias-$$corner || exit 1; \
	done

# MODEL PARAMETERS
# the logic bench's parameter set at tt, trimmed from a characterisation run at tt;
# MODEL_TT_RUN may name a finished `signoff sim ... characterise --corner tt --out` run
MODEL_TT_RUN ?= build/sim/char-tt
MODEL_TT_CODES ?= 4 5 6
model-tt: venv
	test -f $(MODEL_TT_RUN)/spec/characterise/tt/model/corner.txt || signoff sim signoff/rx.toml characterise --corner tt --out $(MODEL_TT_RUN)
	$(RUN) -m alster.model_set --source $(MODEL_TT_RUN)/spec/characterise/tt/model --target tests/cases/model-tt --codes $(MODEL_TT_CODES)

clean:
	rm -rf build spec
