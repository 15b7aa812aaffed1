PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
RUN := env PYTHONPATH=python $(PY)
CORNER ?= tt

.PHONY: all venv test model model-test synth rtl-test logic-reset lane lane-behavioural lane-eye startup bench signoff plots clean

all: venv model

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# TESTS
test: venv
	$(RUN) -m pytest -q tests

# LINK MODEL
# MODEL_BUILD may name another folder, so that corners running at once do not share one
CXX := g++
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -pedantic
MODEL_BUILD ?= build/model
MODEL_LIBRARY := parameters link statistical training figures
MODEL_HEADERS := $(wildcard model/*.hpp)
MODEL_OBJECTS := $(MODEL_LIBRARY:%=$(MODEL_BUILD)/%.o)

model: $(MODEL_BUILD)/model

model-test: $(MODEL_BUILD)/model_test
	$(MODEL_BUILD)/model_test tests/cases

$(MODEL_BUILD)/%.o: model/%.cpp $(MODEL_HEADERS)
	@mkdir -p $(MODEL_BUILD)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(MODEL_BUILD)/model: model/model.cpp $(MODEL_OBJECTS) $(MODEL_HEADERS)
	$(CXX) $(CXXFLAGS) model/model.cpp $(MODEL_OBJECTS) -o $@

$(MODEL_BUILD)/model_test: tests/model_test.cpp $(MODEL_OBJECTS) $(MODEL_HEADERS)
	$(CXX) $(CXXFLAGS) -Imodel tests/model_test.cpp $(MODEL_OBJECTS) -o $@

# LOGIC
synth:
	sh flow/synth.sh

rtl-test:
	sh benches/logic/unit.sh

logic-reset:
	sh benches/logic/reset.sh
	grep -q '^unknown_outputs = 0$$' build/logic-reset/vvp.log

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

clean:
	rm -rf build spec
