# SERTEL controller: timing of the routed design at the kit's slow and fast corners, with the flow's own RC
# extraction (6_final.spef) and the constraints of flow/constraint.sdc (5% derate, propagated clock).
# Environment: SERTEL_RESULTS (ORFS results folder), SERTEL_SDC, SLOW_LIB_FILES, FAST_LIB_FILES.
# Prints lines "SERTEL_STA <key> <value>" for flow/flow_report.py, and ends with "SERTEL_STA done 1".

foreach v {SERTEL_RESULTS SERTEL_SDC SLOW_LIB_FILES FAST_LIB_FILES} {
  if {![info exists ::env($v)]} { puts "SERTEL_STA error missing_$v"; exit 1 }
}
set res $::env(SERTEL_RESULTS)
foreach f [list $res/6_final.odb $res/6_final.spef] {
  if {![file exists $f]} { puts "SERTEL_STA error missing_file $f"; exit 1 }
}

read_db $res/6_final.odb
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
set ::clock_tree_built 1
read_sdc $::env(SERTEL_SDC)
read_spef -corner slow $res/6_final.spef
read_spef -corner fast $res/6_final.spef

foreach c {slow fast} {
  puts "SERTEL_STA setup_ns_$c [format %.4f [sta::worst_slack -corner $c -max]]"
  puts "SERTEL_STA hold_ns_$c [format %.4f [sta::worst_slack -corner $c -min]]"
}
report_checks -path_delay max -corner slow -format full_clock_expanded -digits 3
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 3
check_setup -verbose
puts "SERTEL_STA done 1"
