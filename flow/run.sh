#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    OpenROAD flow of the test-mode counter and its figures
# ------------------------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/flow}"
mkdir -p "$work"
cd "$work"

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow folder}"
: "${PDK_ROOT:?PDK_ROOT must hold sky130A}"

# Yosys's abc hangs where TERM is unset and TMPDIR is long
export TMPDIR=/tmp
export TERM="${TERM:-dumb}"

reports="$work/reports/sky130hd/cleduty_counter/base"

# A rerun in the same folder starts from synthesis, so that no report of an
# earlier run can stand in for a step that failed
rm -rf logs objects reports results

# ==============================================================================
# Stock flow
# ==============================================================================

if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
     WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=2 finish >flow.log 2>&1; then
  tail -n 40 flow.log >&2
  echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
fi

# ==============================================================================
# Figures
# ==============================================================================

PYTHONPATH="$root" python3 -m measure.flow --dir "$reports" \
  --timing cleduty_timing.rpt --antennas cleduty_antennas.log \
  --drc 5_route_drc.rpt --corner slow --corner fast
