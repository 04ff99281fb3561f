package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]

proc deck {name} {
    return [file join $::here cases measures $name.sp]
}

# clear_known.sp: RST_N falls through half the supply at 10.1 ns and WAL0 reaches 90% at 12.0 ns.
# The slowest node crosses 0.1 V at 37.7 ns. One row starts at 0.5 V and falls before RST_N,
# and one rises to 0.05 V after RST_N rises.
set known [spice::figures [deck clear_known]]

test clear-time {RST_N falling to the slowest node below 0.1 V} -body {
    spice::near [spice::figure $known clear_ns] 27.6
} -result 1

# clear_first_slowest.sp: the same with the first saved node the slowest, crossing 0.1 V at
# 45.85 ns, so that the pick of the last node holds in either order.
test clear-first-slowest {the first saved node the slowest} -body {
    spice::near [spice::figure [spice::figures [deck clear_first_slowest]] clear_ns] 35.75
} -result 1

test clear-row {RST_N falling to WAL0 at 90%} -body {
    spice::near [spice::figure $known wal_rise_ns] 1.9
} -result 1

test clear-after {highest node after RST_N rises} -body {
    spice::near [spice::figure $known sn_after_v] 0.05
} -result 1

test clear-stuck {a node that never clears voids the run} -body {
    spice::figures [deck clear_stuck]
} -returnCodes error -match glob -result {*clear_top*}

test clear-no-row {a deck without WAL0 is refused} -body {
    spice::figures [deck clear_no_row]
} -returnCodes error -match glob -result {*wal0*}

cleanupTests
