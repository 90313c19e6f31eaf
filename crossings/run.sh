#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh  each block's shortest bench at the crossing corners
# ------------------------------------------------------------------------------
set -uo pipefail
cd "$(dirname "$0")/.."
config=crossings/guestrail.toml
out=build/crossings
mkdir -p "$out"

# bench and the crossings it runs at
runs=(
    "biasstart slow_cold_rlow fast_hot_lowvin fast_hot_rhigh slow_cold_dropout"
    "dropout   slow_cold_rlow fast_hot_lowvin fast_hot_rhigh slow_cold_dropout"
    "loop      slow_cold_rlow fast_hot_lowvin fast_hot_rhigh slow_cold_highvin"
    "loadstep  slow_cold_rlow fast_hot_lowvin fast_hot_rhigh slow_cold_highvin"
    "startup   slow_cold_rlow fast_hot_lowvin fast_hot_rhigh slow_cold_highvin"
    "window    slow_cold_rlow fast_hot_lowvin fast_hot_rhigh slow_cold_highvin"
    "short     slow_cold_rlow fast_hot_lowvin fast_hot_rhigh slow_cold_highvin"
)

status=0
for line in "${runs[@]}"; do
    read -r bench corners <<<"$line"
    for corner in $corners; do
        log="$out/${bench}_${corner}.log"
        if signoff sim "$config" "$bench" --corner "$corner" --samples 0 >"$log" 2>&1; then
            echo "ran   $bench at $corner"
        else
            echo "FAILED $bench at $corner (see $log)"
            status=1
        fi
    done
done
grep -h "^row " "$out"/*.log | sort
exit $status
