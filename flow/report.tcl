# Timing and rule figures of the routed logic at one corner
source $::env(SCRIPTS_DIR)/util.tcl

set corner $::env(NAPLOCK_CORNER)
set output $::env(NAPLOCK_REPORT)
file delete -force $output

# One corner a session. With both loaded, the fast XOR and half-adder arcs
# are matched against the slow library, whose arcs differ, so each corner is
# read alone.
set libraries_key "[string toupper $corner]_LIB_FILES"
foreach library $::env($libraries_key) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
source $::env(PLATFORM_DIR)/setRC.tcl
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

proc ns { seconds } {
  return [format "%.4f" [expr { $seconds * 1e9 }]]
}

# worst slack of every path group, recovery and removal included
set figures {}
foreach min_max {max min} {
  set worst 1.0
  foreach path [find_timing_paths -path_delay $min_max -group_path_count 1 -sort_by_slack] {
    set slack [$path slack]
    if { $slack < $worst } {
      set worst $slack
    }
  }
  set overall [sta::worst_slack_cmd $min_max]
  if { $overall < $worst } {
    set worst $overall
  }
  lappend figures "${min_max}_slack_ns [ns $worst]"
}
foreach check {recovery removal} min_max {max min} {
  set worst 1.0
  set count 0
  foreach path [find_timing_paths -path_delay $min_max -path_group asynchronous \
                  -group_path_count 100000 -endpoint_path_count 1] {
    incr count
    if { [$path slack] < $worst } {
      set worst [$path slack]
    }
  }
  lappend figures "${check}_checks $count"
  lappend figures "${check}_slack_ns [ns $worst]"
}

# the register file's raw reset
set reset_paths [find_timing_paths -path_delay min_max -from [get_ports rst_n] -path_group asynchronous \
                   -group_path_count 100000 -endpoint_path_count 1]
lappend figures "reset_paths [llength $reset_paths]"

# DIV to CKR crossings, the Gray bus among them, held by the max-delay
set crossings [find_timing_paths -path_delay max -from [get_clocks div] -to [get_clocks ckr] \
                 -group_path_count 100000 -endpoint_path_count 1]
lappend figures "crossing_paths [llength $crossings]"
set gray_paths [find_timing_paths -path_delay max -to [get_cells {div_counter.gray_meta*}] \
                  -group_path_count 100000 -endpoint_path_count 1]
lappend figures "gray_paths [llength $gray_paths]"

# Electrical rules. The kit's Liberty sets no fanout limit, and
# sta::max_fanout_violation_count crashes on a net without one, so fanout is
# left out.
lappend figures "max_slew_violations [sta::max_slew_violation_count]"
lappend figures "max_capacitance_violations [sta::max_capacitance_violation_count]"

# untimed endpoints and unclocked registers
set check_file "$output.check_setup"
check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops > $check_file
set untimed 0
set handle [open $check_file]
foreach line [split [read $handle] "\n"] {
  if { [regexp {^Warning} $line] } {
    incr untimed
  }
}
close $handle
lappend figures "setup_warnings $untimed"

# layout: antennas, placement and unrouted signal nets
lappend figures "antenna_violations [check_antennas]"
set placement_errors 0
if { [catch { check_placement -verbose }] } {
  set placement_errors 1
}
lappend figures "placement_errors $placement_errors"
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  if { [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } {
    continue
  }
  if { [$net getWire] == "NULL" } {
    incr unrouted
  }
}
lappend figures "unrouted_nets $unrouted"

# The router's checker run again on the final database. It marks spacing at
# cell pins that the router does not count, so its markers are printed apart.
if { $corner == "slow" } {
  drt::check_drc -output_file $output.drc
}

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 1
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 1

set handle [open $output w]
puts $handle [join $figures "\n"]
close $handle
