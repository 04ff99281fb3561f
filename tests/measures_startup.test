package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]

proc deck {name} {
    return [file join $::here cases measures $name.sp]
}

proc figures {name args} {
    set figures [spice::figures [deck $name]]
    set values {}
    foreach name $args {
        lappend values [format %.4g [spice::figure $figures $name]]
    }
    return $values
}

test ready-cycles {READY half a cycle before the 41st edge after release is 41 cycles} -body {
    figures startup_known ready_cycles
} -result 41

test ready-slow-clock {the same READY against a 40 ns clock is 21 cycles} -body {
    figures startup_slow_clock ready_cycles
} -result 21

test reference-distances {VREF 1.58 V against the replica's 1 at 1.40 V and its 0 at 1.75 V} -body {
    figures startup_known vref_to_one_mv vref_to_zero_mv
} -result {180 170}

test ready-early {READY high through the reset is refused} -body {
    spice::figures [deck startup_ready_early]
} -returnCodes error -match glob -result {*ready_rise*}

test no-replica {a deck without the replica's bitline is refused} -body {
    spice::figures [deck startup_no_replica]
} -returnCodes error -match glob -result {*xrep.rbl*}

cleanupTests
