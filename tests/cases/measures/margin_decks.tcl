# Writes the margin cases: margin_known.sp, margin_edges.sp, margin_no_column.sp and
# margin_no_decision_end.sp. The replica's output follows a model of the search: row 0 (the 1)
# reads as 1 from code trip_one up, row 1 (the 0) from code trip_zero up. VREF lies at the level
# of its tap plus a small offset, with one bump, and every tap falls 10 mV after the first read's
# edge. The first edge comes wait + 20 ns into the run.

set here [file dirname [file normalize [info script]]]
set columns {xrep xcol0 xcol1 xcol2 xcol3}
set outputs {qr q0 q1 q2 q3}

# Reads fall on these edges, an edge every 20 ns after the wait; each strobe comes 2 ns after its
# edge and its decision ends as SAE falls 1.5 ns later.
set read_edges {2 3 5 7 9 11 13 15 17 19 21 23 26 27}

proc ns {value} {
    return [format %.4gn $value]
}

proc pwl {points} {
    set words {}
    foreach {time level} $points {
        lappend words [ns $time] [format %.6g $level]
    }
    return "pwl([join $words { }])"
}

# Levels held from 1 ns before a strobe to 4 ns after it, VDD elsewhere. Each dip is
# {column time depth}, a triangle 0.4 ns wide.
proc bitline {supply wait levels dips column} {
    set points [list 0 $supply]
    foreach {edge level} $levels {
        set strobe [expr {$wait + $edge * 20 + 2}]
        set window [list [expr {$strobe - 1.2}] $supply [expr {$strobe - 1}] $level]
        foreach dip $dips {
            lassign $dip name time depth
            set time [expr {$wait + $time}]
            if {$name eq $column && $time > $strobe && $time < $strobe + 4} {
                lappend window [expr {$time - 0.2}] $level $time [expr {$level - $depth}] \
                    [expr {$time + 0.2}] $level
            }
        }
        lappend window [expr {$strobe + 4}] $level [expr {$strobe + 4.2}] $supply
        set points [concat $points $window]
    }
    lappend points [expr {$wait + 580}] $supply
    return [pwl $points]
}

proc write_deck {name title settings} {
    dict with settings {}
    set lines [list "$title (written by margin_decks.tcl)" ""]
    set threshold [expr {$supply / 2}]
    lappend lines "vdd vdd 0 $supply"
    lappend lines "vclk clk 0 pulse(0 $supply [ns [expr {$wait + 20}]] 0.2n 0.2n 9.8n 20n)"

    # Search inputs, altered by the include, and copies 1 ns late that the models read
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {($pin_code >> $bit) & 1 ? $supply : 0}]
        lappend lines "vcode$bit ref$bit 0 dc $level"
        lappend lines "rcode$bit ref$bit ref${bit}_late 1k" "ccode$bit ref${bit}_late 0 1p"
    }
    lappend lines "vre re 0 dc 0" "vrow a0 0 dc 0" "rrow a0 a0_late 1k" "crow a0_late 0 1p"
    set sum {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend sum "[expr {1 << $bit}]*(v(ref${bit}_late) > $threshold ? 1 : 0)"
    }
    lappend lines "bcode code_late 0 v = [join $sum { + }]"
    lappend lines "bqr qr 0 v = v(a0_late) > $threshold ? (v(code_late) > [expr {$trip_zero - 0.5}] ? $supply : 0) : (v(code_late) > [expr {$trip_one - 0.5}] ? $supply : 0)"

    # Reference
    for {set tap 0} {$tap < 32} {incr tap} {
        set level [expr {$base + $step * $tap}]
        set move [expr {$wait + 45}]
        lappend lines "vtap$tap tap$tap 0 [pwl [list 0 $level $move $level [expr {$move + 1}] [expr {$level - 0.01}]]]"
    }
    lassign $bump bump_read bump_level
    set bump_time [expr {$wait + [lindex $::read_edges [expr {$bump_read - 1}]] * 20 + 2}]
    lappend lines "vbump bump 0 [pwl [list 0 $offset [expr {$bump_time - 1}] $offset [expr {$bump_time - 0.8}] $bump_level [expr {$bump_time + 1}] $bump_level [expr {$bump_time + 1.2}] $offset]]"
    lappend lines "bvref vref 0 v = $base + $step*v(code_late) + v(bump)"

    # Strobe at the replica
    set points {0 0}
    foreach edge $::read_edges {
        set strobe [expr {$wait + $edge * 20 + 2}]
        lappend points [expr {$strobe - 0.1}] 0 [expr {$strobe + 0.1}] $supply
        if {$edge != $stuck_edge} {
            lappend points [expr {$strobe + 1.5}] $supply [expr {$strobe + 1.7}] 0
        }
    }
    lappend lines "vsae sae_far 0 [pwl $points]"

    # Bitlines at the reads on edges 2, 3, 26 and 27
    foreach column $::columns pre_one $pre_ones pre_zero $pre_zeros cal_one $cal_ones cal_zero $cal_zeros {
        if {$column in $missing} {
            continue
        }
        set levels [list 2 $pre_one 3 $pre_zero 26 $cal_one 27 $cal_zero]
        lappend lines "v$column $column.rbl 0 [bitline $supply $wait $levels $dips $column]"
    }

    # Outputs: the 1 shown after edge 26, the 0 after edge 27
    foreach output $::outputs {
        if {$output eq "qr"} {
            continue
        }
        set late [expr {$output in $wrong ? $supply : 0}]
        set one [expr {$wait + 524}]
        set zero [expr {$wait + 544}]
        lappend lines "v$output $output 0 [pwl [list 0 0 $one 0 [expr {$one + 0.2}] $supply $zero $supply [expr {$zero + 0.2}] $late [expr {$wait + 580}] $late]]"
    }

    lappend lines "" ".tran 20p [ns [expr {$wait + 570}]]" ".control" "let tclk = 20n" "let twait = [ns $wait]" \
        "let first_stop = twait + 0.5*tclk" \
        "stop when time = \$&first_stop" "run" ".endc" ".include ../../../benches/measures/margin.inc" "" ".end"
    set channel [open [file join $::here $name.sp] w]
    puts $channel [join $lines \n]
    close $channel
}

set known {
    supply 1.8 wait 0 pin_code 8 trip_one 5 trip_zero 23
    base 1.2 step 0.02 offset 0.003 bump {6 0.007}
    pre_ones {1.10 1.12 1.05 1.08 1.06} pre_zeros {1.75 1.72 1.70 1.78 1.76}
    cal_ones {1.20 1.15 1.18 1.10 1.12} cal_zeros {1.65 1.62 1.70 1.66 1.64}
    dips {{xcol2 543.0 0.030} {xrep 542.5 0.010} {xcol0 545.0 0.060}}
    wrong {} missing {} stuck_edge 0
}
write_deck margin_known "margin measures, trips at codes 5 and 23" $known

write_deck margin_edges "margin measures, trips at both ends of the ladder" {
    supply 1.62 wait 60 pin_code 20 trip_one 0 trip_zero 32
    base 1.0 step 0.018 offset 0.002 bump {14 -0.006}
    pre_ones {1.20 1.10 1.15 1.12 1.18} pre_zeros {1.52 1.55 1.45 1.50 1.60}
    cal_ones {1.21 1.20 1.19 1.15 1.10} cal_zeros {1.55 1.50 1.58 1.60 1.52}
    dips {{xrep 542.9 0.040} {xcol1 542.4 0.020}}
    wrong {q2} missing {} stuck_edge 0
}

write_deck margin_no_column "margin measures, a deck without the bitline of column 3" \
    [dict replace $known missing {xcol3}]

write_deck margin_no_decision_end "margin measures, SAE that stays high after the last read" \
    [dict replace $known stuck_edge 27]
