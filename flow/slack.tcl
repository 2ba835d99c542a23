# CORNER
read_liberty $liberty
read_db $odb
read_spef $spef

# The SDC sets port loads after the SPEF is read, which OpenSTA times wrongly until it is read again.
set ::clock_tree_built 1
read_sdc $sdc
read_spef $spef

# CHECKS
report_units
check_setup -verbose
puts "SETUP"
report_checks -path_delay max -format end -group_path_count 1 -digits 4
puts "HOLD"
report_checks -path_delay min -format end -group_path_count 1 -digits 4

# ROUTING
# A signal net with two pins or more and no wire is unrouted.
set routed 0
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted } else { incr routed }
}
puts "routed_nets = $routed"
puts "unrouted_nets = $unrouted"
