#!/usr/bin/env bash
# times the synthesis of the given cells, repeated; prints the median and spread of the runs
set -euo pipefail
runs=$1
shift
out=$(mktemp -d)
trap 'rm -rf "$out"' EXIT
times=()
for ((n = 1; n <= runs; n++)); do
    start=$(date +%s%N)
    target/release/artworksynth --template template --out "$out" "$@" 2> /dev/null
    end=$(date +%s%N)
    times+=($(( (end - start) / 1000 )))
done
sorted=($(printf '%s\n' "${times[@]}" | sort -n))
echo "cells: $*"
echo "runs: $runs"
echo "median_us: ${sorted[$(( runs / 2 ))]}"
echo "min_us: ${sorted[0]}"
echo "max_us: ${sorted[$(( runs - 1 ))]}"
