# Writes the scoreboard's waveform cases into this folder.

set header " time v(vdd) v(clk) v(we) v(re) v(addr0) v(din0) v(din1) v(dout0) v(dout1) v(ready)"
set supply 1.8

# SAMPLES
# One row a nanosecond: clk we re addr0 din0 din1 dout0 dout1 ready, as fractions of the supply.
# Rising edges fall on rows 2, 6, 10, 14 and 18: row 1 is written 0 1, row 0 is written 1 1,
# then row 1 and row 0 are read back, each output changing after its read's edge.
set good {
    {0 1 0 1 0 1 0 0} {0 1 0 1 0 1 0 0} {1 1 0 1 0 1 0 0} {1 0 0 0 1 0 0 0}
    {0 1 0 0 1 1 0 0} {0 1 0 0 1 1 0 0} {1 1 0 0 1 1 0 0} {1 0 1 1 0 0 0 0}
    {0 0 1 1 0 0 0 0} {0 0 1 1 0 0 0 1} {1 0 1 1 0 0 0 1} {1 0 1 0 0 0 0 1}
    {0 0 1 0 0 0 0 1} {0 0 1 0 0 0 0 1} {1 0 1 0 0 0 0 1} {1 0 0 0 0 0 1 1}
    {0 0 0 0 0 0 1 1} {0 0 0 0 0 0 1 1} {1 0 0 0 0 0 1 1} {1 0 0 0 0 0 1 1}
}
# READY is high throughout, unless a case lowers it.
set good [lmap sample $good {linsert $sample end 1}]

proc table {samples} {
    set lines [list $::header]
    set time 0
    foreach sample $samples {
        set values [list [expr {$time * 1e-9}] $::supply]
        foreach level $sample {
            lappend values [expr {$level * $::supply}]
        }
        set words {}
        foreach value $values {
            lappend words [format %.4e $value]
        }
        lappend lines [join $words " "]
        incr time
    }
    return [join $lines \n]\n
}

proc change {samples rows column level} {
    foreach row $rows {
        lset samples $row $column $level
    }
    return $samples
}

proc write_case {name text} {
    set channel [open $name.txt w]
    puts -nonewline $channel $text
    close $channel
}

cd [file dirname [file normalize [info script]]]

# CASES
write_case good [table $good]
write_case one_wrong [table [change $good {15 16 17 18 19} 6 0]]
write_case between_levels [table [change $good {15 16 17 18 19} 6 0.5]]
write_case both_high [table [change $good {6} 2 1]]
write_case no_following_edge [table [lrange $good 0 12]]
write_case late_output [table [change $good {9 10 11 12 13} 7 0]]
write_case write_before_ready [table [change $good {0 1 2 3} 8 0]]
write_case read_before_ready [table [change $good {13 14 15} 8 0]]

# Row 1 is never written and reads 0 0.
write_case unwritten_zeros [table [change [change $good {0 1 2} 1 0] {9 10 11 12 13} 7 0]]

# A column is left out of every row: dout1, then ready.
proc without {text column} {
    set lines {}
    foreach line [split [string trimright $text \n] \n] {
        lappend lines [join [lreplace [regexp -all -inline {\S+} $line] $column $column] " "]
    }
    return [join $lines \n]\n
}
write_case missing_column [without [table $good] 9]
write_case missing_ready [without [table $good] 10]

# A number in row 5 is spoiled, and the file has no final newline.
set lines [split [string trimright [table $good] \n] \n]
set words [split [lindex $lines 5] " "]
lset words 3 1.8e+0x
lset lines 5 [join $words " "]
write_case garbled [join $lines \n]

write_case empty ""
