package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]

proc deck {name} {
    return [file join $::here cases measures $name.sp]
}

# Edges and levels of write_known.sp: SLEEP falls at 15.1 ns and FBVDD comes within 10 mV of
# 1.8 V at 25.03 ns; the word line falls at 101.1, 121.1, 141.1 and 161.1 ns; WAL rises 0.4 ns
# after it and falls 1.9 ns after; FP reaches 90% 0.9 ns after WAL rises in the third write and
# 10% 0.45 ns after WAL falls in the fourth.
set figures [spice::figures [deck write_known]]

test write-wake-zero {the 0 written after SLEEP falls, 10 ns after its word line falls} -body {
    spice::near [spice::figure $figures write0_wake_v] 0.05
} -result 1

test write-fbvdd-return {FBVDD back within 10 mV, timed from SLEEP falling} -body {
    spice::near [spice::figure $figures fbvdd_wake_ns] 9.933
} -result 1

test write-zero {the 0 of the third write, not the one of the wake-up} -body {
    spice::near [spice::figure $figures write0_v] 0.02
} -result 1

test write-zero-no-assist {the cell without assist, read at the same time} -body {
    spice::near [spice::figure $figures write0_no_assist_v] 0.9
} -result 1

test write-one-drop {VDD less the 1 of the fourth write, positive when below VDD} -body {
    spice::near [spice::figure $figures write1_drop_v] 0.1
} -result 1

test write-fp-rise {from WAL rising to FP at 90%, in the write of the 0} -body {
    spice::near [spice::figure $figures fp_rise_ns] 0.9
} -result 1

test write-fp-fall {from WAL falling to FP at 10%, in the write of the 1} -body {
    spice::near [spice::figure $figures fp_settle_ns] 0.45
} -result 1

test write-pulse {WAL high in the write of the 0} -body {
    spice::near [spice::figure $figures wal_pulse_ns] 1.5
} -result 1

test write-gap {WAL falling to WWL rising in the write of the 1} -body {
    spice::near [spice::figure $figures wal_gap_ns] 1.9
} -result 1

test write-end {clock edge to WWL back high in the write of the 0} -body {
    spice::near [spice::figure $figures write_end_ns] 4.8
} -result 1

test write-fbvdd-sag {deepest dip of FBVDD during the write of the 0} -body {
    spice::near [spice::figure $figures fbvdd_sag_mv] 50
} -result 1

test write-missing-node {a deck without FBVDD is refused} -body {
    spice::figures [deck write_missing]
} -returnCodes error -match glob -result {*fbvdd*}

cleanupTests
