set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)

read_db $results/6_final.odb
read_liberty $::env(FLOW_LIB)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# Each search frees the path ends of the one before, so a path is read out at once:
# its slack, its ends, and the arrivals at its first and last points.
proc worst_path {delay args} {
  set ends [find_timing_paths -path_delay $delay {*}$args]
  if {[llength $ends] == 0} {
    error "no $delay path at the $::corner corner"
  }
  set path_end [lindex $ends 0]
  set points [get_property $path_end points]
  set first [get_property [lindex $points 0] arrival]
  set last [get_property [lindex $points end] arrival]
  set from [get_property $path_end startpoint]
  return [list [get_property $path_end slack] $from [get_property $path_end endpoint] \
    [expr {$last - [launch_arrival $delay $from $first]}]]
}

# The first point of a register's path is its output, so the data delay is counted from the
# clock pin that launched it, to keep the clock-to-output arc in the measured delay. That is the
# latest clock edge at the pin before the output moves.
proc launch_arrival {delay from first} {
  if {[get_property $from is_port]} {
    return $first
  }
  set clock_pins [get_pins -of_objects [get_cells -of_objects $from] -filter "is_register_clock == 1"]
  if {[llength $clock_pins] != 1} {
    error "no launching clock pin for [get_full_name $from] at the $::corner corner"
  }
  set launch ""
  foreach edge {rise fall} {
    set arrival [get_property [lindex $clock_pins 0] arrival_${delay}_$edge]
    if {$arrival <= $first && ($launch eq "" || $arrival > $launch)} {
      set launch $arrival
    }
  }
  if {$launch eq ""} {
    error "no clock edge before [get_full_name $from] at the $::corner corner"
  }
  return $launch
}

lassign [worst_path max] setup_slack setup_from setup_to late_delay
lassign [worst_path min] hold_slack hold_from hold_to early_delay

# The derate is measured, not assumed: the same two paths are timed again without it.
unset_timing_derate
set late_plain [lindex [worst_path max -from $setup_from -to $setup_to] 3]
set early_plain [lindex [worst_path min -from $hold_from -to $hold_to] 3]
if {$late_plain <= 0 || $early_plain <= 0} {
  error "no data path delay to measure the derate at the $corner corner"
}

puts [format "derate measured at %s: late %.2f %%, early %.2f %%" $corner \
  [expr {100.0 * ($late_delay / $late_plain - 1.0)}] [expr {100.0 * (1.0 - $early_delay / $early_plain)}]]
puts [format "setup_slack_%s_ns = %.3f" $corner $setup_slack]
puts [format "hold_slack_%s_ns = %.3f" $corner $hold_slack]
