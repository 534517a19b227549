# ------------------------------------------------------------------------------
# Makefile    Cleduty simulation, tests, sign-off and plots
# ------------------------------------------------------------------------------

CONFIGS := $(wildcard signoff/*.toml)
CORNER  ?= tt

.PHONY: run test pytest signoff plots clean

# ==============================================================================
# Main job: the loop at one corner
# ==============================================================================

run:
	signoff sim signoff/cleduty.toml limit_cycle --corner $(CORNER) --samples 0
	signoff sim signoff/cleduty.toml linearity --corner $(CORNER)

# ==============================================================================
# Tests and the whole sign-off
# ==============================================================================

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	@status=0; \
	for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

# ==============================================================================
# Datasheet plots
# ==============================================================================

plots:
	python3 doc/plots.py

clean:
	rm -rf build
