#!/bin/bash
# Tuner logic through the stock OpenROAD flow scripts, then its figures
#
# flow/run.sh [WORK]: WORK defaults to $SIGNOFF_DIR/flow under signoff, else build/flow.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
if [[ $# -gt 0 ]]; then
  work=$1
elif [[ -n ${SIGNOFF_DIR:-} ]]; then
  work=$SIGNOFF_DIR/flow
else
  work=$root/build/flow
fi
mkdir -p "$work"
work=$(cd "$work" && pwd)
: "${FLOW_HOME:=/opt/orfs/flow}"

# ORFS rebuilds only what its own rules track, so every run starts clean.
rm -rf "$work"/{logs,objects,reports,results}
orfs=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" TEXVELL_ROOT="$root" NUM_CORES="${NUM_CORES:-4}")

start=$SECONDS
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow failed; the whole log is $work/flow.log" >&2
  exit 1
fi
echo "flow took $((SECONDS - start)) s; log in $work/flow.log" >&2

# Figures
# Only the figures reach stdout, since signoff judges every 'name = number' there.
if ! "${orfs[@]}" run RUN_SCRIPT="$root/flow/figures.tcl" RUN_LOG_NAME_STEM=figures \
     > "$work/figures.log" 2>&1; then
  tail -n 20 "$work/figures.log" >&2
  exit 1
fi
figures=$(grep -E '^flow_[a-z0-9_]+ = -?[0-9.]+$' "$work/figures.log" || true)
if [[ $(grep -c . <<< "$figures") -ne 6 ]]; then
  echo "expected six figures in $work/figures.log" >&2
  exit 1
fi
echo "$figures"
