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

test zeros-worse {1.5 uA with zeros against 1.3 uA with ones picks the zeros and their shares} -body {
    figures standby_zeros_worse standby_macro_ua standby_cells_ua standby_periphery_ua
} -result {1.5 1.088 0.412}

test ones-worse {1.2 uA with zeros against 1.6 uA with ones picks the ones and their shares} -body {
    figures standby_ones_worse standby_macro_ua standby_cells_ua standby_periphery_ua
} -result {1.6 0.704 0.896}

test both-patterns {each sleep is averaged over its own last 10 us} -body {
    figures standby_zeros_worse standby_zeros_ua standby_ones_ua
} -result {1.5 1.3}

test cell-shares {4 nA a 0 and 2.5 nA a 1, scaled to 272 zeros, then to 256 ones and 16 zeros} -body {
    figures standby_zeros_worse zero_cell_na one_cell_na cells_zeros_ua cells_ones_ua
} -result {4 2.5 1.088 0.704}

test feedback-supply {FBVDD at 1.45 V in the first sleep and 1.40 V in the second} -body {
    figures standby_zeros_worse fbvdd_zeros_v fbvdd_ones_v
} -result {1.45 1.4}

test wake-up {first read 80 ns after each wake-up, VREF 4 mV and 10 mV above its level} -body {
    figures standby_zeros_worse wake_zeros_ns wake_ones_ns vref_wake_zeros_mv vref_wake_ones_mv
} -result {80 80 4 10}

test ready-in-sleep {READY low through both sleeps} -body {
    figures standby_zeros_worse ready_in_sleep_zeros ready_in_sleep_ones
} -result {0 0}

test ready-awake {READY left high through the second sleep is caught in that sleep alone} -body {
    figures standby_ready_awake ready_in_sleep_zeros ready_in_sleep_ones
} -result {0 1}

test no-ready {a deck without READY is refused} -body {
    spice::figures [deck standby_no_ready]
} -returnCodes error -match glob -result {*v(ready)*}

test no-feedback-supply {a deck without FBVDD is refused} -body {
    spice::figures [deck standby_no_fbvdd]
} -returnCodes error -match glob -result {*xdut.fbvdd*}

test no-sidecar {a deck without the supply of the sidecar of ones is refused} -body {
    spice::figures [deck standby_no_sidecar]
} -returnCodes error -match glob -result {*i(vside_one)*}

test one-sleep {a run with one sleep is refused} -body {
    spice::figures [deck standby_one_sleep]
} -returnCodes error -match glob -result {*ones_wake*}

cleanupTests
