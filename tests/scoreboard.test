package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts scoreboard.tcl]

proc case {name} {
    return [file join $::here cases scoreboard $name.txt]
}

proc figures {name} {
    set result [scoreboard::check [case $name]]
    return [list [dict get $result bits_correct] [dict get $result bits_read] [dict get $result reads]]
}

test good-all-bits {two writes and two reads, every bit right} -body {
    figures good
} -result {4 4 2}

test one-wrong {one output bit stuck low is one bit lost, not a read} -body {
    figures one_wrong
} -result {3 4 2}

test between-levels {an output at mid supply is no logic value} -body {
    figures between_levels
} -result {3 4 2}

test late-output {data that arrives after the next edge counts as wrong} -body {
    figures late_output
} -result {3 4 2}

test write-before-ready {a write made while READY is low is lost, and so is its read} -body {
    list {*}[figures write_before_ready] [dict get [scoreboard::check [case write_before_ready]] accesses_before_ready]
} -result {2 4 2 1}

test read-before-ready {a read made while READY is low counts no bit} -body {
    list {*}[figures read_before_ready] [dict get [scoreboard::check [case read_before_ready]] accesses_before_ready]
} -result {2 4 2 1}

test ready-throughout {no access is counted early while READY is high} -body {
    dict get [scoreboard::check [case good]] accesses_before_ready
} -result 0

test unwritten-cleared {a row never written reads as zeros after the reset when asked} -body {
    set result [scoreboard::check [case unwritten_zeros] 1]
    list [dict get $result bits_correct] [dict get $result bits_read] [dict get $result writes]
} -result {4 4 1}

test unwritten-unknown {a row never written counts no bit by default} -body {
    figures unwritten_zeros
} -result {2 4 2}

test both-high {WE and RE together are refused} -body {
    scoreboard::check [case both_high]
} -returnCodes error -match glob -result {*both high*}

test no-following-edge {a read with no edge after it can't be judged} -body {
    scoreboard::check [case no_following_edge]
} -returnCodes error -match glob -result {*no clock edge after it*}

test missing-column {a missing output column is refused} -body {
    scoreboard::check [case missing_column]
} -returnCodes error -match glob -result {*dout1 is missing*}

test missing-ready {a file without READY is refused} -body {
    scoreboard::check [case missing_ready]
} -returnCodes error -match glob -result {*ready is missing*}

test garbled {a value that is no number is refused} -body {
    scoreboard::check [case garbled]
} -returnCodes error -match glob -result {*is not a number*}

test empty {an empty file is refused} -body {
    scoreboard::check [case empty]
} -returnCodes error -match glob -result {*no waveform*}

test missing-file {a file that isn't there is refused} -body {
    scoreboard::check [case absent]
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
