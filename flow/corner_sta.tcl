# Timing of the routed cal_sar at one corner, with only that corner's Liberty

foreach name {STA_CORNER STA_LIBERTY STA_ODB STA_SPEF STA_SDC STA_REPORT} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts stderr "corner_sta.tcl: $name is not set"
    exit 1
  }
}

read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

set report $::env(STA_REPORT)
set out [open $report w]
puts $out "corner $::env(STA_CORNER)"
puts $out "liberty $::env(STA_LIBERTY)"
puts $out "check_setup"
close $out

# Every warning here means a path that goes untimed
check_setup -verbose >> $report

set out [open $report a]
puts $out "end check_setup"
close $out

report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
report_checks -path_delay max -format full_clock_expanded -digits 4 \
  -fields {slew cap input net fanout} >> $report
report_checks -path_delay min -format full_clock_expanded -digits 4 \
  -fields {slew cap input net fanout} >> $report
