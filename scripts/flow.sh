#!/usr/bin/env bash
# Stock OpenROAD flow for the conversion logic
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
# Work folder, emptied each run, and the flow's thread count
work=${FLOW_WORK:-$root/build/flow}
threads=${FLOW_THREADS:-1}

# Tools and kit
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
for tool in openroad yosys make python3; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is missing" >&2; exit 1; }
done

rm -rf "$work"
mkdir -p "$work"
log=$work/flow.log
: >"$log"

export SKORVI_ROOT=$root
orfs=(make --no-print-directory -C "$FLOW_HOME"
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
      NUM_CORES="$threads"
      OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)")

# The stock flow's own paths, as its makefile sets them
settings=$("${orfs[@]}" -s print-RESULTS_DIR print-REPORTS_DIR print-LOG_DIR \
           print-SLOW_LIB_FILES print-FAST_LIB_FILES 2>/dev/null) || true
while IFS= read -r line; do
  case "$line" in
    RESULTS_DIR:*|REPORTS_DIR:*|LOG_DIR:*|SLOW_LIB_FILES:*|FAST_LIB_FILES:*)
      printf -v "${line%%:*}" '%s' "${line#*: }" ;;
  esac
done <<<"$settings"
for name in RESULTS_DIR REPORTS_DIR LOG_DIR SLOW_LIB_FILES FAST_LIB_FILES; do
  [ -n "${!name:-}" ] || { echo "flow: the stock flow gives no $name" >&2; exit 1; }
done
export RESULTS_DIR REPORTS_DIR

fail() {
  echo "flow: $1 failed; the end of $log:" >&2
  tail -n 30 "$log" >&2
  exit 1
}

# Stock flow steps
start=$(date +%s)
for step in synth floorplan place cts route finish; do
  echo "flow: $step"
  "${orfs[@]}" "$step" >>"$log" 2>&1 || fail "$step"
done

# Each corner timed alone, in a session of its own
for corner in slow fast; do
  echo "flow: timing at the $corner corner"
  libs=SLOW_LIB_FILES
  [ "$corner" = fast ] && libs=FAST_LIB_FILES
  STA_CORNER=$corner STA_LIB_FILES=${!libs} SKORVI_SDC=$root/flow/constraint.sdc \
    openroad -no_init -exit -threads "$threads" "$root/flow/sta_corner.tcl" \
    >>"$log" 2>&1 || fail "timing at the $corner corner"
done
end=$(date +%s)
echo "flow: done in $((end - start)) s with NUM_CORES=$threads"

python3 "$root/scripts/flow_figures.py" --reports "$REPORTS_DIR" --logs "$LOG_DIR"
