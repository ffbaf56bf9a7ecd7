#!/usr/bin/env bash
# Code register testbenches
set -euo pipefail
cd "$(dirname "$0")/../.."
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

# Compile and run each bench, then demand its count line
for bench in bisq_ctrl_tb:failures bisq_ctrl_reset_tb:unknown_outputs; do
    name=${bench%%:*}
    figure=${bench##*:}
    echo "running $name"
    iverilog -g2012 -Wall -o "$out/$name.vvp" rtl/bisq_ctrl.sv "benches/logic/$name.sv"
    vvp -n "$out/$name.vvp" | tee "$out/$name.log"
    grep -Eq "^$figure = [0-9]+$" "$out/$name.log" || { echo "$name printed no $figure line" >&2; exit 1; }
done
