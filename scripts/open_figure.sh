#!/usr/bin/env bash
# runs a study command; a failing study is let through only while signoff/pending lists every open figure
# (KEY for a share under its bound, and the key of each "open KEY ..." line), and any other failure fails
key=$1
shift
pending=${PENDING:-signoff/pending}
out=$("$@")
rc=$?
printf '%s\n' "$out"
[ "$rc" -eq 0 ] && exit 0
last=$(printf '%s\n' "$out" | tail -n 1)
keys=$(printf '%s\n' "$out" | awk '$1 == "open" { print $2 }')
case "$last" in
    *": FAIL share"*) keys="$key $keys" ;;
    *": FAIL open figures") ;;
    *) exit 1 ;;
esac
[ -n "$keys" ] || exit 1
unlisted=0
for open in $keys; do
    if grep -q "^$open " "$pending"; then
        echo "open figure: $open is listed in $pending"
    else
        echo "$open is under its bound and not listed in $pending"
        unlisted=1
    fi
done
exit "$unlisted"
