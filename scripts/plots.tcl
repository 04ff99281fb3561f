# Usage: tclsh scripts/plots.tcl ?PLOT ...?
# Makes the datasheet's plots in doc/ from the record runs under build/records, through gnuplot.
# With no argument every plot is made. The data and gnuplot scripts are left in build/plots.

namespace eval plots {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable records [file join $root build records]
    variable work [file join $root build plots]
    variable corners {tt ss_cold ff_hot sf_cold fs_hot}

    # Liberty corner that stands for each macro corner in the logic's leakage. The kit has no
    # skewed Liberty, so a skewed corner takes the fast one nearest its temperature and supply.
    variable liberty {
        tt      tt_025C_1v80
        ss_cold ss_n40C_1v60
        ff_hot  ff_100C_1v95
        sf_cold ff_n40C_1v65
        fs_hot  ff_100C_1v95
    }
}

proc plots::slurp {path} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# READERS
# A wrdata table with one scale: a header of vector names, then rows of numbers. Returns a dict
# of each wanted name and its list of values, with the scale under "time".
proc plots::table {path wanted} {
    set lines [split [string trim [slurp $path]] \n]
    set header [lindex $lines 0]
    if {[lindex $header 0] ne "time"} {
        error "$path: no header"
    }
    set columns {}
    foreach name [concat time $wanted] {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "$path: no column $name"
        }
        lappend columns $name $index
    }
    set result [dict create]
    set count 0
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $header]} {
            error "$path: row [expr {$count + 2}] has [llength $line] values, not [llength $header]"
        }
        foreach {name index} $columns {
            set value [lindex $line $index]
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "$path: '$value' in column $name"
            }
            dict lappend result $name $value
        }
        incr count
    }
    if {$count < 2} {
        error "$path: fewer than two rows"
    }
    return $result
}

# Figures printed as "name = number" on lines of their own. A figure printed twice must repeat
# exactly, and every wanted figure must be there.
proc plots::figures {path wanted} {
    set found [dict create]
    foreach line [split [slurp $path] \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value] || $name ni $wanted} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "$path: $name = $value"
        }
        if {[dict exists $found $name] && [dict get $found $name] != $value} {
            error "$path: $name differs between lines"
        }
        dict set found $name $value
    }
    foreach name $wanted {
        if {![dict exists $found $name]} {
            error "$path: no $name"
        }
    }
    return $found
}

# The margin record: the final code, the bitlines of the 1 and the 0 at their strobes, and each
# of the 32 taps at those two strobes. Returns a dict with code, one, zero and taps, a list of
# {tap level_at_one level_at_zero}.
proc plots::margin_record {path} {
    set code {}
    set bitlines {}
    set taps [dict create]
    foreach line [split [slurp $path] \n] {
        set words [regexp -inline -all {\S+} $line]
        switch -- [lindex $words 0] {
            record_final_code {
                if {[llength $words] != 2 || ![string is integer -strict [lindex $words 1]]} {
                    error "$path: unreadable '$line'"
                }
                set code [lindex $words 1]
            }
            record_bitline {
                if {[llength $words] != 3} {
                    error "$path: unreadable '$line'"
                }
                set bitlines [lrange $words 1 2]
            }
            record_tap {
                if {[llength $words] != 4 || ![string is integer -strict [lindex $words 1]]} {
                    error "$path: unreadable '$line'"
                }
                dict set taps [lindex $words 1] [lrange $words 2 3]
            }
        }
    }
    if {$code eq "" || [llength $bitlines] != 2} {
        error "$path: no final code or bitlines"
    }
    set rows {}
    for {set tap 0} {$tap < 32} {incr tap} {
        if {![dict exists $taps $tap]} {
            error "$path: no tap $tap"
        }
        lappend rows [concat $tap [dict get $taps $tap]]
    }
    foreach value [concat $bitlines {*}$rows] {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "$path: '$value' is no number"
        }
    }
    if {$code < 0 || $code > 31} {
        error "$path: code $code out of range"
    }
    return [dict create code $code one [lindex $bitlines 0] zero [lindex $bitlines 1] taps $rows]
}

# Margin of each code in mV: VREF above the 1's bitline, the 0's bitline above VREF, and the
# weaker of the two.
proc plots::margins {record} {
    set rows {}
    foreach row [dict get $record taps] {
        lassign $row tap at_one at_zero
        set one [expr {1000.0 * ($at_one - [dict get $record one])}]
        set zero [expr {1000.0 * ([dict get $record zero] - $at_zero)}]
        lappend rows [list $tap $one $zero [expr {min($one, $zero)}]]
    }
    return $rows
}

# OUTPUT
proc plots::write_data {name rows} {
    variable work
    file mkdir $work
    set path [file join $work $name.dat]
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

proc plots::gnuplot {name script} {
    variable work
    variable root
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (make plots installs gnuplot-nox)"
    }
    set path [file join $work $name.gp]
    set channel [open $path w]
    puts $channel "set terminal pngcairo size 800,520 font 'sans,10'"
    puts $channel "set output '[file join $root doc $name.png]'"
    puts $channel $script
    close $channel
    exec gnuplot $path
}

# READ AT TT
proc plots::plot_read {} {
    variable records
    set path [file join $records read_tt spec read tt read_trace.txt]
    set wanted {v(clk) v(rwl3) v(rwl7) v(xcol.rbl) v(vref) v(sae_far) v(q) v(dout)}
    set data [table $path $wanted]
    set rows {}
    foreach index [lsearch -all [dict get $data time] *] {
        set row [expr {1e9 * [lindex [dict get $data time] $index]}]
        foreach name $wanted {
            lappend row [lindex [dict get $data $name] $index]
        }
        lappend rows $row
    }
    set data_path [write_data read_tt $rows]
    gnuplot read_tt [string map [list DATA $data_path] {
        set multiplot layout 3,1 margins 0.1,0.84,0.1,0.92 spacing 0,0.03
        set xrange [115:160]
        set format x ""
        set ylabel "V"
        set key outside right top
        set grid
        set title "Reads of a 1 (row 3) and a 0 (row 7) at tt, code 19 on REF"
        plot 'DATA' using 1:2 with lines lw 2 title "CLK", '' using 1:7 with lines lw 2 title "SAE", '' using 1:9 with lines lw 2 title "DOUT"
        unset title
        plot 'DATA' using 1:3 with lines lw 2 title "RWL3", '' using 1:4 with lines lw 2 title "RWL7"
        set format x "%g"
        set xlabel "time (ns)"
        set yrange [1.0:1.9]
        plot 'DATA' using 1:5 with lines lw 2 title "RBL", '' using 1:6 with lines lw 2 title "VREF"
        unset multiplot
    }]
}

# MARGIN AGAINST CODE
proc plots::plot_margin {} {
    variable records
    set record [margin_record [file join $records margin_tt spec margin tt run.log]]
    set data_path [write_data margin_code [margins $record]]
    set code [dict get $record code]
    gnuplot margin_code [string map [list DATA $data_path CODE $code] {
        set xlabel "code"
        set ylabel "margin at the strobe (mV)"
        set xrange [-0.5:31.5]
        set grid
        set key outside right top
        set title "Margin of one read of a 1 and a 0 against every tap, tt (final code CODE)"
        set arrow from CODE, graph 0 to CODE, graph 1 nohead dt 2 lw 2
        set label "calibrated code" at CODE, graph 0.05 offset 1,0
        plot 'DATA' using 1:2 with linespoints lw 2 title "VREF above the 1's RBL", \
             '' using 1:3 with linespoints lw 2 title "0's RBL above VREF", \
             100 with lines dt 3 lw 2 title "limit, 100 mV"
    }]
}

# HOLD
# Cell 0 holds 0 and cell 1 holds 1. The 1 is shown as its drop below VDD.
proc plots::plot_hold {} {
    variable records
    set sources {}
    foreach corner {tt ff_hot} {
        set path [file join $records hold_$corner spec hold ${corner}_hold_us_1000 hold_trace.txt]
        set data [table $path {v(vdd) v(xcol.xcell0_sn) v(xcol.xcell1_sn)}]
        set rows {}
        set last -1
        foreach time [dict get $data time] vdd [dict get $data v(vdd)] \
                zero [dict get $data v(xcol.xcell0_sn)] one [dict get $data v(xcol.xcell1_sn)] {
            # The plot starts at 1 us, after the writes, with a point every 1 us.
            if {$time < 1e-6 || $time - $last < 1e-6} {
                continue
            }
            set last $time
            lappend rows [list [expr {1e6 * $time}] [expr {1000.0 * $zero}] [expr {1000.0 * ($vdd - $one)}]]
        }
        lappend sources $corner [write_data hold_$corner $rows]
    }
    gnuplot hold [string map [list TT [dict get $sources tt] FF [dict get $sources ff_hot]] {
        set multiplot layout 2,1 margins 0.12,0.84,0.1,0.93 spacing 0,0.06
        set xrange [0:1000]
        set grid
        set key outside right top
        set title "Stored 0 and 1 without refresh, cells 0 and 1 of the extracted column"
        set ylabel "stored 0 (mV)"
        set format x ""
        plot 'TT' using 1:2 with lines lw 2 title "tt", 'FF' using 1:2 with lines lw 2 title "ff\\_hot"
        unset title
        set format x "%g"
        set xlabel "time (us), writes end at 0.34 us"
        set ylabel "VDD minus stored 1 (mV)"
        set arrow from 200, graph 0 to 200, graph 1 nohead dt 2
        plot 'TT' using 1:3 with lines lw 2 title "tt", 'FF' using 1:3 with lines lw 2 title "ff\\_hot"
        unset multiplot
    }]
}

# STANDBY
# The macro's current in each sleep and the logic's Liberty leakage at the corner.
proc plots::standby_figures {} {
    variable records
    variable corners
    variable liberty
    variable root
    uplevel #0 [list source [file join $root scripts logic_leakage.tcl]]
    set netlist [file join $root $::leakage::default_netlist]
    set rows {}
    foreach corner $corners {
        set log [file join $records standby_$corner spec standby $corner run.log]
        if {![file isfile $log]} {
            continue
        }
        set found [figures $log {standby_zeros_ua standby_ones_ua cells_zeros_ua cells_ones_ua fbvdd_zeros_v fbvdd_ones_v}]
        set library [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib \
                         sky130_fd_sc_hd__[dict get $liberty $corner].lib]
        set logic [dict get [::leakage::total $netlist $library] ua]
        lappend rows [list $corner [dict get $found standby_zeros_ua] [dict get $found standby_ones_ua] \
                          $logic [dict get $found cells_zeros_ua] [dict get $found cells_ones_ua] \
                          [dict get $found fbvdd_zeros_v] [dict get $found fbvdd_ones_v]]
    }
    if {[llength $rows] == 0} {
        error "no standby run under $records"
    }
    return $rows
}

proc plots::plot_standby {} {
    set rows {}
    foreach row [standby_figures] {
        lassign $row corner zeros ones logic
        lappend rows [list [string map {_ \\\\_} $corner] [expr {$zeros + $logic}] [expr {$ones + $logic}] $zeros $ones]
        puts [format "%-8s zeros %.4f ones %.4f logic %.5f uA" $corner $zeros $ones $logic]
    }
    set data_path [write_data standby $rows]
    gnuplot standby [string map [list DATA $data_path] {
        set style data histogram
        set style histogram clustered gap 1
        set style fill solid 0.8 border -1
        set logscale y
        set yrange [0.0001:5]
        set ylabel "standby current (uA)"
        set grid y
        set key outside right top
        set title "Standby with the clock stopped, macro plus the logic's Liberty leakage"
        plot 'DATA' using 2:xtic(1) title "all zeros", '' using 3 title "ones", 2 with lines dt 2 lw 2 title "limit, 2 uA (ff\\_hot)"
    }]
}

# SHMOO
# Rows of the shmoo record: supply, temperature, clock in MHz, pass (1 or 0), access in ns,
# READY's cycles, the code and the bits read right. The plot takes the first five.
proc plots::shmoo_rows {path} {
    set rows {}
    foreach line [split [slurp $path] \n] {
        if {![regexp {^shmoo\s} $line]} {
            continue
        }
        set words [regexp -inline -all {\S+} $line]
        if {[llength $words] != 9} {
            error "$path: unreadable '$line'"
        }
        foreach value [lrange $words 1 end] {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "$path: unreadable '$line'"
            }
        }
        if {[lindex $words 4] ni {0 1}} {
            error "$path: pass must be 0 or 1 in '$line'"
        }
        lappend rows [lrange $words 1 5]
    }
    if {[llength $rows] == 0} {
        error "$path: no shmoo rows"
    }
    return $rows
}

proc plots::plot_shmoo {} {
    variable records
    set rows [shmoo_rows [file join $records shmoo shmoo.log]]
    set points [lsort -unique [lmap row $rows {lrange $row 0 1}]]
    set data {}
    foreach row $rows {
        lassign $row vdd temp mhz pass access
        set index [lsearch -exact $points [list $vdd $temp]]
        lappend data [list $index $mhz $pass "\"[format %.2f $vdd] V, $temp C\""]
    }
    set data_path [write_data shmoo $data]
    gnuplot shmoo [string map [list DATA $data_path] {
        set xlabel "clock (MHz)"
        set grid
        set key outside right
        set xrange [0:320]
        set yrange [-0.5:*]
        set offsets 0,0,0.5,0.5
        set title "Model shmoo at tt: calibration, checkerboard and inverse"
        plot 'DATA' using 2:($3 == 1 ? $1 : 1/0):ytic(4) with points pt 7 ps 2 lc rgb "forest-green" title "passes", \
             'DATA' using 2:($3 == 0 ? $1 : 1/0) with points pt 2 ps 2 lw 2 lc rgb "red" title "fails"
    }]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set all {read margin hold standby shmoo}
    set chosen $argv
    if {[llength $chosen] == 0} {
        set chosen $all
    }
    set failed 0
    foreach plot $chosen {
        if {$plot ni $all} {
            puts stderr "plots: no plot $plot (one of $all)"
            exit 2
        }
        if {[catch {plots::plot_$plot} message]} {
            puts stderr "plots: $plot: $message"
            set failed 1
        } else {
            puts "plots: $plot made"
        }
    }
    exit $failed
}
