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

# AS A READ SEES IT
# Calibration and every read store the output short's residue at code 16 on C_F, so that term
# adds to the amplify-phase transfer at every code.
proc trim::as_read {offsets reset_term} {
    trim::check $offsets
    if {![string is double -strict $reset_term]} {
        error "reset-phase term $reset_term is not a number"
    }
    set seen {}
    foreach offset $offsets {
        lappend seen [expr {$offset + $reset_term}]
    }
    return $seen
}

# FIGURES OF ONE SAMPLE
# offsets is the amplify-phase transfer, reset_term the differential output across the short in
# the reset phase. Pre-trim offset is taken where the DAC is balanced, between codes 15 and 16.
# The range margin is how far each polarity's threshold stays inside the ends of the transfer.
proc trim::figures {offsets thresholds reset_term} {
    set seen [trim::as_read $offsets $reset_term]
    if {[llength $thresholds] != 2} {
        error "the transfer needs a straight and a crossed comparator threshold"
    }
    foreach threshold $thresholds {
        if {![string is double -strict $threshold]} {
            error "comparator threshold $threshold is not a number"
        }
    }
    lassign $thresholds straight crossed
    set first [lindex $seen 0]
    set last [lindex $seen 31]
    set steps {}
    for {set code 0} {$code < 31} {incr code} {
        lappend steps [expr {[lindex $seen $code] - [lindex $seen [expr {$code + 1}]]}]
    }
    set margin [expr {min($first - max($straight, $crossed), min($straight, $crossed) - $last)}]
    return [dict create \
        pretrim_offset_mv [expr {([lindex $seen 15] + [lindex $seen 16]) / 2.0}] \
        range_margin_mv $margin \
        lsb_mv [expr {($first - $last) / 31.0}] \
        max_step_mv [tcl::mathfunc::max {*}$steps] \
        min_step_mv [tcl::mathfunc::min {*}$steps] \
        best_code [trim::best $seen] \
        comparator_offset_mv $straight \
        threshold_crossed_mv $crossed \
        crossbar_term_mv [expr {($straight + $crossed) / 2.0}] \
        reset_term_mv $reset_term]
}

# MODEL PARAMETERS
# The model works in volts, the benches in mV. reset_terms maps codes 0, 16 and 31 to the
# differential output across the short, and noise maps comparator, ota and sampled to rms values.
proc trim::parameters {offsets reset_terms thresholds noise} {
    trim::check $offsets
    set lines {}
    set code 0
    foreach offset $offsets {
        lappend lines [format "trim_offset_%d %.9e" $code [expr {1e-3 * $offset}]]
        incr code
    }
    foreach code {0 16 31} {
        if {![dict exists $reset_terms $code] || ![string is double -strict [dict get $reset_terms $code]]} {
            error "reset-phase term at code $code is missing or not a number"
        }
        lappend lines [format "trim_reset_term_%d %.9e" $code [expr {1e-3 * [dict get $reset_terms $code]}]]
    }
    if {[llength $thresholds] != 2} {
        error "the model needs a straight and a crossed comparator threshold"
    }
    foreach name {threshold_straight threshold_crossed} threshold $thresholds {
        if {![string is double -strict $threshold]} {
            error "comparator threshold $threshold is not a number"
        }
        lappend lines [format "%s %.9e" $name [expr {1e-3 * $threshold}]]
    }
    foreach {key name} {comparator comparator_noise ota ota_noise sampled sampled_noise} {
        if {![dict exists $noise $key]} {
            error "$key noise is missing"
        }
        set value [dict get $noise $key]
        if {![string is double -strict $value] || $value < 0} {
            error "$key noise $value is not a positive number"
        }
        lappend lines [format "%s %.9e" $name [expr {1e-3 * $value}]]
    }
    return "[join $lines \n]\n"
}

# RUN THE MODEL
# Compiled from the sources in the given folder, then count calibrations with the noise seeded
# by seed. Returns what the model printed.
proc trim::model {root folder parameters seed count} {
    set path [file join $folder model_parameters.txt]
    set handle [open $path w]
    puts -nonewline $handle $parameters
    close $handle
    set sources {}
    foreach name {model/parameters.sv model/trim.sv model/comparator.sv model/satcol_model.sv
                  rtl/satcol_ctrl.sv tests/rtl/satcol_calibration_tb.sv} {
        lappend sources [file join $root $name]
    }
    set binary [file join $folder calibration]
    if {[catch {exec iverilog -g2012 -o $binary {*}$sources 2>@1} message]} {
        error "model does not compile: $message"
    }
    if {[catch {exec vvp -n $binary +parameters=$path +seed=$seed +calibrations=$count} output]} {
        error "model run failed: $output"
    }
    return $output
}

# CALIBRATIONS
# Returns a {straight crossed kept} triple for each line that the model printed, and fails unless
# it printed exactly count of them, numbered in order, and its closing line.
proc trim::calibrations {output count} {
    set runs {}
    foreach line [split $output \n] {
        if {[regexp {^calibration (\S+) straight (\S+) crossed (\S+) kept (\S+)} $line -> number straight crossed kept]} {
            if {$number != [llength $runs]} {
                error "calibration $number is out of order"
            }
            foreach code [list $straight $crossed $kept] {
                if {![string is integer -strict $code] || $code < 0 || $code > 31} {
                    error "calibration $number has code $code, not a 5-bit code"
                }
            }
            lappend runs [list $straight $crossed $kept]
        }
    }
    if {[llength $runs] != $count} {
        error "model printed [llength $runs] calibrations, not $count"
    }
    if {![regexp -line {^calibrations done$} $output]} {
        error "model stopped before its last calibration"
    }
    return $runs
}

# DARK RD1 TERM
# output is what the dark read deck printed. The term is the column's change over RD1 in the
# released read less its change in calibration's zero-held read, referred to the output at the
# read's gain from column to output, C_S/C_F = 1. A column that ends RD1 higher gives a larger
# outp - outn: at ff_hot a current into the column that lifted it 22.4 mV at the end of RD1 lifted
# outp - outn by 22.4 mV 8 ticks into amplify, and the model bench's reads gave 0.9994 at tt. The
# OTA's finite gain takes at most a few percent off, a few microvolts of the term. The anode's peak
# is its largest excursion over RD1 from its level at the start, with its sign.
namespace eval trim {
    variable readGain 1.0
}

proc trim::finite {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

proc trim::dark_read {output} {
    variable readGain
    set figures [dict create]
    foreach name {column_rd1_held_mv column_rd1_read_mv plate_step_mv
                  anode_rd1_start_mv anode_rd1_max_mv anode_rd1_min_mv} {
        set found [regexp -all -line -inline "^$name = (\\S+)\\s*\$" $output]
        if {![llength $found]} {
            error "dark read printed no $name"
        }
        set value [lindex $found end]
        if {![trim::finite $value]} {
            error "dark read's $name $value is not a number"
        }
        dict set figures $name $value
    }
    dict with figures {
        set term [expr {$readGain * ($column_rd1_read_mv - $column_rd1_held_mv)}]
        set rise [expr {$anode_rd1_max_mv - $anode_rd1_start_mv}]
        set fall [expr {$anode_rd1_min_mv - $anode_rd1_start_mv}]
    }
    dict set figures dark_rd1_term_mv $term
    dict set figures anode_rd1_peak_mv [expr {abs($rise) >= abs($fall) ? $rise : $fall}]
    return $figures
}

# KEPT CODES AGAINST THE BEST
# seen is the transfer as calibration sees it, in mV, and dark_term the dark RD1 term, which every
# read adds and calibration never sees. The search aims at the best code of seen, and a later read
# sees the kept code's offset plus the term, without the noise of the calibration read. The first
# calibration is the sample's own, and limit is the residual that a column must not exceed.
proc trim::draw_figures {seen runs limit dark_term} {
    trim::check $seen
    if {![llength $runs]} {
        error "no calibrations to judge"
    }
    if {![trim::finite $dark_term]} {
        error "dark RD1 term $dark_term is not a number"
    }
    set best [trim::best $seen]
    set misses 0
    set over 0
    set worst 0.0
    foreach run $runs {
        set kept [lindex $run 2]
        set residual [expr {abs([lindex $seen $kept] + $dark_term)}]
        if {abs($kept - $best) >= 2} {
            incr misses
        }
        if {$residual > $limit} {
            incr over
        }
        set worst [expr {max($worst, $residual)}]
    }
    lassign [lindex $runs 0] straight crossed kept
    set draws [llength $runs]
    return [dict create \
        code_straight $straight \
        code_crossed $crossed \
        kept_code $kept \
        residual_mv [expr {abs([lindex $seen $kept] + $dark_term)}] \
        draws $draws \
        two_code_misses $misses \
        two_code_miss_percent [expr {100.0 * $misses / $draws}] \
        over_limit_draws $over \
        over_limit_percent [expr {100.0 * $over / $draws}] \
        worst_residual_mv $worst]
}

# MISS RATES OVER A CORNER
# outputs holds one trim bench output a sample, each with its draws. Returns the calibrations, the
# two-code misses and the draws above the limit summed over the samples, the worst residual, and
# the range of the dark RD1 term that every residual carries.
proc trim::miss_rates {outputs} {
    if {![llength $outputs]} {
        error "no trim outputs to count"
    }
    set totals [dict create draws 0 two_code_misses 0 over_limit_draws 0 worst_residual_mv 0.0]
    set terms {}
    foreach output $outputs {
        foreach name {draws two_code_misses over_limit_draws worst_residual_mv dark_rd1_term_mv} {
            if {![regexp -line "^$name = (\\S+)\\s*$" $output -> value] || ![trim::finite $value]} {
                error "trim output without a number for $name"
            }
            switch $name {
                worst_residual_mv {
                    dict set totals $name [expr {max([dict get $totals $name], $value)}]
                }
                dark_rd1_term_mv {
                    lappend terms $value
                }
                default {
                    dict incr totals $name $value
                }
            }
        }
    }
    set draws [dict get $totals draws]
    dict set totals samples [llength $outputs]
    dict set totals two_code_miss_percent [expr {100.0 * [dict get $totals two_code_misses] / $draws}]
    dict set totals over_limit_percent [expr {100.0 * [dict get $totals over_limit_draws] / $draws}]
    dict set totals lowest_dark_rd1_term_mv [tcl::mathfunc::min {*}$terms]
    dict set totals highest_dark_rd1_term_mv [tcl::mathfunc::max {*}$terms]
    return $totals
}
