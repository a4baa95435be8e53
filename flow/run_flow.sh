#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=${SEQ_FLOW_BUILD:-build/flow}
cores=${SEQ_FLOW_CORES:-2}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

test -f "$flow_home/Makefile" || { echo "flow: no ORFS flow in $flow_home" >&2; exit 1; }
test -s build/sequencer/sequencer.v || { echo "flow: build/sequencer/sequencer.v is missing, run make seq" >&2; exit 1; }

rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)

# The calling make's flags and overrides would leak into the flow's own make.
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$flow_home" \
        DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$PWD/$work" NUM_CORES="$cores" \
        finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow: routed the sequencer in $(( $(date +%s) - start )) s"
