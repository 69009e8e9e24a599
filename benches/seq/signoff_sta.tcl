read_db $::env(ODB)
read_liberty $::env(LIBERTY)
set ::clock_tree_built 1
read_sdc $::env(SDC)
read_spef $::env(SPEF)

# A check without a constrained endpoint reads as infinite slack and must fail.
set worst 1e30
foreach kind {max min} {
  set slack [sta::worst_slack_cmd $kind]
  if {$slack > 1e20} {
    error "no constrained $kind path"
  }
  set worst [expr {min($worst, $slack)}]
}

report_checks -path_delay min_max -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators
puts [format "worst_slack_ns = %.3f" [expr {$worst * 1e9}]]
