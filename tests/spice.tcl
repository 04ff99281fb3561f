# Runs a small ngspice deck and returns what it printed as name = value.

namespace eval spice {}

# A deck that ngspice can't run, or a measure that fails, is an error: the measurement include
# would otherwise hand a stale or missing figure to the sign-off.
proc spice::figures {deck} {
    set folder [file dirname [file normalize $deck]]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b [file tail $deck] 2>@1} output]
    cd $here
    if {$status && ![string match "*done*" $output]} {
        error "ngspice failed on [file tail $deck]: [lindex [split $output \n] end]"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|failed!|not available|no such vector|undefined} $line]} {
            error "[file tail $deck]: [string trim $line]"
        }
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# One figure, which must have been printed.
proc spice::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    return [dict get $figures $name]
}

# Within a relative tolerance of the expected value.
proc spice::near {value expected {tolerance 0.02}} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected) + 1e-15}]
}
