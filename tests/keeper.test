package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]
source [file join $here .. scripts keeper.tcl]

proc case {name} {
    return [file join $::here cases keeper $name.txt]
}

proc figure {name key} {
    return [dict get [keeper::figures [case $name]] $key]
}

# STATISTICS
# Draws and answers are in cases/keeper/README.md.
foreach name {known reversed} {
    test keeper-$name-sigmas {log of the median ratio over the spread of the logs} -body {
        spice::near [figure $name keeper_sigmas] 5.6569 0.001
    } -result 1

    test keeper-$name-ratio {median of the ratios} -body {
        spice::near [figure $name keeper_ratio] 7.3891 0.001
    } -result 1

    test keeper-$name-medians {median keeper and leakage in pA} -body {
        list [spice::near [figure $name keeper_pa] 30 0.001] [spice::near [figure $name leak_pa] 5.4134 0.001]
    } -result {1 1}
}

test keeper-even {an even count takes the mean of the two middle ratios} -body {
    list [spice::near [figure even keeper_ratio] 6 0.001] [spice::near [figure even keeper_sigmas] 2.0023 0.001]
} -result {1 1}

test keeper-draws {every line after the header is a draw} -body {
    figure known keeper_draws
} -result 5

test keeper-garbled {a value that is no number is refused} -body {
    keeper::figures [case garbled]
} -returnCodes error -match glob -result {*is not a number*}

test keeper-missing-column {a line with one current is refused} -body {
    keeper::figures [case missing_column]
} -returnCodes error -match glob -result {*does not hold a keeper and a leakage*}

test keeper-no-header {a file without its header is refused} -body {
    keeper::figures [case no_header]
} -returnCodes error -match glob -result {*header*}

test keeper-negative {a current at or below zero is refused} -body {
    keeper::figures [case negative]
} -returnCodes error -match glob -result {*not above zero*}

test keeper-too-few {two draws give no spread} -body {
    keeper::figures [case too_few]
} -returnCodes error -match glob -result {*too few*}

test keeper-no-spread {equal ratios give no margin in sigmas} -body {
    keeper::figures [case no_spread]
} -returnCodes error -match glob -result {*do not spread*}

test keeper-empty {an empty file is refused} -body {
    keeper::figures [case empty]
} -returnCodes error -match glob -result {*header*}

test keeper-absent {a file that isn't there is refused} -body {
    keeper::figures [case absent]
} -returnCodes error -match glob -result {*no such file*}

# INCLUDE
# keeper_draws.sp gives 48 cells a keeper of n+1 pA and a ratio of 4 or 8 in turn, so the median
# keeper is 24.5 pA, the median ratio 6 and the margin 5.116 sigma. The include writes keeper.txt
# beside the deck, which is removed afterwards.
test keeper-include {currents from the bench's sources, through to the margin} -setup {
    set written [file join $here cases measures keeper.txt]
    file delete $written
} -body {
    spice::figures [file join $here cases measures keeper_draws.sp]
    set figures [keeper::figures $written]
    list [dict get $figures keeper_draws] [spice::near [dict get $figures keeper_pa] 24.5 0.001] \
        [spice::near [dict get $figures keeper_ratio] 6 0.001] [spice::near [dict get $figures keeper_sigmas] 5.1158 0.001]
} -cleanup {
    file delete $written
} -result {48 1 1 1}

test keeper-include-missing {a deck without the sources of cell 47 is refused} -setup {
    set written [file join $here cases measures keeper.txt]
    set deck [file join $here cases measures keeper_missing.sp]
} -body {
    spice::figures $deck
} -cleanup {
    file delete $written
} -returnCodes error -match glob -result {*line47*}

cleanupTests
