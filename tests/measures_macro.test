package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]

proc deck {name} {
    return [file join $::here cases measures $name.sp]
}

test active-power {64 cycles of 100 uA at 1.8 V, with 1 mA outside them} -body {
    set figures [spice::figures [deck macro_known]]
    spice::near [spice::figure $figures active_uw] 180.0 0.005
} -result 1

test reference-first-read {VREF 3 mV short at the first read, against its level at the last} -body {
    set figures [spice::figures [deck macro_known]]
    spice::near [spice::figure $figures vref_first_read_mv] -3.0 0.01
} -result 1

test no-reference {a deck without VREF is refused} -body {
    spice::figures [deck macro_no_vref]
} -returnCodes error -match glob -result {*xdut.vref*}

test short-clock {a run that ends before the last cycle is refused} -body {
    spice::figures [deck macro_short_clock]
} -returnCodes error -match glob -result {*supply_a*}

test no-ready {a deck whose READY never rises is refused} -body {
    spice::figures [deck macro_no_ready]
} -returnCodes error -match glob -result {*ready*}

test no-supply-current {a deck without the supply source vdd is refused} -body {
    spice::figures [deck macro_no_supply]
} -returnCodes error -match glob -result {*i(vdd)*}

cleanupTests
