# the flow's own synthesis recipe, mapped on one library: Kogge-Stone carry
# chains, the kit's full adders and the flow's delay-driven abc script
foreach name {ESTIMATE_SOURCES ESTIMATE_LIBERTY ESTIMATE_NETLIST ESTIMATE_CONSTRAINTS FLOW_HOME} {
  if { ![info exists ::env($name)] } {
    puts stderr "estimate: $name is not set"
    exit 1
  }
}
set liberty $::env(ESTIMATE_LIBERTY)
set carry $::env(FLOW_HOME)/platforms/common/lcu_kogge_stone.v
set adders $::env(FLOW_HOME)/platforms/sky130hd/cells_adders_hd.v
set script $::env(FLOW_HOME)/scripts/abc_speed.script
foreach file [list $carry $adders $script] {
  if { ![file exists $file] } {
    puts stderr "estimate: $file is missing"
    exit 1
  }
}

yosys read_slang {*}$::env(ESTIMATE_SOURCES)
yosys synth -flatten -top pll_ctrl -run :fine -noabc -extra-map $carry
yosys synth -top pll_ctrl -run fine: -noabc -extra-map $carry
yosys rename -wire
yosys opt -purge

yosys extract_fa
yosys techmap -map $adders
yosys techmap
yosys opt -fast -purge
yosys dfflibmap -liberty $liberty
yosys opt

# fdiv's period, the tighter clock
yosys abc -script $script -constr $::env(ESTIMATE_CONSTRAINTS) -D 7400 -liberty $liberty
yosys opt_clean
yosys setundef -zero
yosys hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys splitnets
yosys write_verilog -noattr $::env(ESTIMATE_NETLIST)
