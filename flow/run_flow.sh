#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run_flow.sh  stock OpenROAD flow of the trim logic and its figures
# ---------------------------------------------------------------------------
set -euo pipefail

# Output folder: the argument, else the signoff run's own folder
if [ $# -eq 1 ]; then
  target=$1
elif [ $# -eq 0 ] && [ -n "${SIGNOFF_DIR:-}" ]; then
  target=$SIGNOFF_DIR/flow
else
  echo "usage: flow/run_flow.sh OUTPUT_FOLDER" >&2
  exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make yosys openroad; do
  command -v "$tool" > /dev/null || { echo "run_flow: $tool is not installed" >&2; exit 1; }
done

out=$(realpath -m "$target")
flow_home=$(realpath -m "$FLOW_HOME")
case "$out/" in
  "$flow_home"/*) echo "run_flow: the output folder is inside FLOW_HOME" >&2; exit 2 ;;
  "$root"/build/*) ;;
  "$root"/*) echo "run_flow: the output folder is inside the repository, outside build/" >&2; exit 2 ;;
esac
mkdir -p "$out"

# ---------------------------------------------------------------------------
# Stock flow, from a clean folder
# ---------------------------------------------------------------------------
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"
export TRIM_ROOT="$root"
export TMPDIR=/tmp
export NUM_CORES=2
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
     FLOW_VARIANT=base finish > "$out/flow.log" 2>&1; then
  tail -n 40 "$out/flow.log" >&2
  echo "run_flow: the stock flow failed, log in $out/flow.log" >&2
  exit 1
fi

# ---------------------------------------------------------------------------
# Figures of the routed design
# ---------------------------------------------------------------------------
export TRIM_RESULTS="$out/results/sky130hd/trim/base"
export TRIM_REPORTS="$out/reports/sky130hd/trim/base"
export TRIM_LOGS="$out/logs/sky130hd/trim/base"
export TRIM_SDC="$root/flow/trim.sdc"
export TRIM_SLOW_LIB="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"
export TRIM_FAST_LIB="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib"
if ! openroad -no_init -no_splash -exit "$root/flow/report.tcl" > "$out/report.log" 2>&1; then
  tail -n 20 "$out/report.log" >&2
  echo "run_flow: the report failed, log in $out/report.log" >&2
  exit 1
fi
figures=$(grep -E '^(violations|setup_slack_ns|hold_slack_ns) = ' "$out/report.log" || true)
if [ "$(echo "$figures" | grep -c ' = ')" -ne 3 ]; then
  echo "run_flow: the report gave no complete set of figures, log in $out/report.log" >&2
  exit 1
fi
echo "$figures"
