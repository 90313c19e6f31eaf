#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# sequencer.sh  Icarus benches of the production-test sequencer
# -----------------------------------------------------------------------------

set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
mkdir -p "$work"

# compile
iverilog -g2012 -o "$work/seq_tb.vvp" \
    "$root/benches/seq_tb.sv" "$root/rtl/guestrail_behav.sv" "$root/rtl/guestrail_seq.sv"
iverilog -g2012 -o "$work/seq_reset_tb.vvp" \
    "$root/benches/seq_reset_tb.sv" "$root/rtl/guestrail_seq.sv"

# run, keeping each log
vvp -n "$work/seq_tb.vvp" >"$work/seq_tb.log"
vvp -n "$work/seq_reset_tb.vvp" >"$work/seq_reset_tb.log"

# One figure line from each log, or the bench fails.
figure() {
    local log=$1 name=$2 lines
    lines=$(grep -E "^$name = [0-9]+$" "$log" || true)
    if [[ $(grep -c . <<<"$lines") -ne 1 ]]; then
        echo "sequencer.sh: no single '$name' line in $log" >&2
        exit 1
    fi
    grep -v -E "^$name = |finish called" "$log" >&2 || true
    echo "$lines"
}

figure "$work/seq_tb.log" failures
figure "$work/seq_reset_tb.log" reset_unknowns
