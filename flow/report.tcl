# Worst slack of the routed sequencer at one corner, as "name = value" lines

foreach name {FLOW_CORNER FLOW_LIBERTY FLOW_ODB FLOW_SDC FLOW_SPEF} {
  if { ![info exists ::env($name)] } {
    puts stderr "report.tcl: $name is not set"
    exit 1
  }
}
set corner $::env(FLOW_CORNER)

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Extract once, at the first corner, and read the same SPEF at both
if { ![file exists $::env(FLOW_SPEF)] } {
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
  write_spef $::env(FLOW_SPEF)
}
read_spef $::env(FLOW_SPEF)

set sta_recovery_removal_checks_enabled 1
set reports [file rootname $::env(FLOW_SPEF)]_$corner
check_setup -verbose > $reports.check
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3 > $reports.setup
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3 > $reports.hold

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach slack [list $setup $hold] {
  if { abs($slack) > 1e6 } {
    puts stderr "report.tcl: no constrained path at $corner"
    exit 1
  }
}
puts [format "setup_%s_ns = %.4f" $corner $setup]
puts [format "hold_%s_ns = %.4f" $corner $hold]
puts [format "slack_%s_ns = %.4f" $corner [expr {min($setup, $hold)}]]
