# taplog-pixel-cluster build
PYTHON ?= python3
IVERILOG ?= iverilog
PACKAGES := numpy scipy matplotlib pytest gdstk
CONFIG := signoff/taplog.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: deps all sizing rtl model layout plot test check signoff frame logic crossings ramp-sigma \
	crossings-periphery model-curves datasheet tester clean

all: sizing rtl model layout

# Install the Python packages that the scripts import, so that a fresh machine can run every target.
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)

sizing: build/sizing/tt/gmid_nmos.csv

build/sizing/tt/gmid_nmos.csv: taplog/sizing.py taplog/corners.py | deps
	$(PYTHON) -m taplog.sizing --out build/sizing

rtl: build/rtl/readout_ctrl.vvp

build/rtl/readout_ctrl.vvp: rtl/readout_ctrl.sv rtl/readout_ctrl_cosim.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -s readout_ctrl_cosim -o $@ rtl/readout_ctrl_cosim.sv rtl/readout_ctrl.sv

model: build/model/taplog_model.vvp

build/model/taplog_model.vvp: $(wildcard model/*.sv) rtl/readout_ctrl.sv
	mkdir -p build/model
	$(IVERILOG) -g2012 -s taplog_model_tb -o $@ $^

layout: build/layout/cluster.gds

build/layout/cluster.gds: layout/cluster.py | deps
	$(PYTHON) layout/cluster.py $@

plot: build/layout/cluster.gds
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=doc/layout.png

check: deps
	$(PYTHON) -m pytest -v tests

# Run every configuration at once, because the cluster's checks leave most cores idle, then print
# each run's output whole.
signoff: all
	@mkdir -p build/logs; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config, output in build/logs/signoff-$$name.log"; \
	  (signoff run $$config > build/logs/signoff-$$name.log 2>&1; echo $$? > build/logs/signoff-$$name.status) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; \
	  cat build/logs/signoff-$$name.log; \
	  [ "$$(cat build/logs/signoff-$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

test: check signoff

frame: all
	signoff sim $(CONFIG) frame --corner tt
	grep -E '^(frame:|[a-z_]+ = )' build/signoff/taplog.sim.frame/spec/frame/tt/command.log

logic: deps
	$(PYTHON) tb/logic/run.py

crossings: all
	$(PYTHON) -m taplog.crossings --out build/crossings --doc doc/crossings.rst

ramp-sigma:
	$(PYTHON) -m taplog.ramp_sigma --corner slow --samples 40 --jobs 2 --out build/ramp_sigma

PERIPHERY_CROSSINGS := ss_high_supply,ff_low_supply,ss_best_passives,ff_worst_passives
PERIPHERY_CROSSINGS := $(PERIPHERY_CROSSINGS),ss_low_supply_hot,ss_high_supply_hot,ff_low_supply_cold
PERIPHERY_CROSSINGS := $(PERIPHERY_CROSSINGS),ff_high_supply_cold,tt_low_supply_cold,tt_low_supply_hot
PERIPHERY_CROSSINGS := $(PERIPHERY_CROSSINGS),tt_high_supply_cold,tt_high_supply_hot

crossings-periphery:
	signoff sim tests/cases/periphery-crossings.toml bias dac aer -j 2 --out build/crossings_periphery \
	  --corner $(PERIPHERY_CROSSINGS)

# Sweep the model at each corner with the parameters of the last sign-off run's model bench.
MODEL_PARAMS ?= build/signoff/taplog/spec/model
model-curves:
	$(PYTHON) -m taplog.model_curves --params $(MODEL_PARAMS) --out build/model

datasheet:
	$(PYTHON) -m taplog.datasheet --signoff build/signoff/taplog --model build/model --out doc/plots

# test frames at the tester's levels, each level a run of its own at slow, 0 C and 70 C
TESTER_LEVELS ?= 0.20 0.40 0.55
TESTER_SAMPLES ?= 40

tester: all
	@mkdir -p build/tester; for level in $(TESTER_LEVELS); do \
	  echo "tester: TBUS at $$level V, $(TESTER_SAMPLES) samples at slow, 0 C and 70 C, log in build/tester/level-$$level.log"; \
	  TAPLOG_TEST_LEVEL=$$level signoff sim $(CONFIG) testmode --corner slow --samples $(TESTER_SAMPLES) --at temp=0,70 \
	    -j 2 --out build/tester/level-$$level > build/tester/level-$$level.log 2>&1; \
	  echo "tester: signoff sim ended with status $$?"; \
	done
	$(PYTHON) -m taplog.tester --doc doc/tester-table.rst $(addprefix build/tester/level-,$(TESTER_LEVELS))

clean:
	rm -rf build
