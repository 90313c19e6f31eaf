#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# run.sh  sequencer through the stock OpenROAD flow
# -----------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${1:-${SIGNOFF_DIR:?SIGNOFF_DIR is not set and no folder was given}}
mkdir -p "$out"
out=$(cd "$out" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"

# The flow runs from the output folder, because the final report's extraction
# writes a scratch file into the working directory. Earlier results are
# removed so that make cannot reuse them.
work=$out/orfs
rm -rf "$work" "$out/guestrail_seq.gates.v"
mkdir -p "$work"
if ! (cd "$out" && make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" GUESTRAIL_ROOT="$root" \
        WORK_HOME="$work" NUM_CORES=1 >"$out/flow.log" 2>&1); then
    tail -n 40 "$out/flow.log" >&2
    echo "run.sh: the flow failed, see $out/flow.log" >&2
    exit 1
fi

reports=$work/reports/sky130hd/guestrail_seq/base
results=$work/results/sky130hd/guestrail_seq/base

# gate-level netlist without power pins
cp "$results/6_final.v" "$out/guestrail_seq.gates.v"

# worst slack of each corner, against the flow's own worst setup slack
final=$reports/6_finish.rpt
[[ -s $final ]] || { echo "run.sh: no final report $final" >&2; exit 1; }
number='^-?[0-9]+(\.[0-9]+)?$'
for corner in slow fast; do
    for check in setup hold; do
        slack=$(awk -v c="$corner" -v k="$check" \
            '$1 == "corner" && $2 == c && $4 == k { print $6 }' "$final")
        if ! [[ $slack =~ $number ]]; then
            echo "run.sh: no $check slack of corner $corner in $final" >&2
            exit 1
        fi
        declare "${check}_${corner}=$slack"
    done
done
worst=$(awk '$1 == "worst" && $2 == "slack" && $3 == "max" { print $4; exit }' "$final")
if ! [[ $worst =~ $number ]] ||
   ! awk -v w="$worst" -v s="$setup_slow" -v f="$setup_fast" \
        'BEGIN { m = (s < f) ? s : f; exit !((w - m) ^ 2 < 1e-4) }'; then
    echo "run.sh: corner setup slacks $setup_slow and $setup_fast disagree with '$worst' in $final" >&2
    exit 1
fi

# violations left by the detailed router
drc=$reports/5_route_drc.rpt
log=$work/logs/sky130hd/guestrail_seq/base/5_2_route.log
[[ -f $drc ]] || { echo "run.sh: no detailed route report $drc" >&2; exit 1; }
violations=$(grep -c -E '^[[:space:]]*violation type:' "$drc" || true)
last=$(grep -oE 'Number of violations = [0-9]+' "$log" | tail -n 1 | grep -oE '[0-9]+$' || true)
if [[ -z $last || $last != "$violations" ]]; then
    echo "run.sh: $drc lists $violations violations, the router's log '${last:-nothing}'" >&2
    exit 1
fi

echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
echo "route_violations = $violations"
