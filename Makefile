PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
RUN := env PYTHONPATH=python $(PY)
CORNER ?= tt

.PHONY: all venv test model model-test synth rtl-test logic-reset logic-harness logic-measure-test logic logic-train training-trace lane lane-behavioural lane-eye startup bench signoff plots model-tt clean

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

# CLOSED-LOOP BENCH
# rx_logic in Verilator with the link model as its lane. LOGIC_PARAMS names the model's
# parameter folder, the characterised tt set by default.
VERILATOR ?= verilator
LOGIC_BUILD ?= build/logic
LOGIC_PARAMS ?= tests/cases/model-tt
RTL_SOURCES := rtl/rx_pkg.sv $(filter-out rtl/rx_pkg.sv,$(sort $(wildcard rtl/*.sv)))
HARNESS_SOURCES := benches/logic/harness.cpp benches/logic/lane_bench.cpp benches/logic/measure.cpp
HARNESS_MODEL := model/parameters.cpp model/link.cpp model/training.cpp model/statistical.cpp

logic-harness: $(LOGIC_BUILD)/harness

$(LOGIC_BUILD)/harness: $(RTL_SOURCES) $(HARNESS_SOURCES) $(HARNESS_MODEL) $(wildcard benches/logic/*.hpp) $(MODEL_HEADERS)
	@mkdir -p $(LOGIC_BUILD)
	$(VERILATOR) --cc --exe --build -j 2 --top-module rx_logic -Mdir $(LOGIC_BUILD)/obj -o ../harness \
	    -MAKEFLAGS "OPT_FAST=-O2" -CFLAGS "-std=c++17 -O2 -I$(abspath model) -I$(abspath benches/logic)" \
	    $(RTL_SOURCES) $(abspath $(HARNESS_SOURCES) $(HARNESS_MODEL)) > $(LOGIC_BUILD)/verilator.log

$(LOGIC_BUILD)/measure_test: tests/logic_measure_test.cpp benches/logic/measure.cpp benches/logic/measure.hpp $(MODEL_OBJECTS) $(MODEL_HEADERS)
	@mkdir -p $(LOGIC_BUILD)
	$(CXX) $(CXXFLAGS) -Imodel -Ibenches/logic tests/logic_measure_test.cpp benches/logic/measure.cpp $(MODEL_OBJECTS) -o $@

logic-measure-test: $(LOGIC_BUILD)/measure_test
	$(LOGIC_BUILD)/measure_test

# every case of the closed-loop bench, as the logic bench runs them
logic: logic-harness
	$(LOGIC_BUILD)/harness cases --params $(LOGIC_PARAMS)

# the codes the logic finds at one CTLE code, as a section of benches/lane/codes.toml
LOGIC_CTLE ?= 4
LOGIC_CODES ?= $(LOGIC_BUILD)/codes.toml
logic-train: logic-harness
	$(LOGIC_BUILD)/harness train --params $(LOGIC_PARAMS) --ctle $(LOGIC_CTLE) --out $(LOGIC_CODES)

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

# interpolator code, error level and a3's threshold against words in the bring-up case
training-trace: venv logic-harness
	$(VENV)/bin/pip install -q -r requirements-plots.txt
	$(LOGIC_BUILD)/harness cases --params $(LOGIC_PARAMS) --only bring_up --trace $(LOGIC_BUILD)/trace.txt
	$(RUN) -m alster.plot_training $(LOGIC_BUILD)/trace.txt doc/plots/training_trace.png \
	    --run "bring_up case of the logic bench, $(LOGIC_PARAMS)"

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
