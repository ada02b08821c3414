# Routing violations and slack of the logic through the kit's OpenROAD flow, run in this bench's folder

set root [pwd]
source [file join $root scripts flow.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# RUN
set folder [file join $env(SIGNOFF_DIR) orfs]
set start [clock milliseconds]
if {[catch {exec tclsh [file join $root flow run.tcl] $folder >@ stderr 2>@ stderr}]} {
    fail "the flow script failed"
}
set minutes [expr {([clock milliseconds] - $start) / 60000.0}]

# REPORTS
# Slack is the worst of the slow and fast corners, with the SDC's 5% derate.
set reports [file join $folder reports sky130hd satcol_ctrl base]
set logs [file join $folder logs sky130hd satcol_ctrl base]
if {[catch {
    set violations [flow::route_violations [file join $logs 5_2_route.json] [file join $reports 5_route_drc.rpt]]
    set slack [flow::corner_slack [file join $reports 6_corner_slack.rpt]]
    lassign [flow::derate [file join $folder results sky130hd satcol_ctrl base 6_final.sdc]] early late
} message]} {
    fail $message
}
if {$early > 0.95 || $late < 1.05} {
    fail "the final timing has a derate of $early and $late, not 0.95 and 1.05"
}

puts "flow_minutes = [format %.2f $minutes]"
puts "route_violations = $violations"
puts "setup_slack_ns = [dict get $slack setup]"
puts "hold_slack_ns = [dict get $slack hold]"
