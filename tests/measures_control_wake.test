package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]

proc deck {name} {
    return [file join $::here cases measures $name.sp]
}

# control_wake_known.sp: SLEEP falls at 50 ns and RE rises at 70 ns. The clock rises at 60, 80,
# 100, 120 and 140 ns, and PRE_N and SAE pulse in every cycle, including the one before RE.
test control-wake-known {four reads after the sleep, the access before RE not counted} -body {
    spice::near [spice::figure [spice::figures [deck control_wake_known]] accesses_started] 4
} -result 1

# control_wake_missed.sp: the same, with neither pulse after the edge at 120 ns
test control-wake-missed {a read that never starts is not counted} -body {
    spice::near [spice::figure [spice::figures [deck control_wake_missed]] accesses_started] 3
} -result 1

test control-wake-no-strobe {a deck without SAE is refused} -body {
    spice::figures [deck control_wake_no_strobe]
} -returnCodes error -match glob -result {*sae*}

cleanupTests
