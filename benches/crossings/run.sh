#!/bin/sh
# Runs each listed bench once at one corner of benches/crossings/crossings.toml, three at a time.
# Usage: benches/crossings/run.sh OUTDIR "BENCH CORNER [AT]" ...
set -eu
config=benches/crossings/crossings.toml
out=$1
shift
mkdir -p "$out"

for case in "$@"; do
    echo "$case"
done | xargs -P "${JOBS:-3}" -I CASE sh -c '
    set -- CASE
    bench=$1 corner=$2 at=${3:-}
    tag=$bench-$corner${at:+-$(echo "$at" | tr "=," "__")}
    signoff sim '"$config"' "$bench" --corner "$corner" --samples 0 -j 1 \
        ${at:+--at "$at"} --out '"$out"'/"$tag" > '"$out"'/"$tag".txt 2>&1 || true
'

for case in "$@"; do
    set -- $case
    tag=$1-$2${3:+-$(echo "$3" | tr "=," "__")}
    echo "== $tag"
    grep -v "^Not a sign-off" "$out/$tag.txt" || true
    if grep -qs "Transient op finished" "$out"/"$tag"/spec/*/*/run.log; then
        echo "note: an operating point converged only through the transient fallback"
    fi
done
