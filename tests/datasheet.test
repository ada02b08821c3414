package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts datasheet.tcl]

set rows [datasheet::rows [list [file join $root tests cases datasheet_rows.toml]]]
set values [datasheet::values [file join $root tests cases datasheet_values.csv]]

test datasheet-rows {rows keep their limits and units} -body {
    lmap row $rows {list [dict get $row name] [dict get $row min] [dict get $row max] [dict get $row unit]}
} -result {{offset {} 2.5 mV} {margin 60 {} deg} {step {} {} mV}}

test datasheet-statistic {a sampled row is judged on its statistic, not on a sample} -body {
    datasheet::worst $values offset tt [lindex $rows 0]
} -result {1.2 schematic}

test datasheet-minimum-order {a row with a minimum takes the lowest, in either order} -body {
    set reversed [lreverse $values]
    list [datasheet::worst $values margin ss_hot [lindex $rows 1]] [datasheet::worst $reversed margin ss_hot [lindex $rows 1]]
} -result {{64.0 layout} {64.0 layout}}

test datasheet-corner-prefix {ss_cold does not take ss_hot's lines} -body {
    datasheet::worst $values margin ss_cold [lindex $rows 1]
} -result {61.5 schematic}

test datasheet-missing-corner {a corner with no line stays empty} -body {
    datasheet::worst $values step ff_hot [lindex $rows 2]
} -result {}

test datasheet-table {the table prints a dash for a missing corner} -body {
    set text [datasheet::rst [datasheet::table $rows $values]]
    regexp -line {^step\s+reported\s+mV\s+3\.74\s+--\s+--\s+--\s+configured$} $text
} -result 1

test datasheet-span {a row bounded on both sides shows its lowest and highest figure} -body {
    set spanRows [list [dict create name margin min 60 max 90 unit deg about {}]]
    set text [datasheet::rst [datasheet::table $spanRows $values]]
    regexp -line {^margin\s+>= 60, <= 90\s+deg\s+--\s+61\.5 to 61\.5\s+64 to 70\.25\s+--\s+schematic, layout$} $text
} -result 1

test datasheet-garbled {a line without a number fails} -setup {
    set path [makeFile "row,where,value,unit,netlist\noffset,tt,high,mV,schematic\n" garbled.csv]
} -body {
    datasheet::values $path
} -returnCodes error -match glob -result {unreadable line*}

test datasheet-header {a file without the values header fails} -setup {
    set path [makeFile "offset,tt,1.0,mV,schematic\n" headless.csv]
} -body {
    datasheet::values $path
} -returnCodes error -match glob -result {*values header*}

test datasheet-no-rows {a configuration without rows fails} -setup {
    set path [makeFile "kind = \"models\"\n" empty.toml]
} -body {
    datasheet::rows [list $path]
} -returnCodes error -match glob -result {no *rows*}

cleanupTests
