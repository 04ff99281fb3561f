package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]

proc deck {name} {
    return [file join $::here cases measures $name.sp]
}

# strobe_known.sp: at 1.62 V SAE jumps while the control powers up, then rises linearly from
# 22.0 to 22.25 ns after the clock crosses half the supply at 20.1 ns. It passes 10% at 22.025 ns
# and 90% at 22.225 ns.
set known [spice::figures [deck strobe_known]]

test strobe-edge {10% to 90% of the rise after the clock edge, not the start-up glitch} -body {
    spice::near [spice::figure $known sae_edge_ns] 0.2
} -result 1

test strobe-delay {clock edge to SAE at 10% at the far end} -body {
    spice::near [spice::figure $known sae_delay_ns] 1.925
} -result 1

test strobe-missing-far-end {a deck with SAE only at its driver is refused} -body {
    spice::figures [deck strobe_no_far_end]
} -returnCodes error -match glob -result {*sae_far*}

test strobe-short-swing {SAE that never reaches 90% has no edge} -body {
    spice::figures [deck strobe_short_swing]
} -returnCodes error -match glob -result {*sae_high*}

cleanupTests
