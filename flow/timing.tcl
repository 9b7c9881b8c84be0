# ------------------------------------------------------------------------------------------------------------
# timing.tcl   Routed logic in OpenSTA at one Liberty corner
# ------------------------------------------------------------------------------------------------------------
foreach name {LIBERTY NETLIST SPEF SDC REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "timing.tcl: $name is not set"
    exit 1
  }
}

# ---------------------------------------------------------------- design
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design cuydel_logic
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

# ---------------------------------------------------------------- figures
puts "setup_slack [format %.4f [sta::worst_slack -max]]"
puts "hold_slack [format %.4f [sta::worst_slack -min]]"
report_power > $::env(REPORT).power
report_parasitic_annotation -report_unannotated > $::env(REPORT).parasitics

# ---------------------------------------------------------------- reports
check_setup -verbose > $::env(REPORT).check
report_checks -path_delay max -group_path_count 5 -sort_by_slack -format full_clock_expanded -fields {slew capacitance} \
  > $::env(REPORT).setup
report_checks -path_delay min -group_path_count 5 -sort_by_slack -format full_clock_expanded -fields {slew capacitance} \
  > $::env(REPORT).hold
exit 0
