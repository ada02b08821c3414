source [file join [file dirname [file normalize [info script]]] helpers.tcl]
namespace import tcltest::*
source [file join $::project_root scripts flow.tcl]

set cases [file join $::project_root tests cases]
set work [file join $::project_root build tests flow]
file mkdir $work

proc write_case {name text} {
    set path [file join $::work $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# CORNER SLACK
test flow-slack-worst {worst setup and hold come from different corners, negative hold kept} -body {
    set slack [flow::corner_slack [file join $cases flow_corner_slack.rpt]]
    list [dict get $slack setup] [dict get $slack hold]
} -match near -result {42.3892 -0.1208}

test flow-slack-order {the same report with its corners in the other order} -body {
    set lines [split [string trim [flow::read_file [file join $cases flow_corner_slack.rpt]]] \n]
    set slack [flow::corner_slack [write_case reversed.rpt [join [lreverse $lines] \n]]]
    list [dict get $slack setup] [dict get $slack hold]
} -match near -result {42.3892 -0.1208}

test flow-slack-swapped {each check's worse value moved to the other corner} -body {
    set slack [flow::corner_slack [write_case swapped.rpt \
        "slow setup 47.8359\nslow hold -0.1208\nfast setup 42.3892\nfast hold 0.3545\n"]]
    list [dict get $slack setup] [dict get $slack hold]
} -match near -result {42.3892 -0.1208}

test flow-slack-partial {a corner without its hold slack fails} -body {
    flow::corner_slack [file join $cases flow_corner_slack_partial.rpt]
} -returnCodes error -match glob -result {fast has no hold slack*}

test flow-slack-garbled {a line with a unit after the number fails} -body {
    flow::corner_slack [file join $cases flow_corner_slack_garbled.rpt]
} -returnCodes error -match glob -result {garbled line*}

test flow-slack-empty {an empty report fails} -body {
    flow::corner_slack [write_case empty.rpt ""]
} -returnCodes error -match glob -result {no slack*}

test flow-slack-missing {a missing report fails} -body {
    flow::corner_slack [file join $work nothing.rpt]
} -returnCodes error -match glob -result {report * missing}

# ROUTING VIOLATIONS
test flow-route-count {two violations in the metrics and in the report} -body {
    flow::route_violations [file join $cases flow_route_metrics.json] [file join $cases flow_route_drc.rpt]
} -result 2

test flow-route-clean {no violation, empty report} -body {
    flow::route_violations [write_case clean.json "{\"detailedroute__route__drc_errors\": 0}"] \
        [write_case clean.rpt ""]
} -result 0

test flow-route-disagree {a count that the report does not hold fails} -body {
    flow::route_violations [file join $cases flow_route_metrics.json] [write_case clean.rpt ""]
} -returnCodes error -match glob -result {router counts 2 violations and its report * lists 0}

test flow-route-no-count {metrics without the router's count fail} -body {
    flow::route_violations [write_case other.json "{\"detailedroute__route__wirelength\": 13600}"] \
        [file join $cases flow_route_drc.rpt]
} -returnCodes error -match glob -result {metrics * have no count*}

test flow-route-garbled {metrics that are not JSON fail} -body {
    flow::route_violations [write_case garbled.json "drc_errors = 0"] [write_case clean.rpt ""]
} -returnCodes error -match glob -result {metrics * unreadable*}

test flow-route-missing {a missing DRC report fails} -body {
    flow::route_violations [file join $cases flow_route_metrics.json] [file join $work nothing.rpt]
} -returnCodes error -match glob -result {report * missing}

# DERATE
test flow-derate {early and late factors of the final SDC} -body {
    flow::derate [file join $cases flow_final.sdc]
} -match near -result {0.95 1.05}

test flow-derate-partial {a late derate on cell delays alone fails} -body {
    flow::derate [file join $cases flow_final_cell_only.sdc]
} -returnCodes error -match glob -result {derate in * is not on every delay*}

test flow-derate-none {an SDC without a derate fails} -body {
    flow::derate [write_case plain.sdc "create_clock -name clk -period 100 \[get_ports clk\]\n"]
} -returnCodes error -match glob -result {no early derate*}

# CELLS
test flow-cells-called {cells that the instances call, parameters skipped} -body {
    flow::called_cells [flow::read_file [file join $cases flow_cells.spice]]
} -result {sky130_fd_pr__nfet_01v8 sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__dfstp_1 sky130_fd_sc_hd__inv_1}

test flow-cells-defined {subcircuits that the text defines, in either case} -body {
    flow::defined_cells [flow::read_file [file join $cases flow_cells.spice]]
} -result {satcol_ctrl sky130_fd_sc_hd__inv_1}

test flow-cells-no-nodes {an instance line without nodes fails} -body {
    flow::called_cells "X1 sky130_fd_sc_hd__inv_1\n"
} -returnCodes error -match glob -result {instance without nodes*}

# LINE CURRENT
test flow-line-current {37 read ticks of a 10,019-tick line} -body {
    flow::line_current 100e-6 50e-6 37 10019
} -match near -result 5.018464916658349e-05

test flow-line-current-order {read and exposure currents are not interchangeable} -body {
    flow::line_current 50e-6 100e-6 37 10019
} -match near -result 9.981535083341652e-05

test flow-line-current-short {a line no longer than its read fails} -body {
    flow::line_current 100e-6 50e-6 37 37
} -returnCodes error -match glob -result {a line of 37 ticks cannot hold a read of 37}

cleanupTests
