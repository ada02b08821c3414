# Settling time of each change of light in the settling deck's run, from the output it wrote

set root [pwd]
foreach script {spice measure} {
    source [file join $root scripts $script.tcl]
}

proc fail {message} {
    puts stderr "settling: $message"
    exit 1
}

set folder $env(SIGNOFF_DIR)
if {[catch {
    set rows [spice::table [file join $folder settling.txt]]
    set times [spice::column $rows 0]
    set difference [spice::column $rows 1]
    set handle [open [file join $folder changes.txt] r]
    set changes [split [string trim [read $handle]] \n]
    close $handle
} message]} {
    fail $message
}

# CHANGES
# The output must stay within 0.5 mV of the steady read's held value from the settle time until its
# own hold ends.
set expected [list bright_after_dark dark_after_bright na100_after_dark dark_after_na100 na1_after_dark \
    na1_after_na100 pa10_after_bright]
set names {}
set failed 0
foreach line $changes {
    if {[string match {\**} $line]} continue
    if {[llength $line] != 4 || ![string is double -strict [lindex $line 1]]
            || ![string is double -strict [lindex $line 2]] || ![string is double -strict [lindex $line 3]]} {
        fail "unreadable change line: $line"
    }
    lassign $line name start end reference
    lappend names $name

    set windowTimes {}
    set windowValues {}
    foreach time $times value $difference {
        if {$time >= $start && $time <= $end} {
            lappend windowTimes $time
            lappend windowValues $value
        }
    }
    if {[llength $windowTimes] < 2} {
        fail "$name has no output samples between $start and $end s"
    }
    set error [expr {1e3 * abs([lindex $windowValues end] - $reference)}]
    puts "${name}_error_mv = [format %.4f $error]"
    if {[catch {measure::settle_time $windowTimes $windowValues $reference 0.5e-3 $start} settled]} {
        puts stderr "settling: $name never settles within 0.5 mV of the steady read ($settled)"
        set failed 1
        continue
    }
    puts "${name}_us = [format %.4f [expr {1e6 * ($settled - $start)}]]"
    puts "settle_time_us = [format %.4f [expr {1e6 * ($settled - $start)}]]"
}
if {$names ne $expected} {
    fail "changes.txt lists the changes $names, where $expected are expected"
}
exit $failed
