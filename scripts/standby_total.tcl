# Usage: tclsh scripts/standby_total.tcl RUN_LOG ?NETLIST? ?LIBERTY?
# Prints standby_ua, the standby bench's standby_macro_ua plus the calibration logic's Liberty
# leakage, with the defaults of logic_leakage.tcl.

source [file join [file dirname [file normalize [info script]]] logic_leakage.tcl]

namespace eval standby {}

# A value printed more than once must repeat exactly.
proc standby::macro_ua {path} {
    set values {}
    foreach line [split [leakage::read_file $path] \n] {
        if {[regexp {^\s*standby_macro_ua\s*=\s*(\S+)\s*$} $line -> value]} {
            if {![string is double -strict $value] || [string match -nocase *n* $value] || $value < 0} {
                error "$path: standby_macro_ua = $value"
            }
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "$path: no standby_macro_ua"
    }
    if {[llength [lsort -unique -real $values]] > 1} {
        error "$path: standby_macro_ua differs between lines ([join $values {, }])"
    }
    return [lindex $values 0]
}

proc standby::total {log netlist liberty} {
    set macro [macro_ua $log]
    set logic [leakage::total $netlist $liberty]
    return [dict merge $logic [dict create macro $macro total [expr {$macro + [dict get $logic ua]}]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 3} {
        puts stderr "usage: tclsh scripts/standby_total.tcl RUN_LOG ?NETLIST? ?LIBERTY?"
        exit 2
    }
    if {[catch {
        set result [standby::total [lindex $argv 0] {*}[leakage::arguments [lrange $argv 1 end]]]
        leakage::print $result
        puts [format "standby_ua = %.5f" [dict get $result total]]
    } message]} {
        puts stderr "standby_total: $message"
        exit 1
    }
}
