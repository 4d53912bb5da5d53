# ----------------------------------------------------------------------------
# corner_report.tcl   routed slack by corner and open routing checks
# ----------------------------------------------------------------------------
set report_file $::env(REPORTS_DIR)/6_corners.rpt

proc report_heading { file heading } {
  set channel [open $file a]
  puts $channel "\n==== $heading"
  close $channel
}

close [open $report_file w]

# ---- slack at each corner --------------------------------------------------
foreach corner $::env(CORNERS) {
  report_heading $report_file "$corner setup"
  report_checks -scenes $corner -path_delay max -format slack_only -digits 4 >> $report_file
  report_heading $report_file "$corner hold"
  report_checks -scenes $corner -path_delay min -format slack_only -digits 4 >> $report_file
}

# ---- antenna and unrouted nets ---------------------------------------------
set antenna_nets [check_antennas]

set unrouted_nets 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] } {
    continue
  }
  set terminals [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $terminals > 1 && [$net getWire] == "NULL" } {
    incr unrouted_nets
  }
}

set channel [open $report_file a]
puts $channel "\n==== routing"
puts $channel "antenna_nets $antenna_nets"
puts $channel "unrouted_nets $unrouted_nets"
close $channel
