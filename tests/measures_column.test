package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]

proc deck {name} {
    return [file join $::here cases measures $name.sp]
}

# See column_decks.tcl. Q shows the inverse of each read until half a nanosecond before SAE
# falls, so a sample at the strobe, or a first pass taken for the second, counts 0 of 32.
test column-known {every read right} -body {
    expr {round([spice::figure [spice::figures [deck column_known]] bits_correct])}
} -result 32

test column-two-wrong {one wrong read in each pass} -body {
    expr {round([spice::figure [spice::figures [deck column_two_wrong]] bits_correct])}
} -result 30

test column-no-row {a deck without read row 15 is refused} -body {
    spice::figures [deck column_no_row]
} -returnCodes error -match glob -result {*rwl15*}

cleanupTests
