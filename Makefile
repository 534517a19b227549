# ------------------------------------------------------------------------------
# Makefile    Cleduty simulation, tests, sign-off and plots
# ------------------------------------------------------------------------------

CONFIGS    := $(wildcard signoff/*.toml)
CORNER     ?= tt
PYTHON_EXE ?= python3

.PHONY: run test pytest signoff layout rtl crossings plots clean

# ==============================================================================
# Main job: the loop at one corner
# ==============================================================================

run: layout model
	signoff sim signoff/cleduty.toml limit_cycle --corner $(CORNER) --samples 0
	signoff sim signoff/cleduty.toml linearity --corner $(CORNER)

# ==============================================================================
# Tests and the whole sign-off
# ==============================================================================

test: pytest signoff

pytest:
	python3 -m pytest -q tests

# The configurations run side by side, because the small ones fill the cores
# that the long tail of cleduty.toml leaves idle. Each log is printed whole.
signoff: layout model rtl
	@mkdir -p build/logs; \
	for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); \
	  rm -f build/logs/$$name.rc; \
	  ( signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.rc ) & \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.rc 2>/dev/null)" = 0 ] || status=1; \
	done; \
	exit $$status

# ==============================================================================
# Drawn blocks
# ==============================================================================

# KLayout's Python module lives in the tools' own interpreter
layout:
	$(PYTHON_EXE) layout/cleduty_comparator.py
	$(PYTHON_EXE) layout/cleduty_dac.py
	$(PYTHON_EXE) layout/cleduty_bias.py

# ==============================================================================
# Behavioural model
# ==============================================================================

.PHONY: model

# signoff loads the compiled model, so CI makes it before any sign-off run
model: build/model/cleduty_apwm.osdi

build/model/cleduty_apwm.osdi: model/cleduty_apwm.va
	mkdir -p build/model
	openvaf model/cleduty_apwm.va -o build/model/cleduty_apwm.osdi

# ==============================================================================
# Range crossings, outside CI
# ==============================================================================

crossings: layout model
	@status=0; \
	signoff run crossings/cleduty_crossings.toml -j 4 --out build/crossings || status=1; \
	python3 crossings/table.py build/crossings --benches; \
	exit $$status

# ==============================================================================
# Controller bench and flow
# ==============================================================================

.PHONY: controller flow

# the testmode bench runs the controller in ngspice through this build
rtl: build/rtl/testmode.vvp

build/rtl/testmode.vvp: benches/testmode_counter.sv rtl/cleduty_counter.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

controller:
	signoff sim signoff/cleduty.toml controller --out build/controller

flow:
	signoff sim signoff/cleduty.toml flow --out build/flow

# ==============================================================================
# Datasheet plots
# ==============================================================================

plots: layout model
	signoff sim signoff/cleduty.toml noise --corner tt
	python3 doc/plots.py
	$(PYTHON_EXE) doc/layout_plot.py

clean:
	rm -rf build
