IVERILOG ?= iverilog
SIGNOFF  ?= signoff
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
BUILD    ?= build
CONFIG   := signoff/syltrimref.toml

RTL_SOURCES := rtl/trimseq.sv

OPENVAF  ?= openvaf

# Every Python step and command bench runs in a virtual environment under build/, because the
# distribution's own python3 refuses pip installs. signoff starts the benches as python3 from PATH.
VENV     := $(abspath $(BUILD))/venv
PYTHON   := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)

.PHONY: rtl layout flow setup typical logic test loop-crosscheck crossings model model-params \
        model-params-corners model-record level-target clean

rtl: $(BUILD)/rtl/trimseq.vvp

$(BUILD)/rtl/trimseq.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s trimseq -o $@ $(RTL_SOURCES)

# the drawn core and its device positions for the heating map
layout:
	$(KLAYOUT_PYTHON) layout/core.py
	$(KLAYOUT_PYTHON) layout/load.py
	$(KLAYOUT_PYTHON) layout/bias.py

# trimseq through the stock OpenROAD flow, with its routed slack at the slow and fast corners
flow: setup
	SIGNOFF_DIR=$(abspath $(BUILD))/flow $(PYTHON) benches/flow.py

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# test mode, the procedure's code, VREF and tempco at the typical corner
typical: setup rtl layout
	$(SIGNOFF) sim $(CONFIG) testmode --corner tt
	$(SIGNOFF) sim $(CONFIG) tempco --corner tt --samples 0

# the sequencer's testbenches in Icarus around the VREF model
logic: setup model
	$(SIGNOFF) sim $(CONFIG) logic

# unit tests, then every configuration in signoff/ as a whole
test: setup rtl layout model
	$(PYTHON) -m pytest -q tests
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# Tian's method at the core's bases and at an input-pair gate, against the row's break at the
# amplifier output
loop-crosscheck: setup
	LOOP_BREAK=base $(SIGNOFF) sim $(CONFIG) loop --corner tt --out $(BUILD)/signoff/loop_base
	LOOP_BREAK=gate $(SIGNOFF) sim $(CONFIG) loop --corner tt --out $(BUILD)/signoff/loop_gate

# The short benches once at the crossings, outside CI, two runs at a time
CROSSINGS_CONFIG  := benches/crossings.toml
CROSSINGS_CORNERS := ff_bcs_2v7_85 ss_wcs_3v6_m20 ss_bcs_3v0_25 ff_wcs_3v0_25 \
                     sf_3v6_m20 fs_3v6_m20 sf_2v7_85 fs_2v7_85
CROSSINGS_BENCHES := startup loop heaterloop psrr
CROSSINGS_RUNS    := $(foreach corner,$(CROSSINGS_CORNERS),$(addprefix $(corner):,$(CROSSINGS_BENCHES))) \
                     ss_bcs_3v0_25:supply ff_wcs_3v0_25:supply

crossings: setup layout
	@mkdir -p $(BUILD)/crossings
	@printf '%s\n' $(CROSSINGS_RUNS) | xargs -P 2 -I RUN sh -c \
	  'corner=$${0%%:*}; bench=$${0#*:}; \
	   $(SIGNOFF) sim $(CROSSINGS_CONFIG) $$bench --corner $$corner --out $(BUILD)/crossings/$${corner}_$$bench \
	     > $(BUILD)/crossings/$${corner}_$$bench.log 2>&1; \
	   echo "$$corner $$bench exit $$?"' RUN

# The Verilog-A model of VREF and the SystemVerilog include of the typical fit
model: $(BUILD)/model/syltrimref.osdi $(BUILD)/model/syltrimref_params.svh

$(BUILD)/model/syltrimref.osdi: model/syltrimref.va
	@mkdir -p $(@D)
	$(OPENVAF) $< -o $@

$(BUILD)/model/syltrimref_params.svh: model/params_tt.json model/params.py python/syltrimref/model.py \
                                      $(VENV)/installed
	$(PYTHON) model/params.py svh $< $@

# the fit of the model bench at one corner, written to the committed model/params_CORNER.json
model-params: model-params-tt

model-params-corners: model-params-slow_cold model-params-fast_hot

model-params-%: setup layout
	$(SIGNOFF) sim $(CONFIG) model --corner $* --samples 0 --out $(BUILD)/model/fit_$*
	$(PYTHON) model/params.py json $(BUILD)/model/fit_$*/spec/model/$*/params.json model/params_$*.json \
	  --by "make $@ (signoff sim ... model --corner $*)"

# the procedure on the fitted model over heater rises and R2/R1 spreads, into doc/model.rst
model-record: setup
	$(PYTHON) model/record.py model/params_tt.json model/params_slow_cold.json \
	  model/params_fast_hot.json --doc doc/model.rst

# The level trim's target, VREF at 25 C at the fractional code of least box tempco at tt, written
# to the committed python/syltrimref/level_target.json. The bench's own level figures need the
# committed target, so this checks the table that the bench writes from its guarded sweeps rather
# than the bench's exit status.
LEVEL_RUN := $(BUILD)/level/spec/tempco/tt/vref_table.json

level-target: setup rtl layout
	rm -rf $(BUILD)/level
	-$(SIGNOFF) sim $(CONFIG) tempco --corner tt --samples 0 --out $(BUILD)/level
	$(PYTHON) python/syltrimref/level_target.py $(LEVEL_RUN) python/syltrimref/level_target.json \
	  --by "make level-target (signoff sim ... tempco --corner tt)"

clean:
	rm -rf $(BUILD)
