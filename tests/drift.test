package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts drift.tcl]

# ONE RUN FOLDER
# offset(code) = (crossing - code) * lsb in mV, reset term in mV, and the kept code printed
proc sweep_run {parent name crossing lsb reset kept} {
    set folder [file join $parent $name]
    file mkdir $folder
    set handle [open [file join $folder model_parameters.txt] w]
    for {set code 0} {$code < 32} {incr code} {
        puts $handle "trim_offset_$code [expr {($crossing - $code) * $lsb / 1000.0}]"
    }
    puts $handle "trim_reset_term_16 [expr {$reset / 1000.0}]"
    close $handle
    set handle [open [file join $folder command.log] w]
    puts $handle "residual_mv = 0.1\nkept_code = $kept"
    close $handle
    return $folder
}

set work [makeDirectory drift_work]

test drift-run {a run gives the transfer as a read sees it and the kept code} -body {
    set run [drift::run [sweep_run $work one 16.2 1.0 0.3 16]]
    list [format %.3f [lindex [dict get $run seen] 16]] [format %.3f [lindex [dict get $run seen] 0]] [dict get $run kept]
} -result {0.500 16.500 16}

test drift-kept-code-cold {every temperature is read at the code kept at -40 C} -setup {
    set folder [makeDirectory sweep_a]
    sweep_run $folder tt_temp_-40.0_sample_1 16.2 1.0 0.0 16
    sweep_run $folder tt_temp_105.0_sample_1 17.2 1.5 0.0 17
} -body {
    lmap row [drift::table [drift::collect $folder]] {
        lreplace $row 3 3 [format %.3f [lindex $row 3]]
    }
} -result {{-40 1 16 0.200} {105 1 16 1.800}}

test drift-worst-order {the steeper sample wins in either order} -body {
    set rows {{-40 1 16 0.2} {105 1 16 1.65} {-40 2 12 -0.1} {105 2 12 -3.0}}
    set first [drift::worst $rows]
    set second [drift::worst [lreverse $rows]]
    list [format %.5f [lindex $first 0]] [lrange $first 1 2] [format %.5f [lindex $second 0]] [lrange $second 1 2]
} -result {0.02000 {2 12} 0.02000 {2 12}}

test drift-no-cold-run {a sweep without -40 C fails} -setup {
    set folder [makeDirectory sweep_b]
    sweep_run $folder tt_temp_27.0_sample_1 16.2 1.0 0.0 16
} -body {
    drift::table [drift::collect $folder]
} -returnCodes error -result {no calibration at -40 C}

test drift-missing-kept {a run without kept_code fails} -setup {
    set folder [sweep_run $work garbled 16.2 1.0 0.0 16]
    set handle [open [file join $folder command.log] w]
    puts $handle "kept_code = sixteen"
    close $handle
} -body {
    drift::run $folder
} -returnCodes error -match glob -result {kept_code missing*}

test drift-missing-offset {a parameter file without code 7 fails} -setup {
    set folder [sweep_run $work short 16.2 1.0 0.0 16]
    set handle [open [file join $folder model_parameters.txt] w]
    puts $handle "trim_offset_0 0.01"
    close $handle
} -body {
    drift::run $folder
} -returnCodes error -match glob -result {trim_offset_1 missing*}

test drift-empty {an empty folder fails} -body {
    drift::collect [makeDirectory sweep_empty]
} -returnCodes error -match glob -result {no temperature runs*}

cleanupTests
