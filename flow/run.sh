#!/usr/bin/env bash
# The sequencer through the stock OpenROAD flow on sky130hd, with its figures
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")/orfs

# Start clean, because make would keep stages older than a change of config
rm -rf "$work"
mkdir -p "$work"

# Yosys's abc hangs where TERM is unset and TMPDIR is long
export TMPDIR=/tmp

# Flow
# Its output goes to a log, so that no line of it is taken for a figure.
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "error: the flow failed, log in $work/flow.log" >&2
  exit 1
fi

# Figures
stage=sky130hd/sequencer/base
sed -n 's/^die_um = \(.*\) x \(.*\)/die \1 um by \2 um/p' "$work/reports/$stage/sequencer_slack.txt" >&2
python3 -m sram_meas.flow "$work/logs/$stage/5_2_route.json" "$work/reports/$stage/sequencer_slack.txt"
