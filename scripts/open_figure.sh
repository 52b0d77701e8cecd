#!/usr/bin/env bash
# runs a study command; a share under its bound is let through only while signoff/pending keeps KEY open,
# and any other failure (a missing or garbled input) fails
key=$1
shift
pending=${PENDING:-signoff/pending}
out=$("$@")
rc=$?
printf '%s\n' "$out"
[ "$rc" -eq 0 ] && exit 0
last=$(printf '%s\n' "$out" | tail -n 1)
case "$last" in
    *": FAIL share"*)
        if grep -q "^$key " "$pending"; then
            echo "open figure: $key is listed in $pending"
            exit 0
        fi
        echo "$key is under its bound and not listed in $pending"
        ;;
esac
exit 1
