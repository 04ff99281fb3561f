package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]

proc deck {name} {
    return [file join $::here cases measures $name.sp]
}

# In both decks the highest 0 is 0.12 V and the lowest 1 ends 0.1 V below 1.8 V, falling by
# 0.5 V/ms. Another 1 ends only 0.05 V low but falls by 1.5 V/ms, so it sets the settled figure,
# and one 1 ends above VDD. hold_first puts the worst cells early in the column and hold_last late.
foreach case {hold_first hold_last} {
    set figures [spice::figures [deck $case]]

    test $case-zero {the highest stored 0} -body {
        spice::near [spice::figure $figures hold0_v] 0.12
    } -result 1

    test $case-one {VDD less the lowest stored 1} -body {
        spice::near [spice::figure $figures hold1_drop_v] 0.1
    } -result 1

    test $case-slope {the final slope of the lowest 1, not the steepest} -body {
        spice::near [spice::figure $figures hold1_slope_v_per_ms] -0.5
    } -result 1

    test $case-settled {drop plus a millisecond of final fall, worst over the 1s} -body {
        spice::near [spice::figure $figures hold1_drop_1ms_later_v] 1.55
    } -result 1
}

test hold-missing-node {a deck without the node of row 15 is refused} -body {
    spice::figures [deck hold_missing]
} -returnCodes error -match glob -result {*xcell15*}

cleanupTests
