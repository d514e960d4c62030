# Routed cessa_ctrl at one library corner, with the flow's extracted parasitics

set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_TIMING)
set corner $::env(FLOW_CORNER)

read_db $results/6_final.odb
read_liberty $::env(FLOW_LIBERTY)

set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $results/6_final.spef
report_parasitic_annotation -report_unannotated > $reports/parasitics_$corner.rpt

# OpenSTA lists drivers whose pins drive nothing among the unannotated, such as a half
# adder's unused SUM and the tree's dummy loads. We count only those with a load.
set block [ord::get_db_block]
set loaded 0
set listing [open $reports/parasitics_$corner.rpt]
foreach line [split [read $listing] "\n"] {
  if {![regexp {^ (\S+)$} $line -> name]} {
    continue
  }
  set iterm [$block findITerm $name]
  if {$iterm == "NULL" || [$iterm getNet] == "NULL"} {
    continue
  }
  set net [$iterm getNet]
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] > 1} {
    puts "unannotated $name"
    incr loaded
  }
}
close $listing

# Slack, with the recovery checks of rst_n
set sta_recovery_removal_checks_enabled 1
report_checks -path_delay max -group_path_count 5 -digits 4 -format full_clock_expanded > $reports/setup_$corner.rpt
report_checks -path_delay min -group_path_count 5 -digits 4 -format full_clock_expanded > $reports/hold_$corner.rpt
report_check_types -violators > $reports/violators_$corner.rpt

# Unrouted signal nets
set unrouted 0
foreach net [$block getNets] {
  if {[$net isSpecial]} {
    continue
  }
  set ends [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$ends > 1 && [$net getWire] == "NULL"} {
    puts "unrouted [$net getName]"
    incr unrouted
  }
}
set summary [open $reports/nets_$corner.rpt w]
puts $summary "unrouted_nets = $unrouted"
puts $summary "unannotated_loaded_drivers = $loaded"
close $summary

report_design_area
