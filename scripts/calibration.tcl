# The trim transfer seen during calibration, and how far the kept code is from the best

namespace eval calibration {}

# TRANSFER FROM VISITED CODES
# pairs is a flat list of code and output offset; repeated codes are averaged.
proc calibration::transfer {pairs} {
    if {[llength $pairs] % 2} {
        error "transfer needs code and offset pairs"
    }
    foreach {code offset} $pairs {
        if {![string is integer -strict $code] || $code < 0 || $code > 31} {
            error "code $code is not a 5-bit code"
        }
        if {![string is double -strict $offset]} {
            error "offset $offset at code $code is not a number"
        }
        lappend sum($code) $offset
    }
    if {[array size sum] < 2} {
        error "transfer needs at least two distinct codes"
    }
    set transfer {}
    foreach code [lsort -integer [array names sum]] {
        set total 0.0
        foreach offset $sum($code) {
            set total [expr {$total + $offset}]
        }
        lappend transfer $code [expr {$total / [llength $sum($code)]}]
    }
    return $transfer
}

# OFFSET AT ANY CODE
# Linear between the nearest visited codes, and along the end segments outside them.
proc calibration::offset_at {transfer code} {
    set codes {}
    set offsets {}
    foreach {c o} $transfer {
        lappend codes $c
        lappend offsets $o
    }
    set upper 1
    while {$upper < [llength $codes] - 1 && [lindex $codes $upper] < $code} {
        incr upper
    }
    set c0 [lindex $codes [expr {$upper - 1}]]
    set c1 [lindex $codes $upper]
    set o0 [lindex $offsets [expr {$upper - 1}]]
    set o1 [lindex $offsets $upper]
    return [expr {$o0 + ($o1 - $o0) * double($code - $c0) / ($c1 - $c0)}]
}

# ERROR OF THE KEPT CODE
# Returns the best code and how much larger the kept code's offset magnitude is than the best one's.
proc calibration::error_from_best {pairs kept} {
    if {![string is integer -strict $kept] || $kept < 0 || $kept > 31} {
        error "kept code $kept is not a 5-bit code"
    }
    set transfer [calibration::transfer $pairs]
    set bestCode 0
    set bestMagnitude Inf
    for {set code 0} {$code < 32} {incr code} {
        set magnitude [expr {abs([calibration::offset_at $transfer $code])}]
        if {$magnitude < $bestMagnitude} {
            set bestMagnitude $magnitude
            set bestCode $code
        }
    }
    set keptMagnitude [expr {abs([calibration::offset_at $transfer $kept])}]
    return [list $bestCode [expr {$keptMagnitude - $bestMagnitude}]]
}

# STEP OF THE VISITED TRANSFER
# Least-squares slope over the visited codes, as the output's fall per code (the trim LSB).
proc calibration::step {pairs} {
    set transfer [calibration::transfer $pairs]
    set count [expr {[llength $transfer] / 2}]
    set codeSum 0.0
    set offsetSum 0.0
    foreach {code offset} $transfer {
        set codeSum [expr {$codeSum + $code}]
        set offsetSum [expr {$offsetSum + $offset}]
    }
    set codeMean [expr {$codeSum / $count}]
    set offsetMean [expr {$offsetSum / $count}]
    set covariance 0.0
    set variance 0.0
    foreach {code offset} $transfer {
        set covariance [expr {$covariance + ($code - $codeMean) * ($offset - $offsetMean)}]
        set variance [expr {$variance + ($code - $codeMean) ** 2}]
    }
    return [expr {-$covariance / $variance}]
}
