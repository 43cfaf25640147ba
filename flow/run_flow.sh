#!/bin/bash
# ===========================================================================
# run_flow.sh    Phase generator from RTL to routed GDS
# ===========================================================================

set -euo pipefail

out=$(realpath -m "${1:?usage: flow/run_flow.sh OUTPUT_FOLDER}")
flow=$(cd "$(dirname "$0")" && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

# Every run starts afresh, because make would keep the steps of an older run.
mkdir -p "$out"
rm -rf "$out"/logs "$out"/objects "$out"/reports "$out"/results

# The extraction leaves a file in the working folder, so the flow runs in the
# output folder and never in the kit's.
cd "$out"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$out" finish
