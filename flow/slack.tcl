# Timing checks at one corner

# Run by flow/run.sh in openroad with SLACK_LIB (that corner's Liberty, loaded alone),
# SLACK_ODB, SLACK_SPEF and SLACK_SDC to read, and SLACK_REPORT to write.
# Prints slack_ns (setup), hold_slack_ns, slew_violations and cap_violations, each read
# from the report written here and checked against the timer; exits 1 on a missing input,
# an unannotated net, no path, a report it cannot read or a disagreement.
proc fail { message } {
  puts stderr "slack: $message"
  exit 1
}

proc read_report { path } {
  set file [open $path]
  set text [read $file]
  close $file
  return $text
}

# worst slack of a report_checks report, against the timer's
proc path_slack { path worst kind } {
  if { $worst > 1e20 } {
    fail "no constrained $kind path"
  }
  if { ![regexp {(-?[0-9.]+) +slack \((MET|VIOLATED)\)} [read_report $path] -> reported] } {
    fail "no slack line in $path"
  }
  if { abs($reported - $worst) > 1e-4 } {
    fail "$path gives $kind slack $reported, the timer $worst"
  }
  return $reported
}

# one section of report_check_types: worst pin, violators, against the timer's count
proc limit_violations { worst_path violators_path section count } {
  set header "(?:^|\n)$section\n\nPin +Limit +\[A-Za-z\]+ +Slack\n-+\n"
  if { ![regexp "$header\[^\n\]+ (-?\[0-9.\]+) \\((MET|VIOLATED)\\)\n" \
           [read_report $worst_path] -> slack] } {
    fail "no $section section in $worst_path: no pin has a $section limit"
  }
  set text [read_report $violators_path]
  set listed 0
  if { [regexp -indices "$header" $text span] } {
    set rest [string range $text [expr { [lindex $span 1] + 1 }] end]
    # OpenSTA puts a blank line between some entries; the next section ends the list
    foreach line [split $rest "\n"] {
      if { [string trim $line] == "" } { continue }
      if { ![regexp {\(VIOLATED\)$} $line] } { break }
      incr listed
    }
  }
  if { $listed != $count || ($slack < 0) != ($count > 0) } {
    fail "$section: $listed pins listed in $violators_path, the timer counts $count,\
      worst slack $slack"
  }
  return $count
}

foreach name {SLACK_LIB SLACK_ODB SLACK_SPEF SLACK_SDC} {
  if { ![info exists ::env($name)] || ![file readable $::env($name)] } {
    fail "$name is not set or not readable"
  }
}
if { ![info exists ::env(SLACK_REPORT)] } {
  fail "SLACK_REPORT is not set"
}
set report $::env(SLACK_REPORT)

read_liberty $::env(SLACK_LIB)
read_db $::env(SLACK_ODB)
read_sdc $::env(SLACK_SDC)
read_spef $::env(SLACK_SPEF)

# parasitics on every driver
report_parasitic_annotation > $report.annotation
set text [read_report $report.annotation]
if { ![regexp {Found (\d+) unannotated drivers} $text -> unannotated]
     || ![regexp {Found (\d+) partially unannotated drivers} $text -> partial] } {
  fail "parasitic annotation report not understood: $report.annotation"
}
if { $unannotated != 0 || $partial != 0 } {
  fail "$unannotated drivers unannotated, $partial partly, in $::env(SLACK_SPEF)"
}

# every signal port on a timed path
foreach port [get_ports *] {
  set direction [get_property $port direction]
  if { $direction != "input" && $direction != "output" } { continue }
  set port_slack [get_property $port slack_max]
  if { $port_slack == "INF" || $port_slack > 1e20 } {
    fail "port [get_full_name $port] is on no constrained setup path"
  }
}

# setup and hold
report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 4 \
  > $report
set setup [path_slack $report [worst_slack -max] setup]
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 4 \
  > $report.hold
set hold [path_slack $report.hold [worst_slack -min] hold]

# slew and capacitance limits of the Liberty and the SDC
report_check_types -max_slew -max_capacitance > $report.limits
report_check_types -max_slew -max_capacitance -violators > $report.violators
set slew [limit_violations $report.limits $report.violators "max slew" \
  [sta::max_slew_violation_count]]
set cap [limit_violations $report.limits $report.violators "max capacitance" \
  [sta::max_capacitance_violation_count]]

puts [format "slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts "slew_violations = $slew"
puts "cap_violations = $cap"
