#!/usr/bin/env bash
# scripts/open_figure.sh: a listed study under its bound passes, anything else that fails still fails
cd "$(dirname "$0")/.."
passed=0
failed=0
expect() {
    local want=$1
    shift
    "$@" > /dev/null 2>&1
    local got=$?
    if { [ "$want" = pass ] && [ "$got" -eq 0 ]; } || { [ "$want" = fail ] && [ "$got" -ne 0 ]; }; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        echo "FAILED: expected $want: $*"
    fi
}
study() { printf '%s\n' "$@"; [ "${@: -1}" = "x: PASS" ]; }
export -f study
PENDING=$(mktemp)
trap 'rm -f "$PENDING"' EXIT
echo "study:contacts       under its bound" > "$PENDING"
export PENDING
expect pass scripts/open_figure.sh study:contacts study "x: PASS"
expect pass scripts/open_figure.sh study:contacts study "x: FAIL share 80.0% under 90%"
expect fail scripts/open_figure.sh study:nosuchrow study "x: FAIL share 89.9% under 90%"
expect fail scripts/open_figure.sh study:contacts study "error: a.toml:3: garbled"
expect fail scripts/open_figure.sh study:contacts false
expect fail env PENDING=/nonexistent/pending scripts/open_figure.sh study:contacts study "x: FAIL share 80.0% under 90%"

# open lines: every key they name must be listed, beside the share's own
echo "study:contacts:kit:ncl_a  short of the kit" >> "$PENDING"
expect pass scripts/open_figure.sh study:contacts study "open study:contacts:kit:ncl_a a" "x: FAIL open figures"
expect pass scripts/open_figure.sh study:contacts study "open study:contacts:kit:ncl_a a" "x: FAIL share 80.0% under 90%"
expect fail scripts/open_figure.sh study:contacts study "open study:contacts:kit:ncl_b b" "x: FAIL open figures"
expect fail scripts/open_figure.sh study:contacts study "open study:contacts:kit:ncl_a a" "open study:contacts:kit:ncl_b b" "x: FAIL open figures"
expect fail scripts/open_figure.sh study:contacts study "open study:contacts:kit:ncl_b b" "x: FAIL share 80.0% under 90%"
expect fail scripts/open_figure.sh study:nosuchrow study "open study:contacts:kit:ncl_a a" "x: FAIL share 80.0% under 90%"
expect fail scripts/open_figure.sh study:contacts study "x: FAIL open figures"
expect fail scripts/open_figure.sh study:contacts study "open study:contacts:kit:ncl_a a" "x: FAIL hand count of ncl_a differs"
expect fail scripts/open_figure.sh study:contacts study "open study:contacts:kit" "x: FAIL open figures"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
