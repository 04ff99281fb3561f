# Usage: tclsh scripts/model_bench.tcl
#        tclsh scripts/model_bench.tcl install CONFIG CORNER OUT DESTINATION
# Prints access_model_ns, access_transistor_ns and access_error_pct, the same for the committed
# package of the corner (access_committed_ns, committed_error_pct), and each model parameter as
# param_NAME.

namespace eval model_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Leaf decks in the order they run. Each names the figures it must print.
    variable decks {
        control {precharge_off_ns rwl_fall_ns sae_rise_ns}
        cell {read_current_ua row_delay_ns}
        bitline {bitline_cap_ff}
        sample {sample_v late_ps}
        sense {sense_delay_ns sense_slow_ns sense_delay_dv_v sense_slow_dv_v output_rise_ns output_fall_ns}
        ladder {tap_bottom_v tap_top_v selector_tau_ns}
        write {write0_v write1_v}
        hold {hold0_100us_v hold0_200us_v hold1_100us_v hold1_200us_v}
        standby {standby_ones_ua standby_zeros_ua}
    }
    variable offset_seeds {11 12 13 14 15 16 17 18}
}

# A plain finite number: Tcl takes nan and inf as doubles too.
proc model_bench::is_number {value} {
    return [expr {[string is double -strict $value] && ![string match -nocase *n* $value]}]
}

# FIGURES
# Every "name = number" line of a log. A line that names a wanted figure with anything but a
# plain number is an error, as is a wanted figure that never appears.
proc model_bench::figures {text wanted} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value]} {
            continue
        }
        if {$name ni $wanted} {
            continue
        }
        if {![is_number $value]} {
            error "$name is not a number: [string trim $line]"
        }
        if {[dict exists $found $name] && [dict get $found $name] != $value} {
            error "$name printed twice with different values"
        }
        dict set found $name $value
    }
    foreach name $wanted {
        if {![dict exists $found $name]} {
            error "no figure $name"
        }
    }
    return $found
}

# ARITHMETIC
proc model_bench::error_pct {model transistor} {
    if {![is_number $model] || ![is_number $transistor]} {
        error "access times must be numbers: model $model, transistor $transistor"
    }
    if {$transistor <= 0 || $model <= 0} {
        error "access times must be positive: model $model, transistor $transistor"
    }
    return [expr {100.0 * abs($model - $transistor) / $transistor}]
}

# The slower of the reads of a 1 and a 0, as the read bench takes it.
proc model_bench::slower {one zero} {
    if {![is_number $one] || ![is_number $zero]} {
        error "access times must be numbers: $one and $zero"
    }
    return [expr {$one > $zero ? $one : $zero}]
}

# The sample standard deviation of at least two values.
proc model_bench::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a spread needs two values at least, got $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean)**2}]
    }
    return [expr {sqrt($squares / ($count - 1))}]
}

# Regeneration time constant from two decisions at different inputs.
proc model_bench::sense_tau {fast_ns fast_v slow_ns slow_v} {
    if {$fast_v <= $slow_v || $slow_v <= 0} {
        error "sense inputs must fall from the fast decision to the slow: $fast_v, $slow_v"
    }
    if {$slow_ns <= $fast_ns} {
        error "the smaller input decided no later: $fast_ns ns at $fast_v V, $slow_ns ns at $slow_v V"
    }
    return [expr {($slow_ns - $fast_ns) / log($fast_v / $slow_v)}]
}

# Level and time constant of a stored node from its written level and two later levels an
# equal interval apart. A node that moves less than 0.1 mV in both intervals, or that does not
# slow down as one pole would, is taken to rest at its last level.
proc model_bench::settling {written first second interval} {
    foreach value [list $written $first $second $interval] {
        if {![is_number $value]} {
            error "hold levels must be numbers: $written $first $second $interval"
        }
    }
    set early [expr {$first - $written}]
    set late [expr {$second - $first}]
    if {abs($early) < 1e-4 && abs($late) < 1e-4} {
        return [list $second $interval]
    }
    set ratio [expr {$late / $early}]
    if {$ratio <= 0 || $ratio >= 1} {
        return [list $second $interval]
    }
    set tau [expr {-$interval / log($ratio)}]
    return [list [expr {$written + $early / (1 - $ratio)}] $tau]
}

# FILES
proc model_bench::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc model_bench::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# WRAPPER DECKS
# A deck's title line stays first, the header and the netlist follow, and every relative
# .include is made absolute. A spice/ file is copied without its own .include lines, since the
# netlist holds the leaf cells and the extracted column. Magic flattens the column, so a node
# two levels inside a column instance (xcol.xcell0.sn) is renamed as it extracts (xcol.xcell0_sn),
# in the deck and in the measurement files that it includes.
proc model_bench::flatten_column_nodes {lines {instances {}}} {
    set current {}
    foreach line $lines {
        if {[regexp -nocase {^\s*(x\w+)\s} $line -> instance]} {
            set current [string tolower $instance]
        } elseif {![regexp {^\s*\+} $line]} {
            set current {}
        }
        if {$current ne {} && [regexp -nocase {\scolumn\s*$} $line]} {
            lappend instances $current
        }
    }

    set renamed {}
    foreach line $lines {
        foreach instance $instances {
            regsub -all -nocase "\\m($instance)\\.(\\w+)\\.(\\w+)" $line {\1.\2_\3} line
        }
        lappend renamed $line
    }
    return [list $renamed $instances]
}

proc model_bench::wrap {deck header netlist folder {extra {}}} {
    variable root
    set lines [split [read_file $deck] \n]
    set body [list [lindex $lines 0] ".include $header" ".include $netlist"]
    foreach line $extra {
        lappend body $line
    }
    set here [file dirname [file normalize $deck]]
    lassign [flatten_column_nodes [lrange $lines 1 end]] renamed instances
    foreach line $renamed {
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> path]} {
            set path [file normalize [file join $here $path]]
            set copy [file join $folder "[file tail [file dirname $path]]_[file tail $path]"]
            set kept {}
            if {[file tail [file dirname $path]] eq "spice" && [file dirname [file dirname $path]] eq $root} {
                foreach part [split [read_file $path] \n] {
                    if {![regexp -nocase {^\s*\.include\s} $part]} {
                        lappend kept $part
                    }
                }
            } else {
                set kept [lindex [flatten_column_nodes [split [read_file $path] \n] $instances] 0]
            }
            write_file $copy [join $kept \n]
            set line ".include $copy"
        }
        lappend body $line
    }
    return [join $body \n]
}

# One ngspice run in the run folder. A non-zero exit, an error line or a missing figure fails.
proc model_bench::simulate {name deck wanted {extra {}}} {
    set folder $::env(SIGNOFF_DIR)
    set path [file join $folder $name.sp]
    write_file $path [wrap $deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $folder $extra]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here
    set log [read_file [file join $folder $name.log]]
    if {$status} {
        error "ngspice failed on $name: $message"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|failed!|no such vector|timestep too small} $line]} {
            error "$name: [string trim $line]"
        }
    }
    return [figures $log $wanted]
}

# The header with the kit's mismatch switched on and another seed.
proc model_bench::seeded_header {header seed} {
    if {[regsub -line {^\.param MC_MM_SWITCH=.*$} $header ".param MC_MM_SWITCH=1" text] != 1
            || [regsub -line {seed=\d+} $text "seed=$seed" text] != 1} {
        error "the header sets no single mismatch switch and seed to change"
    }
    return $text
}

# PARAMETER PACKAGE
proc model_bench::package_text {parameters corner} {
    set text "// Generated by scripts/model_bench.tcl from its block decks at $corner.\n"
    append text "package arbor_hold_params;\n"
    foreach {name value} $parameters {
        append text [format "  localparam real %-22s = %.6g;\n" $name $value]
    }
    append text "endpackage\n"
    return $text
}

# The package of a corner that make model-params wrote and the logic bench reads.
proc model_bench::committed_package {root corner} {
    set path [file join $root model params $corner.sv]
    if {![file exists $path]} {
        error "no committed parameter package for $corner: $path"
    }
    return $path
}

# MODEL READ
proc model_bench::model_read {package {name model_read}} {
    variable root
    set folder $::env(SIGNOFF_DIR)
    set compiled [file join $folder $name.vvp]
    exec iverilog -g2012 -o $compiled $package [file join $root model arbor_hold.sv] \
        [file join $root rtl calibration.sv] [file join $root benches model read.sv] 2>@1
    set status [catch {exec vvp -n $compiled > [file join $folder $name.log] 2>@1} message]
    set log [read_file [file join $folder $name.log]]
    if {$status || [regexp -nocase {fatal|error} $log]} {
        error "model read failed: [string trim $log]"
    }
    return [figures $log {access1_ns access0_ns}]
}

proc model_bench::run {} {
    variable root
    variable decks
    variable offset_seeds
    set folder $::env(SIGNOFF_DIR)

    # ngspice takes its start-up file (one thread, the kit's compatibility mode) from signoff.
    if {![info exists ::env(SPICE_USERINIT_DIR)] || ![file exists [file join $::env(SPICE_USERINIT_DIR) .spiceinit]]} {
        error "no .spiceinit from signoff in SPICE_USERINIT_DIR"
    }

    # BLOCK DECKS
    set results [dict create]
    foreach {name wanted} $decks {
        set extra {}
        if {$name eq "sample"} {
            set window [expr {[dict get $results sae_rise_ns] - [dict get $results rwl_fall_ns]}]
            set extra [list ".param window_ns=$window row_delay_ns=[dict get $results row_delay_ns]"]
        }
        if {$name eq "hold"} {
            set extra [list ".param write0_v=[dict get $results write0_v] write1_v=[dict get $results write1_v]"]
        }
        set results [dict merge $results [simulate $name [file join $root benches model $name.sp] $wanted $extra]]
    }

    # The sampling deck's strobe must land within 20 ps of the control deck's.
    if {abs([dict get $results late_ps]) > 20} {
        error "the sampling deck strobed [dict get $results late_ps] ps away from its window"
    }

    # OFFSET SPREAD
    # The kit's mismatch is switched on in a copy of the header, one fixed seed a run.
    set header [read_file $::env(SIGNOFF_HEADER)]
    set offsets {}
    foreach seed $offset_seeds {
        set seeded [file join $folder header_seed$seed.spice]
        write_file $seeded [seeded_header $header $seed]
        set saved $::env(SIGNOFF_HEADER)
        set ::env(SIGNOFF_HEADER) $seeded
        set figure [simulate offset_seed$seed [file join $root benches model offset.sp] {offset_mv}]
        set ::env(SIGNOFF_HEADER) $saved
        lappend offsets [dict get $figure offset_mv]
    }

    # PARAMETERS
    set tau [sense_tau [dict get $results sense_delay_ns] [dict get $results sense_delay_dv_v] \
        [dict get $results sense_slow_ns] [dict get $results sense_slow_dv_v]]
    set hold0 [settling [dict get $results write0_v] [dict get $results hold0_100us_v] \
        [dict get $results hold0_200us_v] 100.0]
    set hold1 [settling [dict get $results write1_v] [dict get $results hold1_100us_v] \
        [dict get $results hold1_200us_v] 100.0]
    set parameters [list \
        vdd_v $::env(SIGNOFF_VDD) \
        precharge_off_ns [dict get $results precharge_off_ns] \
        rwl_fall_ns [dict get $results rwl_fall_ns] \
        sae_rise_ns [dict get $results sae_rise_ns] \
        read_current_a [expr {[dict get $results read_current_ua] * 1e-6}] \
        bitline_cap_f [expr {[dict get $results bitline_cap_ff] * 1e-15}] \
        sample_floor_v [dict get $results sample_v] \
        sense_delay_ns [dict get $results sense_delay_ns] \
        sense_delay_dv_v [dict get $results sense_delay_dv_v] \
        sense_tau_ns $tau \
        offset_sigma_v [expr {[spread $offsets] * 1e-3}] \
        output_rise_ns [dict get $results output_rise_ns] \
        output_fall_ns [dict get $results output_fall_ns] \
        tap_bottom_v [dict get $results tap_bottom_v] \
        tap_top_v [dict get $results tap_top_v] \
        selector_tau_ns [dict get $results selector_tau_ns] \
        write0_v [dict get $results write0_v] \
        write1_v [dict get $results write1_v] \
        hold0_v [lindex $hold0 0] \
        hold0_tau_us [lindex $hold0 1] \
        hold1_v [lindex $hold1 0] \
        hold1_tau_us [lindex $hold1 1] \
        standby_ones_ua [dict get $results standby_ones_ua] \
        standby_zeros_ua [dict get $results standby_zeros_ua]]
    # The package takes its final name only once every read below has run, so that a run that
    # stopped early leaves nothing for install to copy.
    set package [file join $folder trial_params.sv]
    write_file $package [package_text $parameters $::env(SIGNOFF_CORNER)]

    # MODEL AGAINST TRANSISTORS
    set read [model_read $package]
    set model [slower [dict get $read access1_ns] [dict get $read access0_ns]]
    set transistor [dict get [simulate read [file join $root benches read.sp] {access_ns}] access_ns]

    # The committed package is held to the same transistor read, so that a package made before a
    # change of the circuit or of its simulated views fails here.
    set read [model_read [committed_package $root $::env(SIGNOFF_CORNER)] committed_read]
    set committed [slower [dict get $read access1_ns] [dict get $read access0_ns]]

    foreach {name value} $parameters {
        puts "param_$name = $value"
    }
    puts "access_model_ns = $model"
    puts "access_transistor_ns = $transistor"
    puts "access_error_pct = [error_pct $model $transistor]"
    puts "access_committed_ns = $committed"
    puts "committed_error_pct = [error_pct $committed $transistor]"
    file rename -force $package [file join $folder arbor_hold_params.sv]
}

# INSTALL
# Copies a run's package to model/params, with a first line that names the command and the run.
proc model_bench::install {config corner out destination} {
    set folder [file join $out spec model $corner]
    set lines [split [read_file [file join $folder arbor_hold_params.sv]] \n]
    if {![string match "*package arbor_hold_params;*" [join $lines \n]]} {
        error "$folder holds no parameter package"
    }
    set first "// Generated by make model-params with 'signoff sim $config model --corner $corner --out $out', from the run folder $folder."
    write_file $destination [join [concat [list $first] [lrange $lines 1 end]] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "install"} {
        if {[llength $argv] != 5} {
            puts stderr "usage: tclsh scripts/model_bench.tcl install CONFIG CORNER OUT DESTINATION"
            exit 2
        }
        if {[catch {model_bench::install {*}[lrange $argv 1 end]} message]} {
            puts stderr "model bench: $message"
            exit 1
        }
    } elseif {[catch {model_bench::run} message]} {
        puts stderr "model bench: $message"
        exit 1
    }
}
