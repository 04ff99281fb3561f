package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts flow_figures.tcl]

proc case {name} {
    return [file join $::here cases flow $name.rpt]
}

# ROUTING
test flow-drc-three {three violations in the report} -body {
    flow::drc_count [case three]
} -result 3

test flow-drc-clean {an empty report is a clean route} -body {
    flow::drc_count [case clean]
} -result 0

test flow-drc-garbled {text with no violation in it} -body {
    flow::drc_count [case garbled]
} -returnCodes error -match glob -result {*no violation that can be read}

test flow-drc-missing {a report that is not there} -body {
    flow::drc_count [case absent]
} -returnCodes error -match glob -result {missing *}

# WORST CORNER
test flow-worst-slow-first {slow corner worse, listed first} -body {
    flow::worst {0.27 3.70}
} -result 0.27

test flow-worst-slow-second {slow corner worse, listed second} -body {
    flow::worst {3.70 0.27}
} -result 0.27

test flow-worst-negative {a negative slack wins in either order} -body {
    list [flow::worst {-0.05 0.22}] [flow::worst {0.22 -0.05}]
} -result {-0.05 -0.05}

test flow-worst-garbled {a slack that is no number} -body {
    flow::worst {0.27 INF?}
} -returnCodes error -match glob -result {slack * is no number}

cleanupTests
