set report $::env(REPORTS_DIR)/6_corners.rpt
close [open $report w]

proc section { report title } {
  set channel [open $report a]
  puts $channel "\n== $title"
  close $channel
}

# worst slack at each corner
foreach corner $::env(CORNERS) {
  foreach check {max min} {
    section $report "slack $corner $check"
    report_checks -scenes $corner -path_delay $check -format slack_only -digits 4 >> $report
  }
}

# clock arrival at the code registers
section $report "code clock arrival"
set channel [open $report a]
set codes [get_ports {band[*] fine[*] park bypass}]
foreach register [get_fanin -to $codes -startpoints_only -only_cells] {
  foreach pin [get_pins -of_objects $register -filter "is_clock == 1"] {
    puts $channel [format "%-40s %.4f" [get_full_name $pin] [get_property $pin arrival_max_rise]]
  }
}
close $channel
