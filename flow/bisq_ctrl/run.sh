#!/usr/bin/env bash
# Code register through the stock OpenROAD flow
set -euo pipefail
work=$(realpath -m "${1:-build/flow/bisq_ctrl}")
cd "$(dirname "$0")/../.."
root=$PWD

# Start from an empty work folder, so no stale result passes
rm -rf "$work"/{logs,objects,reports,results}
mkdir -p "$work"

# Keep TMPDIR short and TERM set, because yosys-abc can hang where TERM is unset or dumb
# and TMPDIR is long
export TMPDIR=/tmp
if [ -z "${TERM:-}" ] || [ "$TERM" = dumb ]; then
    export TERM=xterm
fi

# Run from synthesis to the finished design
echo "running the flow in $work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/bisq_ctrl/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 finish
