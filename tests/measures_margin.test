package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]

# ngspice leaves every $& substitution empty in a .control block read through .include while
# a run is stopped, which the search needs. signoff inlines the include, so the test does the
# same, and the deck runs the include's text unchanged.
proc inlined {name} {
    set folder [file join $::here cases measures]
    set channel [open [file join $folder $name.sp]]
    set deck [read $channel]
    close $channel
    set channel [open [file join $::here .. benches measures margin.inc]]
    set include [read $channel]
    close $channel
    set line ".include ../../../benches/measures/margin.inc"
    if {[string first $line $deck] < 0} {
        error "$name.sp does not include the margin measures"
    }
    set deck [string map [list $line $include] $deck]
    set path [file join [makeDirectory margin_decks] $name.sp]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    return $path
}

# A count or a code, as a whole number.
proc whole {figures name} {
    return [expr {round([spice::figure $figures $name])}]
}

# margin_known.sp (see margin_decks.tcl): pin code 8, the 1 reads as 1 from code 5 up and the 0
# from code 23 up, so the final code is 14. VREF is 1.2 V plus 20 mV a code plus 3 mV, and 7 mV
# at the sixth strobe; the taps fall 10 mV after the first read. At the pin code (VREF 1.363 V)
# the highest 1 is 1.12 V and the lowest 0 1.70 V; at the final code (1.483 V) 1.20 V and
# 1.62 V. In the last read column 2 dips 30 mV during the decision and column 0 60 mV after it.
set known [spice::figures [inlined margin_known]]

test margin-pin-code {the code on REF before the search} -body {
    whole $known ref_code
} -result 8

test margin-trip-one {lowest code that reads the 1 as 1} -body {
    whole $known trip_one
} -result 5

test margin-trip-zero {lowest code that reads the 0 as 1} -body {
    whole $known trip_zero
} -result 23

test margin-final-code {midway between the trips, rounded down} -body {
    whole $known code
} -result 14

test margin-weaker-zero {the 0 is the weaker after calibration} -body {
    spice::near [spice::figure $known margin_mv] 137
} -result 1

test margin-precal-weaker-one {the 1 is the weaker at the pin code} -body {
    spice::near [spice::figure $known precal_margin_mv] 243
} -result 1

test margin-end {the same levels at the end of the decision} -body {
    spice::near [spice::figure $known margin_end_mv] 137
} -result 1

test margin-vref-error {worst distance from the tap's level before the first read, at the sixth strobe} -body {
    spice::near [spice::figure $known vref_error_mv] 7
} -result 1

test margin-dip {largest fall during the decision, not the one after it} -body {
    spice::near [spice::figure $known dip_mv] 30
} -result 1

test margin-dip-ratio {the dip over the 0's margin at the strobe} -body {
    spice::near [spice::figure $known dip_to_margin] 0.2190
} -result 1

test margin-decisions {all five outputs right in both final reads} -body {
    list [whole $known decisions_correct] [whole $known final_read_errors]
} -result {10 0}

# margin_edges.sp: at 1.62 V, with the first edge 60 ns later than in margin_known.sp and pin
# code 20, the 1 reads as 1 at every code and the 0 at none, so the trips are 0 and 32 and the
# final code 16. VREF is 1.0 V plus 18 mV a code plus 2 mV, and 6 mV below its tap at the last
# strobe. At the pin code (1.362 V) the highest 1 is 1.20 V and
# the lowest 0 1.45 V; at the final code VREF is 1.290 V against a highest 1 of 1.21 V, and
# 1.282 V against a lowest 0 of 1.50 V. The replica dips 40 mV in the last read, and Q2 keeps 1.
set edges [spice::figures [inlined margin_edges]]

test margin-edge-trips {trips at both ends of the ladder} -body {
    list [whole $edges trip_one] [whole $edges trip_zero] [whole $edges code]
} -result {0 32 16}

test margin-weaker-one {the 1 is the weaker after calibration} -body {
    spice::near [spice::figure $edges margin_mv] 80
} -result 1

test margin-precal-weaker-zero {the 0 is the weaker at the pin code} -body {
    spice::near [spice::figure $edges precal_margin_mv] 88
} -result 1

test margin-vref-error-below {VREF below its tap at the last strobe} -body {
    spice::near [spice::figure $edges vref_error_mv] 6
} -result 1

test margin-dip-replica {the replica's dip against the 0's margin of 218 mV} -body {
    list [spice::near [spice::figure $edges dip_mv] 40] [spice::near [spice::figure $edges dip_to_margin] 0.18349]
} -result {1 1}

test margin-one-wrong {one output that keeps its 1 is one wrong decision} -body {
    list [whole $edges decisions_correct] [whole $edges final_read_errors]
} -result {9 1}

test margin-missing-column {a deck without the bitline of column 3 is refused} -body {
    spice::figures [inlined margin_no_column]
} -returnCodes error -match glob -result {*xcol3*}

test margin-no-decision-end {SAE that never falls leaves the last decision without an end} -body {
    spice::figures [inlined margin_no_decision_end]
} -returnCodes error -match glob -result {*end_r14*}

cleanupTests
