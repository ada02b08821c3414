namespace eval trim {}

# CHECK A TRANSFER
# offsets holds V(outp) - V(outn) in mV for codes 0 to 31. A higher code must lower it,
# so a transfer that rises end to end is refused rather than searched.
proc trim::check {offsets} {
    if {[llength $offsets] != 32} {
        error "transfer has [llength $offsets] codes, not 32"
    }
    foreach offset $offsets {
        if {![string is double -strict $offset]} {
            error "offset $offset is not a number"
        }
    }
    if {[lindex $offsets 0] <= [lindex $offsets 31]} {
        error "transfer rises with the code: trim direction is swapped"
    }
    return $offsets
}

# ONE SAR PASS
# The comparator decides 1 when V(cinp) - V(cinn) exceeds its own offset (mV, referred to
# the OTA outputs). With pol = 1 the crossbar swaps outp and outn. A trial bit is kept
# when (cmp XOR pol) = 1.
proc trim::sar {offsets pol comparator_offset} {
    trim::check $offsets
    if {$pol ni {0 1}} {
        error "polarity $pol is not 0 or 1"
    }
    if {![string is double -strict $comparator_offset]} {
        error "comparator offset $comparator_offset is not a number"
    }
    set code 0
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        set seen [lindex $offsets $trial]
        if {$pol} {
            set seen [expr {-$seen}]
        }
        set cmp [expr {$seen > $comparator_offset}]
        if {$cmp ^ $pol} {
            set code $trial
        }
    }
    return $code
}

# KEPT CODE
# Rounded mean of the two polarities, half up
proc trim::search {offsets comparator_offset} {
    set code0 [trim::sar $offsets 0 $comparator_offset]
    set code1 [trim::sar $offsets 1 $comparator_offset]
    return [list $code0 $code1 [expr {($code0 + $code1 + 1) >> 1}]]
}

# BEST CODE
# The code with the smallest absolute offset; the lower code wins a tie
proc trim::best {offsets} {
    trim::check $offsets
    set best 0
    for {set code 1} {$code < 32} {incr code} {
        if {abs([lindex $offsets $code]) < abs([lindex $offsets $best])} {
            set best $code
        }
    }
    return $best
}

# FIGURES OF ONE SAMPLE
# Pre-trim offset is taken where the DAC is balanced, between codes 15 and 16. The range
# margin is how far the comparator offset, in either polarity, stays inside the ends.
proc trim::figures {offsets comparator_offset} {
    trim::check $offsets
    lassign [trim::search $offsets $comparator_offset] code0 code1 kept
    set first [lindex $offsets 0]
    set last [lindex $offsets 31]
    set steps {}
    for {set code 0} {$code < 31} {incr code} {
        lappend steps [expr {[lindex $offsets $code] - [lindex $offsets [expr {$code + 1}]]}]
    }
    set margin [expr {min($first, -$last) - abs($comparator_offset)}]
    return [dict create \
        pretrim_offset_mv [expr {([lindex $offsets 15] + [lindex $offsets 16]) / 2.0}] \
        range_margin_mv $margin \
        lsb_mv [expr {($first - $last) / 31.0}] \
        max_step_mv [tcl::mathfunc::max {*}$steps] \
        min_step_mv [tcl::mathfunc::min {*}$steps] \
        code_straight $code0 \
        code_crossed $code1 \
        kept_code $kept \
        best_code [trim::best $offsets] \
        residual_mv [expr {abs([lindex $offsets $kept])}] \
        comparator_offset_mv $comparator_offset]
}
