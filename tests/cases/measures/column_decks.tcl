# Writes the column cases: column_known.sp, column_two_wrong.sp and column_no_row.sp. The read rows
# and SAE follow the column bench's timing at 20 ns a cycle. Q shows the inverse of its read from
# just after SAE rises to half a nanosecond before SAE falls, and the read itself from then until
# the next strobe, so a sample taken early or on the wrong edge counts wrong bits.

set here [file dirname [file normalize [info script]]]
set supply 1.8

proc ns {value} {
    return [format %.6gn $value]
}

proc pwl {points} {
    set words {}
    foreach {time level} $points {
        lappend words [ns $time] [format %.6g $level]
    }
    return "pwl([join $words { }])"
}

# Cell k is read in cycles 17 + k and 50 + k, with k mod 2 first and its inverse second.
proc reads {} {
    set list {}
    for {set cell 0} {$cell < 16} {incr cell} {
        lappend list [expr {17 + $cell}] $cell 1 [expr {$cell % 2}]
        lappend list [expr {50 + $cell}] $cell 2 [expr {1 - $cell % 2}]
    }
    return [lsort -integer -stride 4 -index 0 $list]
}

proc write_deck {name title wrong missing} {
    set supply $::supply
    set lines [list "$title (written by column_decks.tcl)" "" "vdd vdd 0 $supply"]

    # Read rows
    for {set cell 0} {$cell < 16} {incr cell} {
        if {$cell in $missing} {
            continue
        }
        set points [list 0 $supply]
        foreach cycle [list [expr {17 + $cell}] [expr {50 + $cell}]] {
            set start [expr {$cycle * 20 + 1}]
            lappend points $start $supply [expr {$start + 0.2}] 0 [expr {$start + 2}] 0 [expr {$start + 2.2}] $supply
        }
        lappend lines "vrwl$cell rwl$cell 0 [pwl $points]"
    }

    # Strobe in every cycle
    lappend lines "vsae sae 0 pulse(0 $supply 3n 0.2n 0.2n 6.8n 20n)"

    # Output
    set points [list 0 0]
    set level 0
    foreach {cycle cell pass bit} [reads] {
        if {"$cell $pass" in $wrong} {
            set bit [expr {1 - $bit}]
        }
        set rise [expr {$cycle * 20 + 3.2}]
        set fall [expr {$cycle * 20 + 10}]
        lappend points $rise $level [expr {$rise + 0.2}] [expr {(1 - $bit) * $supply}]
        lappend points [expr {$fall - 0.7}] [expr {(1 - $bit) * $supply}] [expr {$fall - 0.5}] [expr {$bit * $supply}]
        set level [expr {$bit * $supply}]
    }
    lappend points 1320 $level
    lappend lines "vq q 0 [pwl $points]"

    lappend lines "" ".tran 20p 1320n" ".control" "run" ".endc" ".include ../../../benches/measures/column.inc" "" ".end"
    set channel [open [file join $::here $name.sp] w]
    puts $channel [join $lines \n]
    close $channel
}

write_deck column_known "Column measures, every read right" {} {}
write_deck column_two_wrong "Column measures, cell 3 wrong in the first pass and cell 12 in the second" {{3 1} {12 2}} {}
write_deck column_no_row "Column measures, no read row 15" {} {15}
