# ROUTED BLOCK AT BOTH CORNERS
set results $::env(SEQ_RESULTS_DIR)
read_db $results/6_final.odb
define_corners slow fast
foreach lib $::env(SEQ_SLOW_LIBS) { read_liberty -corner slow $lib }
foreach lib $::env(SEQ_FAST_LIBS) { read_liberty -corner fast $lib }
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]

# WORST PATHS
# one line a check and corner, in ns; a check with no constrained path prints nothing
proc print_worst {check corner delay args} {
  set paths [find_timing_paths -path_delay $delay -scenes $corner -group_path_count 1 -sort_by_slack {*}$args]
  if {[llength $paths] > 0} {
    puts [format "slack %s %s = %.4f" $check $corner [expr {[[lindex $paths 0] slack] * 1e9}]]
  }
}

set reset_pins [get_pins */RESET_B]
if {[llength $reset_pins] == 0} {
  error "no flop with RESET_B"
}
foreach corner {slow fast} {
  print_worst setup $corner max
  print_worst hold $corner min
  print_worst recovery $corner max -to $reset_pins
  print_worst removal $corner min -to $reset_pins
}
