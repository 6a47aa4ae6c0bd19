#!/bin/sh
# Stock OpenROAD flow on skaldo_cal, from scratch: flow/flow.sh [FOLDER]
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/flow}

rm -rf "$out"
mkdir -p "$out"
cd "$out"

# Yosys's abc hangs where TMPDIR is long
export TMPDIR=/tmp
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  NUM_CORES="${NUM_CORES:-$(nproc)}" finish > flow.log 2>&1 || {
  tail -30 flow.log >&2
  exit 1
}
