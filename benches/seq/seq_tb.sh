#!/bin/bash
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/work/seq_tb}
mkdir -p "$work"

iverilog -g2012 -o "$work/seq_tb.vvp" "$root/rtl/tmseq.sv" "$root/benches/seq/seq_tb.sv"
vvp -n "$work/seq_tb.vvp" > "$work/seq_tb.log"
cat "$work/seq_tb.log"

for figure in failures x_outputs; do
  grep -q "^$figure = [0-9][0-9]*$" "$work/seq_tb.log" || { echo "seq_tb: no $figure" >&2; exit 1; }
done
