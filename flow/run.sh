#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

work=$PWD/build/flow
design=ihp-sg13g2/sar_cal/base

test -n "${FLOW_HOME:-}" && test -f "$FLOW_HOME/Makefile" || { echo "flow: FLOW_HOME is not an ORFS flow folder" >&2; exit 1; }

# Every run starts from synthesis, so the figures belong to this RTL and these settings.
rm -rf "$work"
mkdir -p "$work"

# The final report's pictures want a Qt runtime folder, which stays in the build too.
export XDG_RUNTIME_DIR=$work/runtime
mkdir -m 700 "$XDG_RUNTIME_DIR"

make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
  > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; echo "flow: ORFS failed, see $work/flow.log" >&2; exit 1; }

python3 -m kokvane.flow_report "$work/reports/$design/6_finish.rpt" "$work/logs/$design/5_2_route.log" \
  "$work/logs/$design/6_report.log"
