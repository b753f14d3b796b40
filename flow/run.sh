#!/usr/bin/env bash
# Readout controller through the stock flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the stock flow}"

# Copy the inputs out of the checkout
work=${FLOW_WORK:-$(mktemp -d "${TMPDIR:-/tmp}/readout_ctrl_flow.XXXXXX")}
mkdir -p "$work"
cp "$root"/flow/config.mk "$root"/flow/constraint.sdc "$root"/flow/post_cts.tcl \
  "$root"/flow/make_tracks.tcl "$root"/flow/fastroute.tcl "$root"/flow/report.tcl "$work"/
cp "$root"/rtl/readout_ctrl.sv "$work"/
echo "flow: working in $work"

# Leave cores to the benches that run beside the flow
export NUM_CORES=${NUM_CORES:-2}

flow() {
  make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" \
    WORK_HOME="$work" DESIGN_CONFIG="$work/config.mk" "$@"
}

# Run each stage and keep its log
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage"
  if ! flow "$stage" > "$work/$stage.log" 2>&1; then
    tail -n 30 "$work/$stage.log" >&2
    echo "flow: $stage failed, see $work/$stage.log" >&2
    exit 1
  fi
done

# Read the figures from the routed result
echo "flow: report"
if ! flow run RUN_SCRIPT="$work/report.tcl" > "$work/report.log" 2>&1; then
  tail -n 30 "$work/report.log" >&2
  exit 1
fi
grep '^flow: ' "$work/report.log" || true
figures=$(sed -n 's/^figure //p' "$work/report.log")
if [ "$(grep -c ' = ' <<< "$figures")" -ne 3 ]; then
  echo "flow: the report gave no figures, see $work/report.log" >&2
  exit 1
fi
echo "$figures"

# Keep a work folder only when one was named
if [ -z "${FLOW_WORK:-}" ]; then
  rm -rf "$work"
fi
