# Routed timing at one corner: JELVAR_CORNER names it and JELVAR_LIBS lists its Liberty files.
# One corner a session, because a second corner in the same session moves the other's slacks.
set results $::env(JELVAR_RESULTS)
set corner $::env(JELVAR_CORNER)

foreach lib $::env(JELVAR_LIBS) {
  read_liberty $lib
}
read_db [file join $results 6_final.odb]
read_spef [file join $results 6_final.spef]

# the SDC after the parasitics, because its port budgets measure the tree
set ::clock_tree_built 1
source $::env(JELVAR_SDC)

# parasitic annotation, for the log
report_parasitic_annotation

# constraints as applied, with the derate that the figure is read back from
write_sdc -no_timestamp [file join $::env(JELVAR_OUT) constraints_$corner.sdc]

check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 1
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 1
report_check_types -violators -digits 1

foreach {check kind} {max setup min hold} {
  set slack [sta::worst_slack_cmd $check]
  if {$slack > 1e29} {
    puts "$corner: no $kind path is timed"
    exit 1
  }
  puts [format "slack %s %s = %.1f" $kind $corner [sta::time_sta_ui $slack]]
}

# layout, fill and tap cells aside
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller] || [$master getType] eq "CORE_WELLTAP"} {
    continue
  }
  incr cells
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
puts "cells = $cells"
puts [format "core_area_um2 = %.1f" $core_area]
puts [format "utilisation_pct = %.1f" [expr {100.0 * $cell_area / $core_area}]]
