#!/bin/sh
# Runs each listed bench once at one corner of benches/crossings/crossings.toml, three at a time.
# Usage: benches/crossings/run.sh OUTDIR "BENCH CORNER [AT]" ...
set -eu
config=benches/crossings/crossings.toml
out=$1
shift
mkdir -p "$out"

# CASES WITH A DECK
has_deck() {
    deck=$(sed -n "/^name = \"$1\"$/,/^deck/s/^deck = \"\(.*\)\"$/\1/p" "$config")
    [ -n "$deck" ] && [ -f "$deck" ]
}
runnable=
for case in "$@"; do
    if has_deck "${case%% *}"; then
        runnable="$runnable$case
"
    fi
done

printf "%s" "$runnable" | xargs -P "${JOBS:-3}" -I CASE sh -c '
    set -- CASE
    bench=$1 corner=$2 at=${3:-}
    tag=$bench-$corner${at:+-$(echo "$at" | tr "=," "__")}
    signoff sim '"$config"' "$bench" --corner "$corner" --samples 0 -j 1 \
        ${at:+--at "$at"} --out '"$out"'/"$tag" > '"$out"'/"$tag".txt 2>&1 || true
'

# RESULTS
for case in "$@"; do
    set -- $case
    tag=$1-$2${3:+-$(echo "$3" | tr "=," "__")}
    echo "== $tag"
    if ! has_deck "$1"; then
        echo "skipped: bench $1 has no deck yet"
        continue
    fi
    grep -v "^Not a sign-off" "$out/$tag.txt" || true
    if grep -qs "Transient op finished" "$out"/"$tag"/spec/*/*/run.log; then
        echo "note: an operating point converged only through the transient fallback"
    fi
done
