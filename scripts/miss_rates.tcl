# Miss rates of make miss-rates, a line a corner, from each sample's bench output

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim.tcl]

set folder [lindex $argv 0]
if {$folder eq {} || ![file isdirectory $folder]} {
    puts stderr "miss_rates: give the bench's run folder (build/miss_rates/spec/miss_rates)"
    exit 1
}
foreach corner {tt ss_cold ss_hot ff_hot} {
    set outputs {}
    foreach run [lsort -dictionary [glob -nocomplain -directory $folder -type d ${corner}_sample_*]] {
        set path [file join $run command.log]
        if {![file exists $path]} {
            puts stderr "miss_rates: $path missing"
            exit 1
        }
        set handle [open $path r]
        lappend outputs [read $handle]
        close $handle
    }
    if {[catch {trim::miss_rates $outputs} totals]} {
        puts stderr "miss_rates: $corner: $totals"
        exit 1
    }
    puts [format "%-8s %2d samples, %6d calibrations, two codes from the best %.2f%%, above 2.5 mV %.3f%%, worst %.3f mV, dark RD1 term %.3f to %.3f mV" \
        $corner [dict get $totals samples] [dict get $totals draws] [dict get $totals two_code_miss_percent] \
        [dict get $totals over_limit_percent] [dict get $totals worst_residual_mv] \
        [dict get $totals lowest_dark_rd1_term_mv] [dict get $totals highest_dark_rd1_term_mv]]
}
