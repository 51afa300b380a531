# Figures of the routed band search with one corner loaded

foreach name {FLOW_RESULTS FLOW_CORNER FLOW_LIBERTY FLOW_SDC} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "$name is not set"
  }
}
set corner $::env(FLOW_CORNER)
set spef $::env(FLOW_RESULTS)/6_final.spef

read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIBERTY)

# A load set after the SPEF is timed wrongly until the SPEF is read again, so it is read twice.
read_spef $spef
set ::clock_tree_built 1
source $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $spef
report_parasitic_annotation

# slack over every clock
foreach side {max min} name {setup hold} {
  report_checks -path_delay $side -group_path_count 1 -format full_clock_expanded
  set slack [worst_slack -$side]
  if { $slack > 1e6 } {
    error "no constrained $name path at the $corner corner"
  }
  puts [format "flow_%s_slack_%s_ns = %.4f" $name $corner $slack]
}

# layout
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
  if { [[$inst getMaster] getType] ni {CORE_SPACER CORE_WELLTAP ENDCAP} } {
    incr cells
  }
}
set micron [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set area [expr {double([$core dx]) * [$core dy] / $micron / $micron}]
set antennas [check_antennas]

puts "flow_antenna_violations = $antennas"
puts "flow_cells = $cells"
puts [format "flow_core_area_um2 = %.1f" $area]
