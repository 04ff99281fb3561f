# Memory scoreboard: replays the writes seen on the pins and checks every read against them.

namespace eval scoreboard {
    namespace export check
}

# COLUMNS
# wrdata names a vector v(pin); every pin the scoreboard reads must be there exactly once.
proc scoreboard::columns {header} {
    set names {}
    foreach word $header {
        set name [string tolower $word]
        regexp {^v\((.*)\)$} $name -> name
        lappend names $name
    }
    foreach pin {time vdd clk we re ready} {
        if {[llength [lsearch -all -exact $names $pin]] != 1} {
            error "column $pin is missing or repeated"
        }
    }
    set bits 0
    while {[lsearch -exact $names din$bits] >= 0} {incr bits}
    set addresses 0
    while {[lsearch -exact $names addr$addresses] >= 0} {incr addresses}
    if {$bits == 0 || $addresses == 0} {
        error "no din0 or addr0 column"
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        if {[lsearch -exact $names dout$bit] < 0} {
            error "column dout$bit is missing"
        }
    }
    return [list $names $bits $addresses]
}

proc scoreboard::read_table {path} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        error "$path holds no waveform"
    }
    lassign [columns [lindex $lines 0]] names bits addresses
    set width [llength $names]
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != $width} {
            error "$path: a row has [llength $line] values, not $width"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "$path: '$value' is not a number"
            }
        }
        lappend rows $line
    }
    return [list $names $bits $addresses $rows]
}

# LEVELS
# A level between 30% and 70% of the supply is no logic value.
proc scoreboard::level {value supply} {
    if {$value > 0.7 * $supply} {return 1}
    if {$value < 0.3 * $supply} {return 0}
    return x
}

proc scoreboard::word {row names prefix count supply} {
    set bits {}
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend bits [level [lindex $row [lsearch -exact $names $prefix$bit]] $supply]
    }
    return $bits
}

# REPLAY
# Inputs are taken at the first sample past each rising clock edge, outputs at the
# last sample before the next one. The macro ignores its pins until READY is high, so an access
# made while READY is low scores as lost: a read counts no bit, and a write leaves its row
# unknown, so that every later read of that row counts no bit either. With cleared set, a row
# never written is expected to read all zeros, as the reset leaves the array.
proc scoreboard::check {path {cleared 0}} {
    lassign [read_table $path] names bits addresses rows
    set clock [lsearch -exact $names clk]
    set supply_column [lsearch -exact $names vdd]
    set we [lsearch -exact $names we]
    set re [lsearch -exact $names re]
    set ready [lsearch -exact $names ready]

    set edges {}
    set previous [lindex $rows 0 $clock]
    set index 0
    foreach row $rows {
        set supply [lindex $row $supply_column]
        set now [lindex $row $clock]
        if {$previous < 0.5 * $supply && $now >= 0.5 * $supply} {
            lappend edges $index
        }
        set previous $now
        incr index
    }

    set memory [dict create]
    set correct 0
    set checked 0
    set reads 0
    set writes 0
    set early 0
    foreach edge $edges next [lrange $edges 1 end] {
        set row [lindex $rows $edge]
        set supply [lindex $row $supply_column]
        set write [level [lindex $row $we] $supply]
        set read [level [lindex $row $re] $supply]
        if {$write eq "x" || $read eq "x"} {
            error "WE or RE is between levels at [lindex $row 0] s"
        }
        if {$write && $read} {
            error "WE and RE are both high at [lindex $row 0] s"
        }
        if {!$write && !$read} continue
        set address [word $row $names addr $addresses $supply]
        if {"x" in $address} {
            error "the address is between levels at [lindex $row 0] s"
        }
        set address [join [lreverse $address] ""]
        set allowed [expr {[level [lindex $row $ready] $supply] eq "1"}]
        if {!$allowed} {
            incr early
        }
        if {$write} {
            set data [word $row $names din $bits $supply]
            if {"x" in $data} {
                error "DIN is between levels at [lindex $row 0] s"
            }
            dict set memory $address [expr {$allowed ? $data : {}}]
            incr writes
            continue
        }
        if {$next eq ""} {
            error "the read at [lindex $row 0] s has no clock edge after it"
        }
        set sample [lindex $rows [expr {$next - 1}]]
        set seen [word $sample $names dout $bits [lindex $sample $supply_column]]
        if {[dict exists $memory $address]} {
            set expected [dict get $memory $address]
        } elseif {$cleared} {
            set expected [lrepeat $bits 0]
        } else {
            set expected {}
        }
        for {set bit 0} {$bit < $bits} {incr bit} {
            if {$allowed && $expected ne "" && [lindex $seen $bit] eq [lindex $expected $bit]} {
                incr correct
            }
        }
        incr checked $bits
        incr reads
    }
    if {$reads == 0} {
        error "$path shows no read"
    }
    return [dict create bits_correct $correct bits_read $checked reads $reads writes $writes \
        accesses_before_ready $early]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set cleared [expr {[lindex $argv 0] eq "-cleared"}]
    if {[llength $argv] != 1 + $cleared} {
        puts stderr "usage: tclsh scoreboard.tcl ?-cleared? PINS_FILE"
        exit 2
    }
    if {[catch {scoreboard::check [lindex $argv end] $cleared} result]} {
        puts stderr "scoreboard: $result"
        exit 1
    }
    dict for {name value} $result {
        puts "$name = $value"
    }
}
