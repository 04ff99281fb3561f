# Usage: tclsh scripts/record_decks.tcl OUT_DIR
# Writes OUT_DIR/arbor_hold.toml, a copy of the sign-off configuration whose read, margin and hold
# benches run copies of their decks that also write the waveforms of the plots, and
# OUT_DIR/noise/arbor_hold.toml, a copy without the [spice] options, which adds the amplifier's
# noise deck. The copies keep every row, so each run prints the figures that CI prints.

namespace eval records {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Extra nodes each copied deck saves, and what it writes after its own measures
    variable extra {
        read {
            saves {v(rwl3) v(rwl7)}
            control {
                set wr_singlescale
                set wr_vecnames
                wrdata read_trace.txt v(clk) v(rwl3) v(rwl7) v(xcol.rbl) v(vref) v(sae_far) v(q) v(dout)
            }
        }
        margin {
            saves {}
            control {
                * Taps at the strobes of the 1 and the 0 read at the final code
                echo record_final_code $&code
                echo record_bitline $&rbl_cal1_xrep $&rbl_cal0_xrep
                let tap = 0
                while tap lt 32
                  meas tran tap_one_$&tap find v(tap$&tap) at=$&at_cal1
                  meas tran tap_zero_$&tap find v(tap$&tap) at=$&at_cal0
                  let one_level = tap_one_$&tap
                  let zero_level = tap_zero_$&tap
                  echo record_tap $&tap $&one_level $&zero_level
                  let tap = tap + 1
                end
            }
        }
        hold {
            saves {}
            control {
                set wr_singlescale
                set wr_vecnames
                wrdata hold_trace.txt v(vdd) v(xcol.xcell0.sn) v(xcol.xcell1.sn) v(xcol.xcell2.sn) v(xcol.xcell3.sn) v(xcol.xcell4.sn) v(xcol.xcell5.sn) v(xcol.xcell6.sn) v(xcol.xcell7.sn) v(xcol.xcell8.sn) v(xcol.xcell9.sn) v(xcol.xcell10.sn) v(xcol.xcell11.sn) v(xcol.xcell12.sn) v(xcol.xcell13.sn) v(xcol.xcell14.sn) v(xcol.xcell15.sn)
            }
        }
    }
}

proc records::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc records::spill {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# DECK COPY
# Includes are made relative to the copy's folder (UP leads from it to the project's root), the
# extra saves go in ahead of the first control block and the extra control block after the
# measures, before .end.
proc records::copy_deck {source up saves control} {
    set out {}
    set saved 0
    set ended 0
    foreach line [split [slurp $source] \n] {
        if {[regexp -nocase {^\.include\s+\.\./(\S+)$} $line -> path]} {
            set line ".include $up$path"
        } elseif {[regexp -nocase {^\.include\s+(\S+)$} $line -> path]} {
            set line ".include ${up}benches/$path"
        } elseif {[regexp -nocase {^\.control\s*$} $line] && !$saved} {
            if {$saves ne ""} {
                lappend out ".save $saves"
            }
            set saved 1
        } elseif {[regexp -nocase {^\.end\s*$} $line]} {
            lappend out .control
            foreach step [split [string trim $control] \n] {
                lappend out [string trim $step]
            }
            lappend out .endc {}
            set ended 1
        }
        lappend out $line
    }
    if {!$saved || !$ended} {
        error "$source: no .control or no .end"
    }
    return [join $out \n]
}

proc records::deck {bench deck_dir} {
    variable root
    variable extra
    set up [string repeat ../ [llength [file split [string range $deck_dir [string length $root]+1 end]]]]
    set text [copy_deck [file join $root benches $bench.sp] $up \
                  [dict get $extra $bench saves] [dict get $extra $bench control]]
    spill [file join $deck_dir $bench.sp] $text
}

# CONFIGURATION COPIES
proc records::config {out_dir} {
    variable root
    variable extra
    set text [slurp [file join $root signoff arbor_hold.toml]]
    set deck_dir [file join $out_dir decks]
    set relative [string range $deck_dir [string length $root]+1 end]
    foreach bench [dict keys $extra] {
        deck $bench $deck_dir
        if {[regsub "deck = \"benches/$bench.sp\"" $text "deck = \"$relative/$bench.sp\"" text] != 1} {
            error "signoff/arbor_hold.toml: no deck for $bench"
        }
    }
    spill [file join $out_dir arbor_hold.toml] $text

    # KLU breaks .noise, so the noise deck runs without the configuration's options.
    set text [slurp [file join $root signoff arbor_hold.toml]]
    if {[regsub {\n\[spice\]\noptions = "[^"]*"\n} $text "\n" text] != 1} {
        error "signoff/arbor_hold.toml: no \[spice\] options"
    }
    append text "\n\[\[bench\]\]\nname = \"sense_noise\"\ndeck = \"benches/records/sense_noise.sp\"\n"
    spill [file join $out_dir noise arbor_hold.toml] $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/record_decks.tcl OUT_DIR"
        exit 2
    }
    if {[catch {records::config [file normalize [lindex $argv 0]]} message]} {
        puts stderr "record_decks: $message"
        exit 1
    }
}
