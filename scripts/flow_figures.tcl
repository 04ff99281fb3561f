# Usage: openroad -exit -no_splash -no_init scripts/flow_figures.tcl, from the project's root,
# after make flow. Prints route_violations, setup_slack_ns and hold_slack_ns.

namespace eval flow {
    variable results build/flow/results/sky130hd/calibration/base
    variable reports build/flow/reports/sky130hd/calibration/base
}

proc flow::fail {message} {
    puts stderr "flow_figures: $message"
    exit 1
}

# The detailed router lists each violation it leaves in its report, one "violation type" a
# violation, and writes an empty report for a clean route.
proc flow::drc_count {path} {
    if {![file isfile $path]} {
        error "missing $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    set count [regexp -all -line {^\s*violation type:} $text]
    if {$count == 0 && [string trim $text] ne ""} {
        error "$path holds no violation that can be read"
    }
    return $count
}

# Worst of the corners' slacks, each a number.
proc flow::worst {slacks} {
    if {[llength $slacks] == 0} {
        error "no slack"
    }
    foreach slack $slacks {
        if {![string is double -strict $slack]} {
            error "slack '$slack' is no number"
        }
    }
    return [tcl::mathfunc::min {*}$slacks]
}

if {[info commands ord::get_db] eq ""} {
    return
}

set results $flow::results
set reports $flow::reports
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

foreach file [list $results/6_final.odb $results/6_final.spef flow/calibration.sdc] {
    if {![file exists $file]} {
        flow::fail "missing $file"
    }
}

# ROUTING
if {[catch {flow::drc_count $reports/5_route_drc.rpt} drc]} {
    flow::fail $drc
}

# CORNERS
# The same Liberty files as SLOW_LIB_FILES and FAST_LIB_FILES in flow/config.mk.
define_corners slow fast
read_liberty -corner slow $liberty/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc flow/calibration.sdc
set_propagated_clock [all_clocks]
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

set antenna [check_antennas]
if {![string is integer -strict $antenna]} {
    flow::fail "check_antennas returned '$antenna'"
}

# A signal net between two or more pins with no routed wire is an open.
set opens 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
        continue
    }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] >= 2 && [$net getWire] eq "NULL"} {
        incr opens
    }
}

# SLACK
# The worst path end of each group, so that recovery and removal (the asynchronous group) count
# beside setup and hold. A corner with no asynchronous check fails.
proc worst_path_slack {corner delay} {
    set worst {}
    foreach group {clk asynchronous} {
        set path_ends [find_timing_paths -path_group $group -path_delay $delay -scenes $corner]
        if {[llength $path_ends] == 0} {
            flow::fail "no $group path at the $corner corner ($delay)"
        }
        foreach path_end $path_ends {
            set slack [sta::time_sta_ui [$path_end slack]]
            if {$worst eq {} || $slack < $worst} {
                set worst $slack
            }
        }
    }
    return $worst
}

foreach corner {slow fast} {
    set setup($corner) [worst_path_slack $corner max]
    set hold($corner) [worst_path_slack $corner min]
    puts [format "setup_slack_%s_ns = %.4f" $corner $setup($corner)]
    puts [format "hold_slack_%s_ns = %.4f" $corner $hold($corner)]
}

report_checks -path_delay max -scenes slow -format full_clock_expanded
report_checks -path_delay min -scenes fast -format full_clock_expanded
report_check_types -max_slew -max_capacitance -violators

puts "route_drc = $drc"
puts "route_antenna = $antenna"
puts "route_opens = $opens"
puts "route_violations = [expr {$drc + $antenna + $opens}]"
puts [format "setup_slack_ns = %.4f" [flow::worst [list $setup(slow) $setup(fast)]]]
puts [format "hold_slack_ns = %.4f" [flow::worst [list $hold(slow) $hold(fast)]]]
