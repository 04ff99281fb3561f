# Usage: tclsh scripts/model_records.tcl shmoo OUT_DIR PARAMS_RUN ...
#        tclsh scripts/model_records.tcl offsets OUT_DIR PARAMS_RUN
# Records made with the real-number model. PARAMS_RUN is the --out folder of one model bench
# run, which holds the parameter package; its name ends in _VDD_TEMP for the shmoo.

namespace eval model_records {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable clocks_mhz {25 50 75 100 150 200 250 300}
    variable draws 1000
    variable seed 1
}

proc model_records::slurp {path} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc model_records::number {value} {
    return [expr {[string is double -strict $value] && ![string match -nocase *n* $value]}]
}

# READERS
# "name = number" lines of a simulation's output; every wanted name must be there once.
proc model_records::figures {text wanted} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value] || $name ni $wanted} {
            continue
        }
        if {![number $value]} {
            error "$name = $value"
        }
        if {[dict exists $found $name]} {
            error "$name printed twice"
        }
        dict set found $name $value
    }
    foreach name $wanted {
        if {![dict exists $found $name]} {
            error "no $name"
        }
    }
    return $found
}

# The draws of the offset bench: a list of dicts, one a draw, with refused 0 or 1.
proc model_records::draws {text} {
    set result {}
    foreach line [split $text \n] {
        set words [regexp -inline -all {\S+} $line]
        switch -- [lindex $words 0] {
            draw {
                if {[llength $words] != 9} {
                    error "unreadable '$line'"
                }
                set keys {index offset code trip_one trip_zero one_margin zero_margin ready_cycles}
            }
            refused {
                if {[llength $words] != 5} {
                    error "unreadable '$line'"
                }
                set keys {index offset trip_one trip_zero}
            }
            default {
                continue
            }
        }
        set entry [dict create refused [expr {[lindex $words 0] eq "refused"}]]
        foreach key $keys value [lrange $words 1 end] {
            if {![number $value]} {
                error "unreadable '$line'"
            }
            dict set entry $key $value
        }
        lappend result $entry
    }
    if {[llength $result] == 0} {
        error "no draws"
    }
    return $result
}

# SUMMARY
# Counts, the code, trip and READY histograms, and the worst and median margin on each side in
# codes.
proc model_records::summary {entries} {
    set refused 0
    set codes [dict create]
    set cycles [dict create]
    set worst_one {}
    set worst_zero {}
    set all_one {}
    set all_zero {}
    set trips_one [dict create]
    set trips_zero [dict create]
    foreach entry $entries {
        dict incr trips_one [dict get $entry trip_one]
        dict incr trips_zero [dict get $entry trip_zero]
        if {[dict get $entry refused]} {
            incr refused
            continue
        }
        dict incr codes [dict get $entry code]
        dict incr cycles [dict get $entry ready_cycles]
        foreach side {one zero} {
            set value [dict get $entry ${side}_margin]
            lappend all_$side $value
            if {[set worst_$side] eq "" || $value < [set worst_$side]} {
                set worst_$side $value
            }
        }
    }
    return [dict create draws [llength $entries] refused $refused \
                codes [lsort -integer -stride 2 -index 0 $codes] \
                cycles [lsort -integer -stride 2 -index 0 $cycles] \
                trips_one [lsort -integer -stride 2 -index 0 $trips_one] \
                trips_zero [lsort -integer -stride 2 -index 0 $trips_zero] \
                worst_one $worst_one worst_zero $worst_zero \
                median_one [median $all_one] median_zero [median $all_zero]]
}

proc model_records::median {values} {
    if {[llength $values] == 0} {
        return {}
    }
    set sorted [lsort -real $values]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

proc model_records::histogram {pairs} {
    return [join [lmap {value count} $pairs {format "%s:%s" $value $count}] " "]
}

# SIMULATION
proc model_records::package {run} {
    set found [glob -nocomplain -directory $run -join spec model * arbor_hold_params.sv]
    if {[llength $found] != 1} {
        error "$run: [llength $found] parameter packages, not one"
    }
    return [lindex $found 0]
}

proc model_records::compile {package bench output} {
    variable root
    exec iverilog -g2012 -o $output $package [file join $root model arbor_hold.sv] \
        [file join $root rtl calibration.sv] [file join $root tb $bench.sv] 2>@1
}

proc model_records::simulate {compiled args} {
    if {[catch {exec vvp -n $compiled {*}$args 2>@1} text]} {
        error "vvp $compiled failed: $text"
    }
    if {[regexp -nocase {fatal|error} $text]} {
        error "vvp $compiled: $text"
    }
    return $text
}

proc model_records::spill {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# SHMOO
proc model_records::shmoo {out runs} {
    variable clocks_mhz
    file mkdir $out
    set lines {}
    set failures 0
    foreach run $runs {
        if {![regexp {_(-?[0-9.]+)_(-?[0-9.]+)$} [file tail $run] -> vdd temp]} {
            error "$run: the folder's name does not end in _VDD_TEMP"
        }
        set package [package $run]
        lappend lines "# $vdd V, $temp C, $package"
        set compiled [file join $out shmoo_${vdd}_$temp.vvp]
        compile $package shmoo $compiled
        foreach mhz $clocks_mhz {
            set text [simulate $compiled +period_ns=[expr {1000.0 / $mhz}]]
            set found [figures $text {ready_cycles code bits_correct access_ns pass}]
            lappend lines [format "shmoo %s %s %s %d %.3f %d %d %d" $vdd $temp $mhz \
                [dict get $found pass] [dict get $found access_ns] [dict get $found ready_cycles] \
                [dict get $found code] [dict get $found bits_correct]]
            if {![dict get $found pass]} {
                incr failures
            }
        }
    }
    spill [file join $out shmoo.log] "[join $lines \n]\n"
    puts [join $lines \n]
    puts "shmoo_failures = $failures"
}

# OFFSET DRAWS
proc model_records::offsets {out run} {
    variable draws
    variable seed
    file mkdir $out
    set compiled [file join $out offset_draws.vvp]
    compile [package $run] offset_draws $compiled
    set text [simulate $compiled +draws=$draws +seed=$seed]
    spill [file join $out offset_draws.log] $text
    set found [figures $text {offset_sigma_v tap_step_v}]
    set entries [draws $text]
    if {[llength $entries] != $draws} {
        error "[llength $entries] draws, not $draws"
    }
    set result [summary $entries]
    set step_mv [expr {1000.0 * [dict get $found tap_step_v]}]
    set lines [list "draws = [dict get $result draws]" "seed = $seed" \
        [format "offset_sigma_mv = %.3f" [expr {1000.0 * [dict get $found offset_sigma_v]}]] \
        [format "tap_step_mv = %.3f" $step_mv] \
        "refused = [dict get $result refused]" \
        "codes (code:draws) [histogram [dict get $result codes]]" \
        "trips_one (code:draws) [histogram [dict get $result trips_one]]" \
        "trips_zero (code:draws) [histogram [dict get $result trips_zero]]" \
        "ready_cycles (cycles:draws) [histogram [dict get $result cycles]]"]
    foreach side {one zero} {
        foreach measure {worst median} {
            set value [dict get $result ${measure}_$side]
            if {$value ne ""} {
                lappend lines "${measure}_${side}_codes = $value" \
                    [format "${measure}_${side}_mv = %.1f" [expr {$value * $step_mv}]]
            }
        }
    }
    spill [file join $out summary.txt] "[join $lines \n]\n"
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set command [lindex $argv 0]
    set out [lindex $argv 1]
    set runs [lrange $argv 2 end]
    if {$command ni {shmoo offsets} || $out eq "" || [llength $runs] == 0
        || ($command eq "offsets" && [llength $runs] != 1)} {
        puts stderr "usage: tclsh scripts/model_records.tcl shmoo OUT_DIR PARAMS_RUN ...\n       tclsh scripts/model_records.tcl offsets OUT_DIR PARAMS_RUN"
        exit 2
    }
    if {$command eq "offsets"} {
        set runs [lindex $runs 0]
    }
    if {[catch {model_records::$command $out $runs} message]} {
        puts stderr "model_records: $message"
        exit 1
    }
}
