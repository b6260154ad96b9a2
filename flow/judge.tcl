# erdkeep BIST slack judge: the routed design (6_final.odb with the flow's extracted 6_final.spef)
# under ONE Liberty view (JUDGE_LIB, named JUDGE_CORNER), the project's SDC, propagated clocks and
# a 5% derate early and late; prints the clock's period and the worst setup and hold slack.
# Run by flow/run.sh: openroad -no_splash -no_init -exit flow/judge.tcl, once for each view.
foreach v {JUDGE_CORNER JUDGE_LIB JUDGE_ODB JUDGE_SPEF JUDGE_SDC} {
  if {![info exists ::env($v)] || $::env($v) eq ""} { error "judge: $v is not set" }
}
foreach v {JUDGE_LIB JUDGE_ODB JUDGE_SPEF JUDGE_SDC} {
  if {![file readable $::env($v)]} { error "judge: $v ($::env($v)) can't be read" }
}
set corner $::env(JUDGE_CORNER)

read_liberty $::env(JUDGE_LIB)
read_db $::env(JUDGE_ODB)
read_sdc $::env(JUDGE_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(JUDGE_SPEF)
# the derate where the slack is judged (the SDC sets the same)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# every endpoint must be timed and every register clocked: flow/figures.py refuses the slack when
# anything is printed between these two marks (an unconstrained endpoint would hide a path from it)
puts "JUDGE check_setup begin"
check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks
# every driver with a load must carry the extracted parasitics (the flow's unused adder outputs
# and the tree's dummy loads drive nothing, and have none)
with_output_to_variable ann { report_parasitic_annotation -report_unannotated }
foreach line [split $ann "\n"] {
  set p [string trim $line]
  if {$p eq "" || [string match Found* $p]} { continue }
  set loads 0
  set obj [get_pins -quiet $p]
  if {$obj eq ""} { set obj [get_ports -quiet $p] }
  foreach n [get_nets -quiet -of_objects $obj] {
    if {$n eq "NULL" || $n eq ""} { continue }
    incr loads [llength [get_pins -quiet -of_objects $n -filter "direction == input"]]
    incr loads [llength [get_ports -quiet -of_objects $n]]
  }
  if {$loads} { puts "Unannotated driver with $loads loads: $p" }
}
puts "JUDGE check_setup end"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set period [get_property [get_clocks clk] period]
# worst over every check of its kind: setup with recovery, hold with removal (seconds inside STA)
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold  [sta::time_sta_ui [sta::worst_slack_cmd min]]

# size: standard cells other than taps, fills and decaps; the core's and the die's area
set block [ord::get_db_block]
set ncell 0
set cell_area 0.0
set dbu [$block getDefUnits]
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  if {[$m isFiller] || [string match *tapvpwrvgnd* [$m getName]] || [string match *decap* [$m getName]]} { continue }
  incr ncell
  set cell_area [expr {$cell_area + double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
}
set die [$block getDieArea]
set die_area [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]
puts "JUDGE corner = $corner"
puts "JUDGE period_ns = [format %.3f $period]"
puts "JUDGE setup_slack_ns = [format %.3f $setup]"
puts "JUDGE hold_slack_ns = [format %.3f $hold]"
puts "JUDGE cell_count = $ncell"
puts "JUDGE cell_area_um2 = [format %.1f $cell_area]"
puts "JUDGE die_area_um2 = [format %.1f $die_area]"
