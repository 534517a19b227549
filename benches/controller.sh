#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# controller.sh    Controller bench and reset test in Icarus
# ------------------------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/controller}"
mkdir -p "$work"
cd "$work"

rtl="$root/rtl/cleduty_counter.sv"

fail() {
  echo "controller: $*" >&2
  exit 1
}

# ==============================================================================
# Compile and run
# ==============================================================================

# run NAME TOP WINDOW [PLUSARG]: the log is NAME.log in the run folder
run() {
  local name=$1 top=$2 window=$3
  shift 3
  iverilog -g2012 -s "$top" -P "$top.WINDOW=$window" -o "$name.vvp" \
    "$root/benches/$top.sv" "$rtl" >"$name.compile.log" 2>&1 \
    || { cat "$name.compile.log" >&2; fail "$name does not compile"; }
  vvp -n "$name.vvp" "$@" >"$name.log" 2>&1 \
    || { tail -n 20 "$name.log" >&2; fail "$name stopped with an error"; }
}

# figure NAME KEY: the one 'KEY = N' line of NAME.log
figure() {
  local lines
  lines=$(grep -E "^$2 = [0-9]+$" "$1.log" || true)
  [ "$(printf '%s' "$lines" | grep -c .)" -eq 1 ] || fail "$1.log holds no single '$2 = N' line"
  echo "${lines##* }"
}

run bench_2048      controller_tb       2048
run bench_256       controller_tb       256
run saturation_4160 controller_tb       4160 +saturation
run reset_2048      controller_reset_tb 2048
run reset_256       controller_reset_tb 256

# ==============================================================================
# Figures
# ==============================================================================

# An assignment from a failed figure stops the script under set -e
failures=0
unknown=0
for name in bench_2048 bench_256 saturation_4160 reset_2048 reset_256; do
  case $name in
    reset_*) checks=$(figure "$name" reset_checks)
             value=$(figure "$name" unknown_outputs)
             unknown=$((unknown + value)) ;;
    *)       checks=$(figure "$name" checks) ;;
  esac
  [ "$checks" -gt 0 ] || fail "$name ran no checks"
  value=$(figure "$name" failures)
  failures=$((failures + value))
done

echo "failures = $failures"
echo "unknown_outputs = $unknown"
