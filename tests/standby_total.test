package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts standby_total.tcl]

proc case {name} {
    return [file join $::here cases leakage $name]
}

proc total {log} {
    return [dict get [standby::total [case $log] [case small.v] [case small.lib]] total]
}

# The logic of the leakage cases adds 0.025 uA.
test standby-known {0.87 uA of macro and 0.025 uA of logic} -body {
    format %.4f [total standby_known.log]
} -result 0.8950

test standby-repeated {the same value printed twice} -body {
    format %.4f [total standby_repeated.log]
} -result 0.8950

test standby-missing {a log without standby_macro_ua} -body {
    total standby_missing.log
} -returnCodes error -match glob -result {*no standby_macro_ua}

test standby-garbled {a value that is no number} -body {
    total standby_garbled.log
} -returnCodes error -match glob -result {*standby_macro_ua = nan}

test standby-twice {two different values} -body {
    total standby_twice.log
} -returnCodes error -match glob -result {*differs between lines*}

test standby-no-log {a log that is not there} -body {
    total absent.log
} -returnCodes error -match glob -result {missing file *}

test standby-bad-netlist {the logic's own errors stop the sum} -body {
    standby::total [case standby_known.log] [case missing_cell.v] [case small.lib]
} -returnCodes error -match glob -result {*is not in *}

test standby-script {the script prints standby_ua and exits 0} -body {
    exec tclsh [file join $here .. scripts standby_total.tcl] [case standby_known.log] [case small.v] [case small.lib]
} -match glob -result {*standby_ua = 0.89500}

test standby-script-fails {the script exits 1 without the macro's figure} -body {
    catch {exec tclsh [file join $here .. scripts standby_total.tcl] [case standby_missing.log] [case small.v] [case small.lib]}
} -result 1

cleanupTests
