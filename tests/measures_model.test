package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]

proc deck {name} {
    return [file join $::here cases measures $name.sp]
}

proc figure {deck name} {
    return [spice::figure [spice::figures [deck $deck]] $name]
}

# CONTROL
# The clock's second edge crosses half the supply at 20.1 ns, PRE_N rises at 20.6, RWL3 falls at
# 21.1 and SAE rises at the far end at 21.9 ns.
set control [spice::figures [deck model_control_known]]

test model-control-precharge {precharge off after the second edge} -body {
    spice::near [spice::figure $control precharge_off_ns] 0.5
} -result 1

test model-control-row {RWL falling after the second edge} -body {
    spice::near [spice::figure $control rwl_fall_ns] 1.0
} -result 1

test model-control-strobe {SAE rising at the far end after the second edge} -body {
    spice::near [spice::figure $control sae_rise_ns] 1.8
} -result 1

test model-control-no-strobe {a SAE that never rises fails} -body {
    spice::figures [deck model_control_no_sae]
} -returnCodes error -match glob -result {*}

# CELL AND BITLINE
test model-cell-current {65 uA through the sense source} -body {
    spice::near [figure model_cell_known read_current_ua] 65.0
} -result 1

test model-cell-row {RWL 0.4 ns after the selects' edge} -body {
    spice::near [figure model_cell_known row_delay_ns] 0.4
} -result 1

test model-bitline-capacitance {20 uA for 1.6 ns over a 0.7 V fall is 45.7 fF} -body {
    spice::near [figure model_bitline_known bitline_cap_ff] 45.714
} -result 1

# AMPLIFIER
# Q rises 0.3 ns after the second strobe and falls 0.4 ns after the third on 250 mV either way,
# then 0.5 and 0.7 ns on 20 mV. DOUT follows the first two by 0.12 and 0.10 ns.
set sense [spice::figures [deck model_sense_known]]

test model-sense-delay {mean decision time on the large input} -body {
    spice::near [spice::figure $sense sense_delay_ns] 0.35
} -result 1

test model-sense-slow {mean decision time on the small input} -body {
    spice::near [spice::figure $sense sense_slow_ns] 0.6
} -result 1

test model-sense-inputs {half the swing of VREF minus RBL between the two strobes of each pair} -body {
    list [spice::near [spice::figure $sense sense_delay_dv_v] 0.25] \
        [spice::near [spice::figure $sense sense_slow_dv_v] 0.02]
} -result {1 1}

test model-sense-buffer {output buffer rise and fall after Q} -body {
    list [spice::near [spice::figure $sense output_rise_ns] 0.12] \
        [spice::near [spice::figure $sense output_fall_ns] 0.10]
} -result {1 1}

test model-sense-no-fall {a Q that never falls fails} -body {
    spice::figures [deck model_sense_no_fall]
} -returnCodes error -match glob -result {*}

test model-offset-known {VREF minus RBL at the strobe before the first 0, signed} -body {
    spice::near [figure model_offset_known offset_mv] -40.75
} -result 1

test model-offset-no-flip {an amplifier that never decides a 0 fails} -body {
    spice::figures [deck model_offset_no_flip]
} -returnCodes error -match glob -result {*}

# The strobe comes 50 ps after the window from RWL's fall, and the sampled bitline lies 150 mV
# below the sampled reference, with VREF at 1.5 V.
set sample [spice::figures [deck model_sample_known]]

test model-sample-late {strobe against the window} -body {
    spice::near [spice::figure $sample late_ps] 50.0
} -result 1

test model-sample-level {sampled level referred to VREF, and RBL at the strobe} -body {
    list [spice::near [spice::figure $sample sample_v] 1.35] \
        [spice::near [spice::figure $sample bitline_v] 1.07]
} -result {1 1}

# REFERENCE
# VREF leaves 1.55 V at 10 ns for tap 3 at 1.26 V with a 9 ns time constant.
set ladder [spice::figures [deck model_ladder_known]]

test model-ladder-taps {bottom and top taps} -body {
    list [spice::near [spice::figure $ladder tap_bottom_v] 1.2] \
        [spice::near [spice::figure $ladder tap_top_v] 1.78]
} -result {1 1}

test model-ladder-tau {selector time constant from 63% of the step} -body {
    spice::near [spice::figure $ladder selector_tau_ns] 9.0
} -result 1

# STORED LEVELS AND STANDBY
test model-write-levels {written 0 and 1 ten ns after WWL falls} -body {
    list [spice::near [figure model_write_known write0_v] 0.02] \
        [spice::near [figure model_write_known write1_v] 1.75]
} -result {1 1}

set hold [spice::figures [deck model_hold_known]]

test model-hold-levels {a 0 and a 1 at 100 and 200 us} -body {
    list [spice::near [spice::figure $hold hold0_100us_v] 0.001] \
        [spice::near [spice::figure $hold hold0_200us_v] 0.002] \
        [spice::near [spice::figure $hold hold1_100us_v] 1.75] \
        [spice::near [spice::figure $hold hold1_200us_v] 1.70]
} -result {1 1 1 1}

test model-standby-patterns {17 columns of 10 nA with ones and of 100 nA with zeros, positive} -body {
    set standby [spice::figures [deck model_standby_known]]
    list [spice::near [spice::figure $standby standby_ones_ua] 0.17] \
        [spice::near [spice::figure $standby standby_zeros_ua] 1.7]
} -result {1 1}

cleanupTests
