# Reset test and calibration bench in Icarus, the bench once for each corner's model parameters.

namespace eval logic_bench {
    variable corners {tt ss_cold ff_hot sf_cold fs_hot}
    variable cases {
        search bypass_held sleep_when_ready sleep_in_search sleep_at_release bypass_reset
        pins_while_not_ready trip_at_code_0 trip_at_code_31 window_crossed window_equal
        window_narrow window_least
    }
}

# RESET TEST
# The count of checks and of unknown outputs, each printed once as a whole number
proc logic_bench::reset_unknowns {text} {
    foreach name {checks reset_unknowns} {
        set found [regexp -all -inline -line "^$name = (\\S*)\$" $text]
        if {[llength $found] != 2} {
            error "the reset test printed [expr {[llength $found] / 2}] lines of $name, not one"
        }
        set value [lindex $found 1]
        if {![string is digit -strict $value]} {
            error "the reset test printed $name = $value"
        }
        set figure($name) $value
    }
    if {$figure(checks) == 0} {
        error "the reset test made no checks"
    }
    return $figure(reset_unknowns)
}

# CALIBRATION BENCH
# One line for each case with its failures, then their total. Returns the failures by case.
proc logic_bench::case_failures {text} {
    variable cases
    set failures [dict create]
    foreach {line name count} [regexp -all -inline -line {^(\w+): (\S*) failures$} $text] {
        if {[lsearch -exact $cases $name] < 0} {
            error "the bench printed an unknown case $name"
        }
        if {[dict exists $failures $name]} {
            error "the bench printed case $name twice"
        }
        if {![string is digit -strict $count]} {
            error "the bench printed $count failures for case $name"
        }
        dict set failures $name $count
    }
    foreach name $cases {
        if {![dict exists $failures $name]} {
            error "the bench printed no line for case $name"
        }
    }
    set found [regexp -all -inline -line {^bench_failures = (\S*)$} $text]
    if {[llength $found] != 2} {
        error "the bench printed [expr {[llength $found] / 2}] lines of bench_failures, not one"
    }
    set total [lindex $found 1]
    if {![string is digit -strict $total]} {
        error "the bench printed bench_failures = $total"
    }
    if {$total != [tcl::mathop::+ {*}[dict values $failures]]} {
        error "the bench printed bench_failures = $total, not the sum of its cases"
    }
    return $failures
}

# SIMULATION
# Compiles the sources and runs them, with each tool's output in its own log. Returns the
# simulation's output.
proc logic_bench::simulate {folder name sources} {
    set program [file join $folder $name.vvp]
    set log [file join $folder $name.compile.log]
    if {[catch {exec iverilog -g2012 -o $program {*}$sources >& $log}]} {
        error "$name did not compile; see $log"
    }
    set log [file join $folder $name.log]
    if {[catch {exec vvp -n $program >& $log}]} {
        error "$name failed in vvp; see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    return $text
}

proc logic_bench::run {folder} {
    variable corners
    variable cases
    file mkdir $folder

    set text [simulate $folder calibration_reset {tb/calibration_reset.sv rtl/calibration.sv}]
    set unknowns [reset_unknowns $text]

    set total 0
    foreach corner $corners {
        set sources [list model/params/$corner.sv model/arbor_hold.sv rtl/calibration.sv tb/calibration_bench.sv]
        foreach source $sources {
            if {![file exists $source]} {
                error "no such file $source"
            }
        }
        set failures [case_failures [simulate $folder calibration_bench_$corner $sources]]
        set sum [tcl::mathop::+ {*}[dict values $failures]]
        puts "$corner: $sum failures in [llength $cases] cases"
        dict for {name count} $failures {
            if {$count > 0} {
                puts "$corner $name: $count failures, see [file join $folder calibration_bench_$corner.log]"
            }
        }
        incr total $sum
    }

    puts "reset_unknowns = $unknowns"
    puts "bench_failures = $total"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/logic_bench.tcl OUTPUT_FOLDER"
        exit 2
    }
    if {[catch {logic_bench::run [lindex $argv 0]} message]} {
        puts stderr "logic bench: $message"
        exit 1
    }
}
