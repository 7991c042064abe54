# inputs from make sta-estimate
foreach name {ESTIMATE_NETLIST ESTIMATE_LIBERTY ESTIMATE_SDC} {
  if { ![info exists ::env($name)] } {
    puts stderr "estimate: $name is not set"
    exit 1
  }
}

read_liberty $::env(ESTIMATE_LIBERTY)
read_verilog $::env(ESTIMATE_NETLIST)
link_design pll_ctrl
read_sdc $::env(ESTIMATE_SDC)

# The reset tree is buffered by the flow, so its recovery paths say nothing here.
set sta_recovery_removal_checks_enabled 0

foreach clock {ref_clk fdiv} {
  # one path a group, the crossings' bounds included
  set paths [find_timing_paths -path_delay max -to [get_clocks $clock] -sort_by_slack]
  if { [llength $paths] == 0 } {
    puts "estimate: no setup path to $clock"
    exit 1
  }
  set worst [get_property [lindex $paths 0] slack]
  foreach path $paths {
    set worst [expr { min($worst, [get_property $path slack]) }]
  }
  puts "setup_${clock}_ns = [format %.3f $worst]"
}
foreach clock {ref_clk fdiv} {
  report_checks -path_delay max -to [get_clocks $clock] -format end -group_path_count 5 -digits 3
  report_checks -path_delay max -to [get_clocks $clock] -digits 3
}
