# worst slack of the routed design at each corner, and the derate as OpenSTA applies it

proc worst_slack {delay scene} {
  set paths [find_timing_paths -path_delay $delay -scenes $scene -group_path_count 1 -sort_by_slack]
  if {[llength $paths] == 0} {
    error "no $delay path at the $scene corner"
  }
  set worst {}
  foreach path $paths {
    set slack [get_property $path slack]
    if {$worst eq {} || $slack < $worst} {
      set worst $slack
    }
  }
  return $worst
}

# latest register-to-register arrival at the slow corner, earliest at the fast one; the clock
# starts at the port with no source latency, so every delay on these paths is derated
proc register_arrival {delay scene endpoint} {
  set to [expr {$endpoint eq {} ? [all_registers -data_pins] : [get_pins $endpoint]}]
  set path [find_timing_paths -from [all_registers -clock_pins] -to $to -path_delay $delay \
    -scenes $scene -sort_by_slack]
  if {[llength $path] != 1} {
    error "no register-to-register $delay path at the $scene corner"
  }
  set point [lindex [get_property $path points] end]
  return [list [get_property $point arrival] [get_full_name [get_property $point pin]]]
}

define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

puts "setup_slack_ns = [worst_slack max slow]"
puts "hold_slack_ns = [worst_slack min fast]"
puts "setup_slack_fast_ns = [worst_slack max fast]"
puts "hold_slack_slow_ns = [worst_slack min slow]"

lassign [register_arrival max slow {}] late_derated late_pin
lassign [register_arrival min fast {}] early_derated early_pin
unset_timing_derate
set late [expr {[lindex [register_arrival max slow $late_pin] 0]}]
set early [expr {[lindex [register_arrival min fast $early_pin] 0]}]
puts "derate_late = [expr {$late_derated / $late}]"
puts "derate_early = [expr {$early_derated / $early}]"
