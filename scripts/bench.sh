#!/usr/bin/env bash
# times the synthesis of the given cells, repeated; prints the median and spread of the runs
# with --each, every netlist is synthesised on its own once and the median and spread are over the netlists
set -euo pipefail
runs=$1
shift
each=false
if [ "${1:-}" = "--each" ]; then
    each=true
    shift
fi
out=$(mktemp -d)
trap 'rm -rf "$out"' EXIT

time_us() {
    local start end
    start=$(date +%s%N)
    target/release/artworksynth --template template --out "$out" "$@" 2> /dev/null
    end=$(date +%s%N)
    echo $(( (end - start) / 1000 ))
}

times=()
if $each; then
    for netlist in "$@"; do
        times+=($(time_us "$netlist"))
    done
    echo "netlists: $#, one run each"
else
    for ((n = 1; n <= runs; n++)); do
        times+=($(time_us "$@"))
    done
    echo "cells: $*"
    echo "runs: $runs"
fi
count=${#times[@]}
sorted=($(printf '%s\n' "${times[@]}" | sort -n))
echo "median_us: ${sorted[$(( count / 2 ))]}"
echo "min_us: ${sorted[0]}"
echo "max_us: ${sorted[$(( count - 1 ))]}"
