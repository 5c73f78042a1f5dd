#!/usr/bin/env bash
# turia_seq through the stock OpenROAD flow

set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
PYTHON=${PYTHON:-python3}
OPENROAD=${OPENROAD:-openroad}

fail() {
  echo "flow: $*" >&2
  exit 1
}

# Print the end of a log with its '=' signs masked, so that no stray line
# reads as a figure.
show_tail() {
  tail -n "$2" "$1" | sed 's/=/:/g' >&2
}

# Check the arguments and tools
[ $# -eq 1 ] || fail "usage: flow/run.sh RUN_DIR"
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME must name the flow folder of OpenROAD-flow-scripts"
command -v "$OPENROAD" >/dev/null || fail "$OPENROAD is not on the path"

# Keep every output out of the sources and out of the flow
run=$(realpath -m "$1")
flow_home=$(realpath "$FLOW_HOME")
case "$run/" in
  "$flow_home"/*) fail "the run folder $run lies inside FLOW_HOME" ;;
  "$root"/build/*) ;;
  "$root"/*) fail "the run folder $run lies in the source tree outside build/" ;;
esac
mkdir -p "$run"

# Call the stock flow from the run folder
flow_make() {
  (cd "$run" && make -f "$flow_home/Makefile" DESIGN_CONFIG="$here/config.mk" \
    WORK_HOME="$run" NUM_CORES=2 "$@")
}

# Take the corners' Liberty from the configuration
corner_lib() {
  local lib
  lib=$(flow_make -s "print-$1" | sed -n "s/^$1: //p")
  [ -n "$lib" ] && [ "$(echo "$lib" | wc -w)" -eq 1 ] && [ -f "$lib" ] ||
    fail "$1 in flow/config.mk must name one Liberty file, not '$lib'"
  echo "$lib"
}
slow_lib=$(corner_lib SLOW_LIB_FILES)
fast_lib=$(corner_lib FAST_LIB_FILES)

# Start from an empty run
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results" \
  "$run/flow.log" "$run/report_slow.log" "$run/report_fast.log"
results=$run/results/sky130hd/turia_seq/base
logs=$run/logs/sky130hd/turia_seq/base

# Run the flow to the finished design
echo "flow: running OpenROAD-flow-scripts into $run (log in flow.log)"
start=$(date +%s)
if ! flow_make finish > "$run/flow.log" 2>&1; then
  show_tail "$run/flow.log" 40
  fail "the flow stopped, see $run/flow.log"
fi
echo "flow: finished in $(( $(date +%s) - start )) s"

# Check the outputs
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" \
    "$logs/5_2_route.json"; do
  [ -s "$file" ] || fail "the flow wrote no $file"
done

# Report each corner on its own
for corner in slow fast; do
  case $corner in
    slow) lib=$slow_lib ;;
    fast) lib=$fast_lib ;;
  esac
  echo "flow: timing the routed design at the $corner corner"
  if ! (cd "$run" && TURIA_CORNER=$corner TURIA_LIB=$lib TURIA_ODB=$results/6_final.odb \
      TURIA_SPEF=$results/6_final.spef TURIA_SDC=$here/turia_seq.sdc \
      "$OPENROAD" -no_init -threads 1 -exit "$here/report.tcl") > "$run/report_$corner.log" 2>&1; then
    show_tail "$run/report_$corner.log" 20
    fail "the $corner report failed, see $run/report_$corner.log"
  fi
done

# Print the figures
"$PYTHON" "$here/figures.py" --slow "$run/report_slow.log" --fast "$run/report_fast.log" \
  --route "$logs/5_2_route.json" || fail "the figures could not be read"
