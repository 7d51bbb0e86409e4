# Worst setup slack at one corner
# Run by flow/run.sh in openroad with SLACK_LIB (that corner's Liberty, loaded alone),
# SLACK_ODB, SLACK_SPEF and SLACK_SDC to read, and SLACK_REPORT to write.
# Prints "slack_ns = X"; exits 1 on a missing input, an unannotated net or no path.
proc fail { message } {
  puts stderr "slack: $message"
  exit 1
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
set file [open $report.annotation]
set text [read $file]
close $file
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

report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 4 \
  > $report
set slack [worst_slack -max]
if { $slack > 1e20 } {
  fail "no constrained setup path"
}
puts [format "slack_ns = %.4f" $slack]
