package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model_bench.tcl]

proc case {name} {
    return [model_bench::read_file [file join $::here cases model $name]]
}

proc near {value expected {tolerance 0.001}} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected) + 1e-15}]
}

set sense_figures {sense_delay_ns sense_slow_ns sense_delay_dv_v sense_slow_dv_v output_rise_ns output_fall_ns}

# FIGURES
# sense_log.txt: an amplifier deck's log, with measures of other names among the figures
test model-figures-known {the wanted figures of a log, and no others} -body {
    set figures [model_bench::figures [case sense_log.txt] $sense_figures]
    list [dict size $figures] [dict get $figures sense_delay_ns] [dict get $figures output_fall_ns]
} -result {6 3.584800e-01 1.009300e-01}

test model-figures-nan {a figure printed as nan is refused} -body {
    model_bench::figures [case sense_nan.txt] $sense_figures
} -returnCodes error -match glob -result {sense_slow_ns is not a number*}

test model-figures-missing {a figure that a failed measure left out is refused} -body {
    model_bench::figures [case sense_missing.txt] $sense_figures
} -returnCodes error -result {no figure output_fall_ns}

test model-figures-twice {one figure printed with two values is refused} -body {
    model_bench::figures [case sense_twice.txt] {sense_delay_ns}
} -returnCodes error -match glob -result {sense_delay_ns printed twice*}

test model-figures-model-read {the model's read as the Icarus bench prints it} -body {
    set read [model_bench::figures [case read_model.txt] {access1_ns access0_ns}]
    model_bench::slower [dict get $read access1_ns] [dict get $read access0_ns]
} -result 2.3

# ERROR ARITHMETIC
test model-slower-zero {the 0 slower than the 1} -body {
    model_bench::slower 2.267 2.3
} -result 2.3

test model-slower-one {the 1 slower than the 0} -body {
    model_bench::slower 2.5 2.1
} -result 2.5

test model-slower-garbled {a read time that is not a number is refused} -body {
    model_bench::slower 2.5 nan
} -returnCodes error -match glob -result {*must be numbers*}

test model-error-low {a model 0.2 ns fast of 2.5 ns is 8% off} -body {
    near [model_bench::error_pct 2.3 2.5] 8.0
} -result 1

test model-error-high {a model 0.5 ns slow of 2.5 ns is 20% off} -body {
    near [model_bench::error_pct 3.0 2.5] 20.0
} -result 1

test model-error-swapped {the transistor's time is the divisor} -body {
    near [model_bench::error_pct 2.5 2.3] 8.6957
} -result 1

test model-error-zero {a transistor time of zero is refused} -body {
    model_bench::error_pct 2.3 0
} -returnCodes error -match glob -result {access times must be positive*}

test model-error-garbled {a time that is not a number is refused} -body {
    model_bench::error_pct 2.3 2.5ns
} -returnCodes error -match glob -result {access times must be numbers*}

# PARAMETERS FROM FIGURES
test model-spread-known {sample standard deviation of 1, 2, 3 and 4} -body {
    near [model_bench::spread {1 2 3 4}] 1.290994
} -result 1

test model-spread-one {one seed gives no spread} -body {
    model_bench::spread {3.2}
} -returnCodes error -match glob -result {a spread needs two values*}

test model-tau-known {0.079 ns more for a tenth of the input is a time constant of 34.3 ps} -body {
    near [model_bench::sense_tau 0.358 0.25 0.437 0.025] [expr {0.079 / log(10)}]
} -result 1

test model-tau-swapped {inputs given in the wrong order are refused} -body {
    model_bench::sense_tau 0.437 0.025 0.358 0.25
} -returnCodes error -match glob -result {sense inputs must fall*}

test model-tau-faster {a smaller input that decides sooner is refused} -body {
    model_bench::sense_tau 0.437 0.25 0.358 0.025
} -returnCodes error -match glob -result {the smaller input decided no later*}

test model-settling-pole {a node rising from 0 toward 1 V with 10 us} -body {
    lassign [model_bench::settling 0.0 [expr {1 - exp(-1)}] [expr {1 - exp(-2)}] 10.0] level tau
    list [near $level 1.0] [near $tau 10.0]
} -result {1 1}

test model-settling-falling {a node falling from 1.9 V toward 1.8 V with 5 us} -body {
    lassign [model_bench::settling 1.9 [expr {1.8 + 0.1*exp(-2)}] [expr {1.8 + 0.1*exp(-4)}] 10.0] level tau
    list [near $level 1.8] [near $tau 5.0]
} -result {1 1}

test model-settling-still {a node that moves less than 0.1 mV rests at its last level} -body {
    model_bench::settling 1e-5 2e-5 2.5e-5 10.0
} -result {2.5e-5 10.0}

test model-settling-garbled {a level that is not a number is refused} -body {
    model_bench::settling 0.0 nan 0.5 10.0
} -returnCodes error -match glob -result {hold levels must be numbers*}

# DECKS
test model-column-include {a measurement file takes the deck's column instances} -body {
    lindex [model_bench::flatten_column_nodes {{meas tran s find v(xcol.xsa.sample_rbl) at=1n}} {xcol}] 0
} -result {{meas tran s find v(xcol.xsa_sample_rbl) at=1n}}

test model-column-nodes {nodes inside a column instance are renamed as Magic flattens them} -body {
    lindex [model_bench::flatten_column_nodes {
        {xcol VDD VDD}
        {+ D WEN column}
        {xload3_0 VDD 0 VDD RWL3 RBL_0 FBVDD VDD 0 bitcell}
        {.ic v(xcol.xcell7.sn)=0 v(xcol.xsa.sample_ref)=1.5 v(xload3_0.sn)=1.8}
        {.save v(xcol.rbl)}
    }] 0
} -result {{xcol VDD VDD} {+ D WEN column} {xload3_0 VDD 0 VDD RWL3 RBL_0 FBVDD VDD 0 bitcell} {.ic v(xcol.xcell7_sn)=0 v(xcol.xsa_sample_ref)=1.5 v(xload3_0.sn)=1.8} {.save v(xcol.rbl)}}

test model-seeded-header {mismatch on and the seed replaced, the rest kept} -body {
    set text [model_bench::seeded_header [case header.spice] 13]
    list [regexp -line {^\.param MC_MM_SWITCH=1$} $text] [regexp -line {^\.param MC_PR_SWITCH=0$} $text] \
        [regexp -line {^\.option seed=13 klu method=gear$} $text] [regexp {seed=1\M} $text]
} -result {1 1 1 0}

test model-seeded-header-no-switch {a header without the mismatch switch is refused} -body {
    model_bench::seeded_header [string map {MC_MM_SWITCH MC_XX_SWITCH} [case header.spice]] 13
} -returnCodes error -match glob -result {the header sets no single mismatch switch*}

test model-package {every parameter becomes a real localparam of the package} -body {
    set text [model_bench::package_text {vdd_v 1.8 sae_rise_ns 1.84138} tt]
    list [string match -nocase "// *generated*" [lindex [split $text \n] 0]] \
        [regexp {localparam real vdd_v\s+= 1.8;} $text] \
        [regexp {localparam real sae_rise_ns\s+= 1.84138;} $text] \
        [string match "*endpackage*" $text]
} -result {1 1 1 1}

# INSTALL
test model-install {the package is copied with a first line naming the command and the run} -body {
    set destination [makeFile {} installed_tt.sv]
    model_bench::install signoff/arbor_hold.toml tt [file join $here cases model run] $destination
    set lines [split [model_bench::read_file $destination] \n]
    list [string match "// Generated by make model-params with 'signoff sim signoff/arbor_hold.toml model --corner tt --out *cases/model/run', from the run folder *cases/model/run/spec/model/tt." [lindex $lines 0]] \
        [lindex $lines 1] [string trim [lindex $lines 3]]
} -cleanup {
    removeFile installed_tt.sv
} -result {1 {package arbor_hold_params;} {localparam real sae_rise_ns            = 1.84146;}}

test model-install-empty {a run folder without a package body is refused} -body {
    model_bench::install signoff/arbor_hold.toml tt [file join $here cases model empty] [file join [temporaryDirectory] installed_empty.sv]
} -returnCodes error -match glob -result {*holds no parameter package}

test model-install-missing {a corner that did not run is refused} -body {
    model_bench::install signoff/arbor_hold.toml ss_cold [file join $here cases model run] [file join [temporaryDirectory] installed_missing.sv]
} -returnCodes error -match glob -result {couldn't open*}

# COMMITTED PACKAGE
test model-committed-package {the corner's package under model/params} -body {
    set root [file join $here cases model committed]
    string equal [model_bench::committed_package $root tt] [file join $root model params tt.sv]
} -result 1

test model-committed-missing {a corner with no committed package is refused} -body {
    model_bench::committed_package [file join $here cases model committed] ss_cold
} -returnCodes error -match glob -result {no committed parameter package for ss_cold*}

cleanupTests
