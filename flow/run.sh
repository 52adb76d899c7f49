#!/usr/bin/env bash
# Stock ORFS flow of sabel_ctrl into build/flow
set -euo pipefail
cd "$(dirname "$0")/.."

[ -n "${FLOW_HOME:-}" ] || { echo "missing: FLOW_HOME is not set" >&2; exit 1; }
WORK="$PWD/build/flow"
for tool in openroad yosys klayout; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "missing ORFS flow under $FLOW_HOME" >&2; exit 1; }

rm -rf "$WORK"
mkdir -p "$WORK"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/sabel_ctrl/config.mk" WORK_HOME="$WORK" \
    NUM_CORES="${FLOW_CORES:-2}" finish >"$WORK/flow.log" 2>&1; then
  tail -n 40 "$WORK/flow.log" >&2
  echo "flow failed; see build/flow/flow.log" >&2
  exit 1
fi
echo "flow finished in $(( $(date +%s) - start )) s; log in build/flow/flow.log" >&2
