# ORFS erases the other stages' hook variables before a hook runs, except in detailed routing,
# which erases them after its hook. This one file serves every hook, the routing hook first.
if {[info exists ::env(PRE_DETAIL_ROUTE_TCL)]} {
  # REUSED PIN ACCESS
  # The first route reuses the access points found before global routing, which the flow keeps
  # current through repair. A route after antenna repair must search again, because the new
  # diodes have no access points and their guides would not connect.
  rename detailed_route stock_detailed_route
  proc detailed_route {args} {
    rename detailed_route {}
    rename stock_detailed_route detailed_route
    detailed_route {*}$args -no_pin_access
  }
  return
}

if {[info exists ::env(PRE_GLOBAL_ROUTE_TCL)]} {
  # ROUTING RESOURCES
  # Most of met1 is kept out of global routing, because wires there short against the pins'
  # access vias and cost the router extra passes.
  set_global_routing_layer_adjustment met1 0.9

  # PIN ACCESS
  # The stock script gives pin access no minimum, so the command is wrapped to ask for two access
  # points a pin instead of the default three, which shortens the search and the router's passes.
  rename pin_access stock_pin_access
  proc pin_access {args} { stock_pin_access {*}$args -min_access_points 2 }
  return
}

if {[info exists ::env(POST_CTS_TCL)]} {
  # REPAIR AGAINST THE TREE
  set ::clock_tree_built 1
  source $::env(PICKLOCK_SDC)
  set_propagated_clock [all_clocks]
  estimate_parasitics -placement
  repair_timing_helper
  detailed_placement
  check_placement -verbose
  estimate_parasitics -placement
  return
}

# CORNER REPORT
set report $::env(REPORTS_DIR)/6_corners.rpt
close [open $report w]

proc section {report title body} {
  set file [open $report a]
  puts $file "\n==========================================================================="
  puts $file $title
  puts $file "---------------------------------------------------------------------------"
  close $file
  sta::redirect_file_append_begin $report
  uplevel 1 $body
  sta::redirect_file_end
}

foreach scene {slow fast} {
  section $report "$scene setup" { report_checks -path_delay max -scenes $scene -format slack_only -digits 3 }
  section $report "$scene hold" { report_checks -path_delay min -scenes $scene -format slack_only -digits 3 }
}
section $report clocks { report_clock_properties }

# DERATE AS TIMED
# The derates are read back from ref_clk paths, which start at time zero. Each worst arrival is
# timed with the derates and again without them, with pessimism removal off so that both
# searches end on the same path, and the derates are then set back from the ratios.
proc ref_arrival {side scene} {
  set path [lindex [find_timing_paths -from [get_clocks ref_clk] -to [get_clocks ref_clk] \
    -path_delay $side -scenes $scene -sort_by_slack] 0]
  return [list [$path data_arrival_time] [get_full_name [$path pin]]]
}

set crpr $::sta_crpr_enabled
set ::sta_crpr_enabled 0
lassign [ref_arrival max slow] late_derated late_pin
lassign [ref_arrival min fast] early_derated early_pin
unset_timing_derate
lassign [ref_arrival max slow] late_plain
lassign [ref_arrival min fast] early_plain
set late [expr {$late_derated / $late_plain}]
set early [expr {$early_derated / $early_plain}]
set_timing_derate -late $late
set_timing_derate -early $early
set ::sta_crpr_enabled $crpr

section $report derate {
  puts [format "late slow %.4f %s" $late $late_pin]
  puts [format "early fast %.4f %s" $early $early_pin]
}
