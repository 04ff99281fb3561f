package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]

proc deck {name} {
    return [file join $::here cases measures $name.sp]
}

# read_known.sp: the clock crosses half the supply at 20.1, 40.1 and 60.1 ns, DOUT rises at
# 42.6 ns and falls at 63.1 ns, so the 1 takes 2.5 ns and the 0 3.0 ns. The code on REF is 8 and
# tap 8 sits at 1.35 V until it moves to 1.36 V at 26 ns; VREF is 1.351, 1.354 and 1.348 V at
# the strobes of 22, 42 and 62 ns.
set known [spice::figures [deck read_known]]

test read-access-one {clock to DOUT rising in the second cycle} -body {
    spice::near [spice::figure $known access1_ns] 2.5
} -result 1

test read-access-zero {clock to DOUT falling in the third cycle} -body {
    spice::near [spice::figure $known access0_ns] 3.0
} -result 1

test read-access-worst-zero {the slower of the two when the 0 is slower} -body {
    spice::near [spice::figure $known access_ns] 3.0
} -result 1

test read-vref-error {worst distance at the second strobe, against the tap before reads began} -body {
    spice::near [spice::figure $known vref_error_mv] 4.0
} -result 1

# read_one_slower.sp: at 1.62 V, DOUT rises 3.5 ns after the second edge and falls 2.0 ns after
# the third. The code on REF is 19, whose tap sits at 1.4 V between taps 3 and 8 at other
# levels, and VREF lies 5 mV below it at the first strobe and 1 mV above at the other two.
set reversed [spice::figures [deck read_one_slower]]

test read-access-worst-one {the slower of the two when the 1 is slower} -body {
    spice::near [spice::figure $reversed access_ns] 3.5
} -result 1

test read-vref-error-first {worst distance at the first strobe, below the tap, at code 19} -body {
    spice::near [spice::figure $reversed vref_error_mv] 5.0
} -result 1

test read-missing-output {a deck without DOUT is refused} -body {
    spice::figures [deck read_no_dout]
} -returnCodes error -match glob -result {*dout*}

test read-short-clock {a clock with two edges leaves no third cycle to time} -body {
    spice::figures [deck read_two_edges]
} -returnCodes error -match glob -result {*clock3*}

cleanupTests
