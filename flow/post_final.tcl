# WORST SLACK OF EACH CORNER
set report [open [file join $::env(REPORTS_DIR) 6_corner_slack.rpt] w]
foreach corner $::env(CORNERS) {
    puts $report [format "%s setup %.4f" $corner [worst_slack -max -scene $corner]]
    puts $report [format "%s hold %.4f" $corner [worst_slack -min -scene $corner]]
}
close $report

# NETLIST WITH SUPPLIES
# The transistor benches need every cell's supply pins, which 6_final.v leaves out.
write_verilog -include_pwr_gnd -remove_cells [find_physical_only_masters] \
    [file join $::env(RESULTS_DIR) 6_final_power.v]
