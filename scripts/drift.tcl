# Residual against temperature for a code kept by a calibration at -40 C

namespace eval drift {}

# PARAMETERS OF ONE RUN
# The trim bench writes the model's parameter file into each run folder, and prints kept_code.
proc drift::run {folder} {
    set path [file join $folder model_parameters.txt]
    if {![file exists $path]} {
        error "no model parameters in $folder"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set offsets {}
    for {set code 0} {$code < 32} {incr code} {
        if {![regexp -line "^trim_offset_$code\\s+(\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
            error "trim_offset_$code missing or not a number in $path"
        }
        lappend offsets [expr {1000.0 * $value}]
    }
    if {![regexp -line {^trim_reset_term_16\s+(\S+)\s*$} $text -> reset] || ![string is double -strict $reset]} {
        error "trim_reset_term_16 missing or not a number in $path"
    }
    set path [file join $folder command.log]
    if {![file exists $path]} {
        error "no bench output in $folder"
    }
    set handle [open $path r]
    set output [read $handle]
    close $handle
    if {![regexp -line {^kept_code = (\d+)\s*$} $output -> kept]} {
        error "kept_code missing in $path"
    }
    set seen {}
    foreach offset $offsets {
        lappend seen [expr {$offset + 1000.0 * $reset}]
    }
    return [dict create seen $seen kept $kept]
}

# TABLE
# runs maps "temperature sample" to the run's dictionary. Each sample keeps the code that its
# -40 C calibration found, and is read at every temperature on that temperature's transfer.
# Returns rows of temperature, kept code and residual in mV, one per temperature and sample.
proc drift::table {runs} {
    set temperatures [lsort -real -unique [lmap key [dict keys $runs] {lindex $key 0}]]
    set samples [lsort -integer -unique [lmap key [dict keys $runs] {lindex $key 1}]]
    if {[lindex $temperatures 0] != -40} {
        error "no calibration at -40 C"
    }
    set rows {}
    foreach sample $samples {
        if {![dict exists $runs [list -40 $sample]]} {
            error "sample $sample has no run at -40 C"
        }
        set kept [dict get $runs [list -40 $sample] kept]
        foreach temperature $temperatures {
            if {![dict exists $runs [list $temperature $sample]]} {
                error "sample $sample has no run at $temperature C"
            }
            set seen [dict get $runs [list $temperature $sample] seen]
            lappend rows [list $temperature $sample $kept [lindex $seen $kept]]
        }
    }
    return $rows
}

# WORST DRIFT
# The largest change of a sample's residual from its value at -40 C, per degree.
proc drift::worst {rows} {
    set start [dict create]
    foreach row $rows {
        lassign $row temperature sample kept residual
        if {$temperature == -40} {
            dict set start $sample $residual
        }
    }
    set worst 0.0
    set where {}
    foreach row $rows {
        lassign $row temperature sample kept residual
        if {$temperature == -40} continue
        set slope [expr {abs($residual - [dict get $start $sample]) / ($temperature + 40.0)}]
        if {$slope > $worst} {
            set worst $slope
            set where [list $sample $kept]
        }
    }
    return [list $worst {*}$where]
}

# FOLDERS OF A SWEEP
# signoff names each run CORNER_temp_T_sample_N.
proc drift::collect {folder} {
    set runs [dict create]
    foreach path [glob -nocomplain -directory $folder -type d *_temp_*_sample_*] {
        if {![regexp {_temp_(-?[0-9.]+)_sample_(\d+)$} $path -> temperature sample]} continue
        dict set runs [list [format %g $temperature] $sample] [drift::run $path]
    }
    if {![dict size $runs]} {
        error "no temperature runs in $folder"
    }
    return $runs
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/drift.tcl FOLDER"
        exit 2
    }
    if {[catch {
        set rows [drift::table [drift::collect [lindex $argv 0]]]
        lassign [drift::worst $rows] worst sample kept
    } message]} {
        puts stderr "drift: $message"
        exit 1
    }
    puts [format "%8s %7s %5s %12s" temp_c sample kept residual_mv]
    foreach row $rows {
        puts [format "%8.1f %7d %5d %12.4f" {*}$row]
    }
    puts "worst_drift_uv_per_c = [format %.2f [expr {1000 * $worst}]] (sample $sample, kept code $kept)"
}
