package require tcltest 2

# Numbers agree within a part in a million, or within 1e-12 near zero
proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a]} {
            return 0
        }
        if {abs($e - $a) > 1e-6 * abs($e) + 1e-12} {
            return 0
        }
    }
    return 1
}
tcltest::customMatch near near

set ::project_root [file dirname [file dirname [file normalize [info script]]]]
