package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts plots.tcl]
source [file join $here .. scripts model_records.tcl]
source [file join $here .. scripts record_decks.tcl]

proc case {name} {
    return [file join $::here cases records $name]
}

proc text {name} {
    return [model_records::slurp [case $name]]
}

# WAVEFORM TABLES
test table-known {columns by name, with the scale} -body {
    set data [plots::table [case table_known.txt] {v(b) v(a)}]
    list [dict get $data time] [dict get $data v(a)] [dict get $data v(b)]
} -result {{0.0e+00 1.0e-09 2.0e-09} {1.0e+00 1.5e+00 1.25e+00} {2.0e+00 2.5e+00 3.0e+00}}

test table-missing-column {a vector that was not written} -body {
    plots::table [case table_known.txt] {v(c)}
} -returnCodes error -match glob -result {*no column v(c)}

test table-garbled {a nan in the table} -body {
    plots::table [case table_garbled.txt] {v(a)}
} -returnCodes error -match glob -result {*'nan' in column v(a)}

test table-short-row {a row cut short} -body {
    plots::table [case table_short_row.txt] {v(a)}
} -returnCodes error -match glob -result {*row 3 has 2 values, not 3}

test table-no-header {numbers from the first line} -body {
    plots::table [case table_no_header.txt] {v(a)}
} -returnCodes error -match glob -result {*no header}

test table-absent {a file that is not there} -body {
    plots::table [case absent.txt] {v(a)}
} -returnCodes error -match glob -result {missing file *}

# PRINTED FIGURES
test figures-known {print lines only, a repeat of the same value allowed} -body {
    plots::figures [case figures_known.log] {standby_zeros_ua fbvdd_zeros_v}
} -result {standby_zeros_ua 9.3e-01 fbvdd_zeros_v 1.685e+00}

test figures-twice {two different values} -body {
    plots::figures [case figures_twice.log] {standby_zeros_ua}
} -returnCodes error -match glob -result {*standby_zeros_ua differs between lines}

test figures-garbled {nan} -body {
    plots::figures [case figures_garbled.log] {standby_zeros_ua}
} -returnCodes error -match glob -result {*standby_zeros_ua = nan}

test figures-missing {a figure that is not printed} -body {
    plots::figures [case figures_known.log] {standby_ones_ua}
} -returnCodes error -match glob -result {*no standby_ones_ua}

# MARGIN AGAINST CODE
foreach name {known reversed} {
    test margin-$name {margins of both sides and the weaker, taps in any order} -body {
        set rows [plots::margins [plots::margin_record [case margin_$name.log]]]
        set picked {}
        foreach tap {0 9 11 31} {
            lappend picked [lmap value [lindex $rows $tap] {format %.1f $value}]
        }
        set picked
    } -result {{0.0 100.0 500.0 100.0} {9.0 280.0 320.0 280.0} {11.0 320.0 280.0 280.0} {31.0 720.0 -120.0 -120.0}}
}

test margin-code {the final code} -body {
    dict get [plots::margin_record [case margin_known.log]] code
} -result 12

test margin-missing-tap {a tap not printed} -body {
    plots::margin_record [case margin_missing_tap.log]
} -returnCodes error -match glob -result {*no tap 7}

test margin-no-code {no final code} -body {
    plots::margin_record [case margin_no_code.log]
} -returnCodes error -match glob -result {*no final code or bitlines}

test margin-garbled {a bitline that is no number} -body {
    plots::margin_record [case margin_garbled.log]
} -returnCodes error -match glob -result {*'x' is no number}

# SHMOO ROWS
test shmoo-known {supply, temperature, clock, pass and access} -body {
    plots::shmoo_rows [case shmoo_known.log]
} -result {{1.8 27 50 1 2.395} {1.8 27 300 0 0.000}}

test shmoo-bad-pass {a pass flag of 2} -body {
    plots::shmoo_rows [case shmoo_bad_pass.log]
} -returnCodes error -match glob -result {*pass must be 0 or 1*}

test shmoo-short {a row cut short} -body {
    plots::shmoo_rows [case shmoo_short.log]
} -returnCodes error -match glob -result {*unreadable*}

test shmoo-empty {no row} -body {
    plots::shmoo_rows [case shmoo_empty.log]
} -returnCodes error -match glob -result {*no shmoo rows}

# OFFSET DRAWS
foreach name {known reversed} {
    test draws-$name-summary {worst margin of each side, refusals, codes and cycles} -body {
        set result [model_records::summary [model_records::draws [text draws_$name.log]]]
        lmap key {draws refused worst_one worst_zero median_one median_zero codes cycles trips_one} {dict get $result $key}
    } -result {4 1 1 8 2 9 {17 1 18 2} {42 2 44 1} {5 1 6 1 7 1 20 1}}
}

test draws-figures {sigma and tap step} -body {
    model_records::figures [text draws_known.log] {tap_step_v offset_sigma_v}
} -result {offset_sigma_v 0.008 tap_step_v 0.01875}

test draws-short {a draw cut short} -body {
    model_records::draws [text draws_short.log]
} -returnCodes error -match glob -result {unreadable*}

test draws-garbled {a margin that is no number} -body {
    model_records::draws [text draws_garbled.log]
} -returnCodes error -match glob -result {unreadable*}

test draws-none {no draw at all} -body {
    model_records::draws [text draws_none.log]
} -returnCodes error -result {no draws}

test draws-figure-missing {no tap step} -body {
    model_records::figures "offset_sigma_v = 0.008" {offset_sigma_v tap_step_v}
} -returnCodes error -result {no tap_step_v}

test draws-median-even {the median of an even count is the mean of the middle two} -body {
    model_records::median {4 1 3 2}
} -result 2.5

# DECK COPIES
test deck-copy {includes moved, saves before the first control block, writes before .end} -body {
    set text [records::copy_deck [case deck_known.sp] ../../ {v(x)} {
        wrdata out.txt v(x)
    }]
    lrange [split [string trim $text] \n] 1 end
} -result {{.include ../../spice/array.spice} {.tran 1n 10n} {.save v(x)} .control run .endc {.include ../../benches/measures/read.inc} .control {wrdata out.txt v(x)} .endc {} .end}

test deck-no-end {a deck without .end} -body {
    records::copy_deck [case deck_no_end.sp] ../../ {} {}
} -returnCodes error -match glob -result {*no .control or no .end}

cleanupTests
