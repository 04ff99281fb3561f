package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts logic_bench.tcl]

proc case {name} {
    return [file join $::here cases logic $name]
}

proc text {name} {
    set channel [open [case $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc failures {name} {
    return [logic_bench::case_failures [text $name.log]]
}

# CALIBRATION BENCH
# The logs are described in cases/logic/README.md.
test logic-bench-clean {every case printed with no failures} -body {
    set failures [failures bench_clean]
    list [dict size $failures] [tcl::mathop::+ {*}[dict values $failures]]
} -result {13 0}

foreach {name first second} {failing 2 3 failing_reversed 3 2} {
    test logic-bench-$name {failures kept by case and matched to the total} -body {
        set failures [failures bench_$name]
        list [dict get $failures search] [dict get $failures window_narrow] \
            [tcl::mathop::+ {*}[dict values $failures]]
    } -result [list $first $second 5]
}

test logic-bench-missing-case {a case with no line is refused} -body {
    failures bench_missing_case
} -returnCodes error -result {the bench printed no line for case window_equal}

test logic-bench-no-total {a bench stopped before its total is refused} -body {
    failures bench_no_total
} -returnCodes error -result {the bench printed 0 lines of bench_failures, not one}

test logic-bench-wrong-total {a total that is not the sum of the cases is refused} -body {
    failures bench_wrong_total
} -returnCodes error -match glob -result {*not the sum of its cases}

test logic-bench-garbled {a count that is no whole number is refused} -body {
    failures bench_garbled
} -returnCodes error -result {the bench printed x failures for case window_equal}

test logic-bench-twice {a case printed twice is refused} -body {
    failures bench_twice
} -returnCodes error -result {the bench printed case bypass_reset twice}

test logic-bench-unknown-case {a case outside the list is refused} -body {
    failures bench_unknown_case
} -returnCodes error -result {the bench printed an unknown case sleep_while_ready}

test logic-bench-empty {an empty log is refused} -body {
    logic_bench::case_failures ""
} -returnCodes error -match glob -result {*no line for case search}

# RESET TEST
test logic-reset-clean {no unknown outputs} -body {
    logic_bench::reset_unknowns [text reset_clean.log]
} -result 0

test logic-reset-unknowns {unknown outputs counted as printed} -body {
    logic_bench::reset_unknowns [text reset_unknowns.log]
} -result 2

test logic-reset-missing {a test with no count of unknowns is refused} -body {
    logic_bench::reset_unknowns [text reset_missing.log]
} -returnCodes error -result {the reset test printed 0 lines of reset_unknowns, not one}

test logic-reset-garbled {a count that is no whole number is refused} -body {
    logic_bench::reset_unknowns [text reset_garbled.log]
} -returnCodes error -result {the reset test printed reset_unknowns = x}

test logic-reset-no-checks {a test that checked nothing is refused} -body {
    logic_bench::reset_unknowns [text reset_no_checks.log]
} -returnCodes error -result {the reset test made no checks}

test logic-reset-twice {two counts are refused} -body {
    logic_bench::reset_unknowns [text reset_twice.log]
} -returnCodes error -result {the reset test printed 2 lines of checks, not one}

# SIMULATION
set folder [makeDirectory logic_bench]

test logic-simulate {a source that compiles and runs gives its output} -body {
    string trim [logic_bench::simulate $folder hello [list [case hello.sv]]]
} -result {bench_failures = 0}

test logic-simulate-broken {a source that does not compile is refused} -body {
    logic_bench::simulate $folder broken [list [case broken.sv]]
} -returnCodes error -match glob -result {broken did not compile*}

test logic-simulate-fatal {a run that stops on an error is refused} -body {
    logic_bench::simulate $folder stopped [list [case stopped.sv]]
} -returnCodes error -match glob -result {stopped failed in vvp*}

test logic-run-no-model {a run without the model's files is refused} -setup {
    set tree [makeDirectory logic_tree]
    file link -symbolic [file join $tree rtl] [file join $here .. rtl]
    file link -symbolic [file join $tree tb] [file join $here .. tb]
    set start [pwd]
    cd $tree
} -body {
    logic_bench::run out
} -cleanup {
    cd $start
    removeDirectory logic_tree
} -returnCodes error -output "" -result {no such file model/params/tt.sv}

removeDirectory logic_bench
cleanupTests
