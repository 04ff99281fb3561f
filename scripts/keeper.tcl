# Keeper margin of a stored 1, from the mismatch draws of the keeper bench.

namespace eval keeper {
    namespace export figures
}

# DRAWS
# A header line, then one line a cell: keeper and leakage in amperes, both above zero.
proc keeper::read_draws {path} {
    if {![file exists $path]} {
        error "no such file $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "keeper_a leak_a"} {
        error "$path does not start with the header keeper_a leak_a"
    }
    set draws {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 2} {
            error "line \"$line\" does not hold a keeper and a leakage"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "$value is not a number"
            }
            if {$value <= 0} {
                error "current $value is not above zero"
            }
        }
        lappend draws $line
    }
    if {[llength $draws] < 3} {
        error "$path holds [llength $draws] draws, too few for a spread"
    }
    return $draws
}

# STATISTICS
proc keeper::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}]
}

# Sample standard deviation
proc keeper::spread {values} {
    set count [llength $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($squares / ($count - 1))}]
}

# FIGURES
# The margin in sigmas is the log of the median ratio over the spread of the log of the ratio.
proc keeper::figures {path} {
    set keepers {}
    set leaks {}
    set ratios {}
    set logs {}
    foreach draw [read_draws $path] {
        lassign $draw keeper leak
        lappend keepers $keeper
        lappend leaks $leak
        lappend ratios [expr {$keeper / $leak}]
        lappend logs [expr {log($keeper / $leak)}]
    }
    set spread [spread $logs]
    if {$spread <= 0} {
        error "the draws do not spread, so no margin in sigmas can be given"
    }
    set ratio [median $ratios]
    return [dict create \
        keeper_pa [expr {[median $keepers] * 1e12}] \
        leak_pa [expr {[median $leaks] * 1e12}] \
        keeper_ratio $ratio \
        keeper_log_spread $spread \
        keeper_sigmas [expr {log($ratio) / $spread}] \
        keeper_draws [llength $logs]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh keeper.tcl keeper.txt"
        exit 2
    }
    if {[catch {keeper::figures [lindex $argv 0]} figures]} {
        puts stderr "keeper: $figures"
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = [format %.6g $value]"
    }
}
