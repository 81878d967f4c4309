IVERILOG ?= iverilog
PYTHON   ?= python3
SIGNOFF  ?= signoff
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
BUILD    ?= build
CONFIG   := signoff/syltrimref.toml

RTL_SOURCES := rtl/trimseq.sv

.PHONY: rtl layout setup typical test loop-crosscheck clean

rtl: $(BUILD)/rtl/trimseq.vvp

$(BUILD)/rtl/trimseq.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s trimseq -o $@ $(RTL_SOURCES)

# the drawn core and its device positions for the heating map
layout:
	$(KLAYOUT_PYTHON) layout/core.py

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# test mode, the procedure's code, VREF and tempco at the typical corner
typical: setup rtl layout
	$(SIGNOFF) sim $(CONFIG) testmode --corner tt
	$(SIGNOFF) sim $(CONFIG) tempco --corner tt --samples 0

# unit tests, then every configuration in signoff/ as a whole
test: setup rtl layout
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

clean:
	rm -rf $(BUILD)
