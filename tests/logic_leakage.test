package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts logic_leakage.tcl]

proc case {name} {
    return [file join $::here cases leakage $name]
}

proc sum {netlist liberty key} {
    return [dict get [leakage::total [case $netlist] [case $liberty]] $key]
}

# KNOWN SUM
# Two inv_1 at 7.5 nW and one dfrtp_1 at 35 nW, over the Liberty's 2 V. The state-dependent
# leakage_power values (90 and 500 nW) stand before and after a cell_leakage_power and must not count.
test leakage-known-nw {2 x 7.5 + 35 = 50 nW} -body {
    format %.3f [sum small.v small.lib nw]
} -result 50.000

test leakage-known-ua {50 nW over 2 V is 0.025 uA} -body {
    format %.5f [sum small.v small.lib ua]
} -result 0.02500

test leakage-counts {three cells with devices, a tap and three fills at zero} -body {
    list [sum small.v small.lib cells] [sum small.v small.lib empty]
} -result {3 4}

test leakage-unit {the same Liberty in pW gives the same sum} -body {
    format %.3f [sum small.v picowatts.lib nw]
} -result 50.000

test leakage-instances {escaped names are instances too} -body {
    leakage::instances [case small.v]
} -result {sky130_fd_sc_hd__inv_1 2 sky130_fd_sc_hd__dfrtp_1 1 sky130_fd_sc_hd__tapvpwrvgnd_1 1 sky130_fd_sc_hd__fill_1 1 sky130_fd_sc_hd__fill_8 2}

# REFUSED INPUTS
test leakage-missing-cell {a master that the Liberty lacks is an error} -body {
    sum missing_cell.v small.lib nw
} -returnCodes error -match glob -result {sky130_fd_sc_hd__dfrtn_1 is not in *}

test leakage-missing-netlist {a netlist that is not there} -body {
    sum absent.v small.lib nw
} -returnCodes error -match glob -result {missing file *}

test leakage-missing-liberty {a Liberty that is not there} -body {
    sum small.v absent.lib nw
} -returnCodes error -match glob -result {missing file *}

test leakage-blank {an empty file} -body {
    sum blank.v small.lib nw
} -returnCodes error -match glob -result {*not one module}

test leakage-truncated {a netlist cut short} -body {
    sum truncated.v small.lib nw
} -returnCodes error -match glob -result {*not one module}

test leakage-no-semicolon {a statement that runs into the next} -body {
    sum no_semicolon.v small.lib nw
} -returnCodes error -match glob -result {*unreadable statement*}

test leakage-empty-module {a module with no instance} -body {
    sum empty.v small.lib nw
} -returnCodes error -match glob -result {*no cell instance}

test leakage-only-fill {fill and tap cells alone} -body {
    sum only_fill.v small.lib nw
} -returnCodes error -match glob -result {*no instance with devices}

test leakage-no-voltage {a Liberty without nom_voltage} -body {
    sum small.v no_voltage.lib nw
} -returnCodes error -match glob -result {*no nom_voltage}

test leakage-no-cell-leakage {a cell without cell_leakage_power} -body {
    sum small.v no_cell_leakage.lib nw
} -returnCodes error -match glob -result {*dfrtp_1 has no cell_leakage_power}

test leakage-script {the script prints both figures and exits 0} -body {
    exec tclsh [file join $here .. scripts logic_leakage.tcl] [case small.v] [case small.lib]
} -match glob -result {*logic_leakage_nw = 50.000*logic_leakage_ua = 0.02500}

test leakage-script-fails {the script exits 1 on a missing cell} -body {
    catch {exec tclsh [file join $here .. scripts logic_leakage.tcl] [case missing_cell.v] [case small.lib]}
} -result 1

cleanupTests
