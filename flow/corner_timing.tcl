# inputs from the flow bench
foreach name {FLOW_ODB FLOW_LIBERTY FLOW_RC_RULES FLOW_SDC FLOW_REPORT FLOW_SPEF} {
  if { ![info exists ::env($name)] } {
    puts stderr "corner timing: $name is not set"
    exit 1
  }
}

proc report_section { title } {
  set file [open $::env(FLOW_REPORT) a]
  puts $file "section $title"
  close $file
}

proc report_value { name value } {
  set file [open $::env(FLOW_REPORT) a]
  puts $file "$name = $value"
  close $file
}

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# extraction
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RC_RULES)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

check_setup -verbose

close [open $::env(FLOW_REPORT) w]

# each clock's period as this session times it
report_section clocks
foreach clock {ref_clk fdiv} {
  report_value ${clock}_period_ns [get_property [get_clocks $clock] period]
}

# one section a check and clock, then the worst over all paths
foreach check {setup hold} delay {max min} {
  foreach clock {ref_clk fdiv} {
    report_section "$check $clock"
    sta::redirect_file_append_begin $::env(FLOW_REPORT)
    report_checks -path_delay $delay -to [get_clocks $clock] -format end \
      -group_path_count 3 -digits 3
    sta::redirect_file_end
  }
  report_section "$check all"
  report_value worst_slack_ns [sta::format_time [sta::worst_slack_cmd $delay] 3]
}

# cells without fill, taps and decaps, against the core
set block [ord::get_db_block]
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [regexp {__(fill|tapvpwrvgnd|decap)_} [$master getName]] } {
    continue
  }
  incr cells
  set cell_area [expr { $cell_area + double([$master getWidth]) * [$master getHeight] }]
}
set micron [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set core_area [expr { double([$core dx]) * [$core dy] }]

report_section design
report_value cells $cells
report_value cell_area_um2 [format %.1f [expr { $cell_area / $micron / $micron }]]
report_value core_area_um2 [format %.1f [expr { $core_area / $micron / $micron }]]
report_value utilisation_pct [format %.2f [expr { 100.0 * $cell_area / $core_area }]]
report_value antenna_violations [check_antennas]

# worst paths in full for the log
foreach clock {ref_clk fdiv} {
  report_checks -path_delay max -to [get_clocks $clock] -fields {slew cap fanout} -digits 3
  report_checks -path_delay min -to [get_clocks $clock] -digits 3
}
