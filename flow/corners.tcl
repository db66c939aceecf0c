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

# Insertion counts from the first loads of the ckr port, because the port's own arrival
# carries the delay of the driving cell that stands in for the retimer.
set root [get_pins -of_objects [get_nets ckr] -filter "direction == input"]
set root_arrival [tcl::mathfunc::min {*}[lmap pin $root {get_property $pin arrival_max_rise}]]

# Clock insertion at the registers behind the DCO codes. arrival_max_rise is the later of
# the two corners, which is the slow one.
section $report "code clock insertion"
set channel [open $report a]
set codes [get_ports {band[*] fine[*] park bypass}]
foreach register [get_fanin -to $codes -startpoints_only -only_cells] {
  foreach pin [get_pins -of_objects $register -filter "is_clock == 1"] {
    set insertion [expr {[get_property $pin arrival_max_rise] - $root_arrival}]
    puts $channel [format "%-48s %.4f" [get_full_name $pin] $insertion]
  }
}
close $channel
