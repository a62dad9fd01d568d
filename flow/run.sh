#!/bin/sh
# Runs the stock ORFS flow (asap7) on the control logic to a routed, reported design.
# Usage: flow/run.sh [RUN_FOLDER [TARGET]]   (default build/flow, finish). Everything the flow writes stays in
# RUN_FOLDER; TARGET is the flow's make target (floorplan, finish: a later one goes on from the stages made).
set -eu
repo=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$repo/build/flow}
target=${2:-finish}
# the machine's ORFS where FLOW_HOME is not set (as tilehop.sim.spice takes PDK_ROOT's /opt/pdk)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow/run.sh: no ORFS flow in $FLOW_HOME" >&2; exit 1; }
export FLOW_HOME
mkdir -p "$out"
out=$(cd "$out" && pwd)
cd "$out"
# four threads for the flow's own steps (detailed routing above all; its stages run one after another), at the
# normal priority, with the loop bench's long chains: at nice 5 beside them it had reached its last report stage
# but not ended after its 60 minutes in a sign-off run of 2026-12-23 (CI run of commit ef48e87), and at nice 10 it
# ran past 30 minutes in one of 2026-12-21; alone (the sign-off's fault runs come after its rows) it has four cores
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$repo/flow/config.mk" WORK_HOME="$out" \
    NUM_CORES=4 OPENROAD_NUM_THREADS=4 "$target"
