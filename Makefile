# ------------------------------------------------------------------------------
# Makefile    Cleduty simulation, tests, sign-off and plots
# ------------------------------------------------------------------------------

CONFIGS    := $(wildcard signoff/*.toml)
CORNER     ?= tt
PYTHON_EXE ?= python3

.PHONY: run test pytest signoff layout crossings plots clean

# ==============================================================================
# Main job: the loop at one corner
# ==============================================================================

run: layout
	signoff sim signoff/cleduty.toml limit_cycle --corner $(CORNER) --samples 0
	signoff sim signoff/cleduty.toml linearity --corner $(CORNER)

# ==============================================================================
# Tests and the whole sign-off
# ==============================================================================

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: layout
	@status=0; \
	for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

# ==============================================================================
# Drawn comparator
# ==============================================================================

# KLayout's Python module lives in the tools' own interpreter
layout:
	$(PYTHON_EXE) layout/cleduty_comparator.py

# ==============================================================================
# Range crossings, outside CI
# ==============================================================================

crossings: layout
	@status=0; \
	signoff run crossings/cleduty_crossings.toml -j 4 --out build/crossings || status=1; \
	python3 crossings/table.py build/crossings --benches; \
	exit $$status

# ==============================================================================
# Datasheet plots
# ==============================================================================

plots: layout
	python3 doc/plots.py
	$(PYTHON_EXE) doc/layout_plot.py

clean:
	rm -rf build
