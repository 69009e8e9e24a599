#!/bin/bash
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/work/seq_flow}
mkdir -p "$work"
cd "$work"

export BAGSTACK_ROOT=$root
flow="make -f $FLOW_HOME/Makefile FLOW_HOME=$FLOW_HOME DESIGN_CONFIG=$root/benches/seq/config.mk WORK_HOME=$work"

# FLOW
$flow finish > flow.log 2>&1 || { tail -40 flow.log; echo "seq_flow: the flow failed" >&2; exit 1; }

results=$work/results/sky130hd/tmseq/base
for file in 6_final.odb 6_final.spef; do
  [ -s "$results/$file" ] || { echo "seq_flow: $file missing" >&2; exit 1; }
done

# ROUTED TIMING, ONE CORNER AT A TIME
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
  name=${corner%%:*}
  ODB=$results/6_final.odb SPEF=$results/6_final.spef SDC=$root/benches/seq/constraint.sdc \
  LIBERTY=$liberty/sky130_fd_sc_hd__${corner#*:}.lib \
    openroad -no_init -exit $root/benches/seq/signoff_sta.tcl > sta_$name.log 2>&1 \
    || { cat sta_$name.log; echo "seq_flow: timing at $name failed" >&2; exit 1; }
  slack=$(sed -n 's/^worst_slack_ns = //p' sta_$name.log)
  [ -n "$slack" ] || { cat sta_$name.log; echo "seq_flow: no slack at $name" >&2; exit 1; }
  echo "slack_${name}_ns = $slack"
done

# ROUTING VIOLATIONS
ODB=$results/6_final.odb openroad -no_init -exit $root/benches/seq/violations.tcl > violations.log 2>&1 \
  || { cat violations.log; echo "seq_flow: violation count failed" >&2; exit 1; }
drc_report=$work/reports/sky130hd/tmseq/base/5_route_drc.rpt
[ -f "$drc_report" ] || { echo "seq_flow: 5_route_drc.rpt missing" >&2; exit 1; }
drc=$(grep -c "violation type" "$drc_report" || true)
antenna=$(sed -n 's/^antenna_nets = //p' violations.log)
unrouted=$(sed -n 's/^unrouted_nets = //p' violations.log)
[ -n "$antenna" ] && [ -n "$unrouted" ] || { cat violations.log; exit 1; }
echo "routing: $drc DRC, $antenna antenna, $unrouted unrouted"
echo "violations = $((drc + antenna + unrouted))"
