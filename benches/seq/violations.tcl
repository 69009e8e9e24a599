read_db $::env(ODB)

# ANTENNAS
set antenna [check_antennas]
puts "antenna_nets = $antenna"

# UNROUTED NETS
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] > 1 && [$net getWire] eq "NULL"} {
    incr unrouted
  }
}
puts "unrouted_nets = $unrouted"
