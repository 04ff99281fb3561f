# Usage: tclsh scripts/logic_leakage.tcl ?NETLIST? ?LIBERTY?
# Prints logic_leakage_nw and logic_leakage_ua for the calibration logic's routed netlist. The
# defaults are the flow's netlist with fill and tap cells and the kit's ff_100C_1v95 Liberty.

namespace eval leakage {
    variable default_netlist build/flow/results/sky130hd/calibration/base/calibration_cells.v
    variable default_liberty sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib

    # The kit's SPICE holds no device in these masters and its Liberty leaves them out, so they
    # count at zero. Any other master missing from the Liberty is an error.
    variable empty_masters {^sky130_fd_sc_hd__(fill_[0-9]+|tapvpwrvgnd_1)$}

    variable keywords {module endmodule input output inout wire reg assign supply0 supply1 tri wand wor}
}

proc leakage::read_file {path} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# NETLIST
# Returns a dict of master and instance count for the one module in the file.
proc leakage::instances {path} {
    variable keywords
    set text [read_file $path]
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all -line {//.*$} $text { } text
    if {[regexp -all {\mmodule\M} $text] != 1 || [regexp -all {\mendmodule\M} $text] != 1} {
        error "$path: not one module"
    }
    if {![regexp {\mmodule\M(.*)\mendmodule\M} $text -> body]} {
        error "$path: module without endmodule"
    }
    if {[string trim [lindex [split $text \n] end]] ne "" && ![regexp {\mendmodule\M\s*$} $text]} {
        error "$path: text after endmodule"
    }

    # The module header is the first statement.
    set statements [lrange [split $body ";"] 1 end]
    if {[string trim [lindex $statements end]] ne ""} {
        error "$path: statement without a semicolon before endmodule"
    }
    set counts [dict create]
    foreach statement [lrange $statements 0 end-1] {
        set statement [string trim $statement]
        set first [lindex [split $statement " \t\n"] 0]
        if {$first in $keywords} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_$]*)\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*\((.*)\)$} $statement -> master name ports]} {
            error "$path: unreadable statement '[string range $statement 0 60]'"
        }
        set depth 0
        foreach character [split $ports ""] {
            if {$character eq "("} {
                incr depth
            } elseif {$character eq ")" && [incr depth -1] < 0} {
                error "$path: unreadable statement '[string range $statement 0 60]'"
            }
        }
        if {$depth != 0} {
            error "$path: unreadable statement '[string range $statement 0 60]'"
        }
        dict incr counts $master
    }
    if {[dict size $counts] == 0} {
        error "$path: no cell instance"
    }
    return $counts
}

# LIBERTY
# Returns a dict of cell and cell_leakage_power in nW, and the Liberty's nominal voltage.
proc leakage::liberty {path} {
    set text [read_file $path]
    regsub -all {/\*.*?\*/} $text { } text
    if {![regexp {leakage_power_unit\s*:\s*"?1(pW|nW|uW|mW)"?\s*;} $text -> unit]} {
        error "$path: no leakage_power_unit"
    }
    set scale [dict get {pW 1e-3 nW 1.0 uW 1e3 mW 1e6} $unit]
    if {![regexp {nom_voltage\s*:\s*([0-9.eE+-]+)\s*;} $text -> voltage]
        || ![string is double -strict $voltage] || $voltage <= 0} {
        error "$path: no nom_voltage"
    }

    # Track the braces so that only a cell's own cell_leakage_power counts, not the values of
    # its state-dependent leakage_power groups.
    set cells [dict create]
    set depth 0
    set cell {}
    set cell_depth -1
    foreach line [split $text \n] {
        if {[regexp {^\s*cell\s*\(\s*"?([^")]+)"?\s*\)\s*\{} $line -> name]} {
            set cell [string trim $name]
            set cell_depth $depth
        } elseif {$cell ne {} && $depth == $cell_depth + 1
                  && [regexp {^\s*cell_leakage_power\s*:\s*([^;]*);} $line -> value]} {
            set value [string trim $value]
            if {![string is double -strict $value] || $value < 0} {
                error "$path: cell $cell has cell_leakage_power '$value'"
            }
            dict set cells $cell [expr {$value * $scale}]
        }
        incr depth [expr {[regexp -all {\{} $line] - [regexp -all {\}} $line]}]
        if {$cell ne {} && $depth <= $cell_depth} {
            if {![dict exists $cells $cell]} {
                error "$path: cell $cell has no cell_leakage_power"
            }
            set cell {}
            set cell_depth -1
        }
    }
    if {$depth != 0} {
        error "$path: unbalanced braces"
    }
    if {[dict size $cells] == 0} {
        error "$path: no cell"
    }
    return [list $cells $voltage]
}

# SUM
# Returns the leakage in nW and in uA, the current being the power over the Liberty's own
# nominal voltage (1.95 V for ff_100C_1v95), and the instance counts.
proc leakage::total {netlist liberty_path} {
    variable empty_masters
    set counts [instances $netlist]
    lassign [liberty $liberty_path] cells voltage
    set power 0.0
    set with_devices 0
    set empty 0
    dict for {master count} $counts {
        if {[dict exists $cells $master]} {
            set power [expr {$power + $count * [dict get $cells $master]}]
            incr with_devices $count
        } elseif {[regexp $empty_masters $master]} {
            incr empty $count
        } else {
            error "$master is not in $liberty_path"
        }
    }
    if {$with_devices == 0} {
        error "$netlist: no instance with devices"
    }
    return [dict create nw $power ua [expr {$power / $voltage / 1000.0}] \
                cells $with_devices empty $empty volts $voltage]
}

proc leakage::arguments {argv} {
    variable default_netlist
    variable default_liberty
    set netlist [lindex $argv 0]
    set liberty [lindex $argv 1]
    if {$netlist eq ""} {
        set netlist $default_netlist
    }
    if {$liberty eq ""} {
        if {![info exists ::env(PDK_ROOT)]} {
            error "PDK_ROOT is not set"
        }
        set liberty [file join $::env(PDK_ROOT) $default_liberty]
    }
    return [list $netlist $liberty]
}

proc leakage::print {result} {
    puts "logic_cells = [dict get $result cells]"
    puts "logic_empty_cells = [dict get $result empty]"
    puts [format "logic_leakage_nw = %.3f" [dict get $result nw]]
    puts [format "logic_leakage_ua = %.5f" [dict get $result ua]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 2} {
        puts stderr "usage: tclsh scripts/logic_leakage.tcl ?NETLIST? ?LIBERTY?"
        exit 2
    }
    if {[catch {leakage::print [leakage::total {*}[leakage::arguments $argv]]} message]} {
        puts stderr "logic_leakage: $message"
        exit 1
    }
}
