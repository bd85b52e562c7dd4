SIGNOFF ?= signoff
CONFIG := signoff/frost_tally.toml
BANK_CONFIG := signoff/comparator_bank.toml
BUILD := build
VENV := $(BUILD)/venv
RUNS ?= $(BUILD)/signoff/frost_tally/spec
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all rtl sim test pytest signoff logic reset stimulus length-study drift bank-corners bank-mismatch bank-clocked line blocks crossings layout model model-params model-drift model-random plots clean

all: rtl

# pytest and numpy in a project venv, so that nothing depends on the user's own python set-up
$(VENV)/.done:
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q pytest numpy
	touch $@

rtl: $(BUILD)/rtl/cal_fsm_cosim.vvp $(BUILD)/model/calibrate.vvp

$(BUILD)/rtl/cal_fsm_cosim.vvp: rtl/cal_fsm_cosim.sv rtl/cal_fsm.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ rtl/cal_fsm_cosim.sv rtl/cal_fsm.sv

$(BUILD)/rtl/tb_cal_fsm.vvp: rtl/tb_cal_fsm.sv rtl/cal_fsm.sv model/column_model.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ rtl/cal_fsm.sv model/column_model.sv rtl/tb_cal_fsm.sv

$(BUILD)/rtl/tb_cal_fsm_reset.vvp: rtl/tb_cal_fsm_reset.sv rtl/cal_fsm.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ rtl/cal_fsm.sv rtl/tb_cal_fsm_reset.sv

# the column at the typical corner, with its codes
sim: rtl $(VENV)/.done
	$(SIGNOFF) sim $(CONFIG) column --corner tt --out $(BUILD)/sim
	grep -h '^.codes:' $(BUILD)/sim/spec/column/tt/run.log | tr -d '"'

# cal_fsm calibrating the column model, for the model and linearity benches
model: $(BUILD)/model/calibrate.vvp

$(BUILD)/model/calibrate.vvp: model/calibrate.sv model/column_model.sv rtl/cal_fsm.sv
	mkdir -p $(BUILD)/model
	iverilog -g2012 -o $@ rtl/cal_fsm.sv model/column_model.sv model/calibrate.sv

# calibration engine around the column model, with the parameters of each corner and crossing
logic: $(BUILD)/rtl/tb_cal_fsm.vvp
	vvp -n $< | tee $(BUILD)/rtl/tb_cal_fsm.log | grep -E '^(FAIL|MISS)|^listed_misses|^failures'
	grep -q '^failures = ' $(BUILD)/rtl/tb_cal_fsm.log

reset: $(BUILD)/rtl/tb_cal_fsm_reset.vvp
	vvp -n $< | tee $(BUILD)/rtl/tb_cal_fsm_reset.log | grep -E '^(unknown_outputs|wrong_reset_values)'
	grep -q '^unknown_outputs = ' $(BUILD)/rtl/tb_cal_fsm_reset.log

# stimulus files are generated and committed; this checks they are current
stimulus: $(VENV)/.done
	$(PYTHON) benches/stimulus.py > /dev/null
	git diff --exit-code -- benches/*.stim benches/*_step.inc

pytest: $(VENV)/.done
	PYTHONPATH=python $(PYTHON) -m pytest -q tests

# both configurations run; the make fails if either does
signoff: rtl layout $(VENV)/.done
	status=0; \
	$(SIGNOFF) run $(BANK_CONFIG) || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	exit $$status

test: rtl pytest signoff

# pfet length study and bank switching points at the corners and the crossings, outside CI
length-study: $(VENV)/.done
	$(PYTHON) tools/length_study.py

drift:
	for corner in tt ss ff sf fs; do $(SIGNOFF) sim $(CONFIG) bank_dc --corner $$corner; done
	$(SIGNOFF) sim $(CONFIG) bank_dc --corner ss --at vdd=1.89
	$(SIGNOFF) sim $(CONFIG) bank_dc --corner ss --at temp=85 --at vdd=1.71,1.89
	$(SIGNOFF) sim $(CONFIG) bank_dc --corner ff --at temp=-40 --at vdd=1.71,1.89
	$(SIGNOFF) sim $(CONFIG) bank_dc --corner fs --at temp=-40 --at vdd=1.71,1.89

# bank alone, outside CI: switching points and the bow left by the engine at the corners and
# crossings, and 30 mismatch seeds at tt and ss
bank-corners:
	python3 tools/bank_study.py corners

bank-mismatch:
	python3 tools/bank_study.py mismatch --seeds 30 --corners tt,ss

# the same seeds clocked: each switching point found by bisection on the decision read 19 ns after
# the footer, printed beside the static one (about 2 CPU minutes a seed and corner)
SEEDS ?= 30
bank-clocked:
	python3 tools/bank_study.py clocked --seeds $(SEEDS) --corners tt,ss --jobs 5 | tee $(BUILD)/bank_clocked.log

# 16 line levels at gain codes 0, 8 and 31, outside CI
line:
	$(SIGNOFF) sim $(CONFIG) line --corner ss
	$(SIGNOFF) sim $(CONFIG) line --corner ff

blocks:
	for block in phase_generator row_driver write_drivers offset_dac encoder code_register; do \
	  tools/run_block_bench.sh $$block tt 27 1.8 && tools/run_block_bench.sh $$block ss -40 1.71 || exit 1; done

# block benches at the crossings and with the passives at their other extreme
crossings:
	python3 tools/crossings.py

# records on the column model, outside CI: parameters of the corners and crossings (committed
# in model/params), calibration over temperature with a recal each step, random products
model-params: rtl $(VENV)/.done
	$(PYTHON) tools/model_records.py params

model-drift: rtl $(VENV)/.done
	$(PYTHON) tools/model_records.py drift | tee $(BUILD)/model_drift.log

model-random: rtl
	python3 tools/model_records.py random | tee $(BUILD)/model_random.log

# datasheet plots from the printed values of a sign-off run and the drift record, outside CI
$(VENV)/.plots: $(VENV)/.done
	$(VENV)/bin/pip install -q matplotlib
	touch $@

plots: $(VENV)/.plots
	$(PYTHON) tools/plots.py $(RUNS)

# comparator bank drawn from its schematic's sizes
layout:
	$${PYTHON_EXE:-python3} layout/comparator_bank.py $(BUILD)/gds/comparator_bank.gds

clean:
	rm -rf $(BUILD)
