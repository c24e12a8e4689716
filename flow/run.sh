#!/usr/bin/env bash
# ==============================================================================
# run.sh  rx_core through OpenROAD-flow-scripts (asap7)
# ==============================================================================
# flow/run.sh WORK_DIR [TARGET]    TARGET is an ORFS make target, finish by default
set -euo pipefail

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
work=${1:?usage: flow/run.sh WORK_DIR [TARGET]}
target=${2:-finish}
: "${FLOW_HOME:?FLOW_HOME is not set}"

mkdir -p "$work"
work=$(cd "$work" && pwd)

# Yosys's abc hangs on a long TMPDIR or a dumb terminal.
export TMPDIR=/tmp
export TERM=xterm
export NUM_CORES=${NUM_CORES:-4}

make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" "$target"
