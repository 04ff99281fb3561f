namespace eval periphery {}

# DRAWING HELPERS
# Shared by the three blocks. Lengths are in um.

# Rounded to the 5 nm grid
proc periphery::um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc periphery::exists {name} {
    return [expr {[cellname list exists $name] ne "0"}]
}

# The kit's SRAM library on Magic's search path holds cells named sense_amp and write_driver.
# Create the cell in memory first, so that load does not read the kit's.
proc periphery::open_cell {name} {
    if {![exists $name]} {
        cellname create $name
    }
    load $name
    snap internal
}

proc periphery::rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc periphery::pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# One generated finger, centred
# No guard ring and no gate contacts. The gate is taken out on poly to a track of its own.
proc periphery::mos {type name w l x y} {
    box 0um 0um 0um 0um
    set parameters [sky130::sky130_fd_pr__${type}_01v8_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters nf 1
    dict set parameters guard 0
    dict set parameters topc 0
    dict set parameters botc 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name {*}$parameters
    select cell $name
    set width [magic::i2u [box width]]
    set height [magic::i2u [box height]]
    move to [um [expr {$x - $width / 2.0}]] [um [expr {$y - $height / 2.0}]]
    select clear
    set offset [expr {$l / 2.0 + 0.145}]
    return [dict create x $x l $l left [expr {$x - $offset}] right [expr {$x + $offset}] \
        bottom [expr {$y - $w / 2.0}] top [expr {$y + $w / 2.0}]]
}

# Gate to a track
proc periphery::gate {device y {contact 1}} {
    set x [dict get $device x]
    set half [expr {[dict get $device l] / 2.0}]
    if {$y > [dict get $device top]} {
        set end [expr {[dict get $device top] + 0.05}]
    } else {
        set end [expr {[dict get $device bottom] - 0.05}]
    }
    rect poly [expr {$x - $half}] [expr {min($y, $end)}] [expr {$x + $half}] [expr {max($y, $end)}]
    if {$contact} {
        gate_contact $x $y [dict get $device l]
    }
}

# Dummy tied to a rail
proc periphery::dummy {device contact_y end_y} {
    gate $device $contact_y
    if {$end_y > [dict get $device top]} {
        set start [dict get $device bottom]
    } else {
        set start [dict get $device top]
    }
    rect metal1 [expr {[dict get $device left] - 0.115}] [expr {min($start, $end_y)}] \
        [expr {[dict get $device right] + 0.115}] [expr {max($start, $end_y)}]
}

proc periphery::gate_contact {x y {l 0.15}} {
    set half [expr {max(0.165, $l / 2.0)}]
    rect poly [expr {$x - $half}] [expr {$y - 0.165}] [expr {$x + $half}] [expr {$y + 0.165}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# Strip extension
proc periphery::strip {x from to} {
    rect metal1 [expr {$x - 0.115}] [expr {min($from, $to)}] [expr {$x + 0.115}] [expr {max($from, $to)}]
}

# VIAS
# The wider enclosure of via1 goes along the wire, given as h or v.
proc periphery::via1 {x y {lower v} {upper v}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    foreach layer {metal1 metal2} direction [list $lower $upper] {
        if {$direction eq "h"} {
            rect $layer [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        } else {
            rect $layer [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        }
    }
}

proc periphery::via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc periphery::via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# MIM CAPACITOR
# Turned a quarter, so that the bottom plate contact points down. The top plate centre lands at
# (x, y + 0.73) and the bottom plate spans y - 1.93 to y + 1.93.
proc periphery::capacitor {name x y} {
    box 0um 0um 0um 0um
    set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set parameters w 2
    dict set parameters l 2
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$parameters
    select cell $name
    rotate 90
    set width [magic::i2u [box width]]
    set height [magic::i2u [box height]]
    move to [um [expr {$x - $width / 2.0}]] [um [expr {$y - $height / 2.0}]]
    select clear
}

# RAILS
proc periphery::rail {net y {strap ""}} {
    set top [expr {$y + 0.24}]
    set bottom [expr {$y - 0.24}]
    rect metal1 0 $bottom $::pitch $top
    if {$net eq "VDD"} {
        set tap nsubdiff
        set contact nsubdiffcont
        if {$strap eq ""} {
            set strap $::vdd_x
        }
        rect nwell 0 [expr {$y - 0.39}] $::pitch [expr {$y + 0.39}]
    } else {
        set tap psubdiff
        set contact psubdiffcont
        if {$strap eq ""} {
            set strap $::vss_x
        }
    }
    rect $tap 0.4 [expr {$y - 0.205}] [expr {$::pitch - 0.4}] [expr {$y + 0.205}]
    rect $contact 0.52 [expr {$y - 0.085}] [expr {$::pitch - 0.52}] [expr {$y + 0.085}]
    rect locali 0.44 [expr {$y - 0.085}] [expr {$::pitch - 0.44}] [expr {$y + 0.085}]
    rect viali 0.52 [expr {$y - 0.085}] [expr {$::pitch - 0.52}] [expr {$y + 0.085}]
    via1 $strap $y
    via2 $strap $y
    via3 $strap $y
    rect metal3 [expr {$strap - 0.3}] $bottom [expr {$strap + 0.3}] $top
}

# Straps
proc periphery::straps {height} {
    foreach x [list $::vdd_x $::vss_x] {
        rect metal4 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] $height
    }
}

# Cell extent
proc periphery::boundary {height} {
    box 0um 0um [um $::pitch] [um $height]
    property FIXED_BBOX [box values]
}

# Bitline
proc periphery::bitline {x y1 y2} {
    rect metal2 [expr {$x - 0.07}] $y1 [expr {$x + 0.07}] $y2
}

# PERIPHERY
# Precharge on top, write driver below it, sense amplifier at the bottom, with the top edge at y = 0.

proc draw_periphery {} {
    foreach block {precharge write_driver sense_amp} {
        if {![periphery::exists $block]} {
            draw_$block
        }
    }
    periphery::open_cell periphery
    set top 0
    foreach block {precharge write_driver sense_amp} {
        box 0um 0um 0um 0um
        getcell $block
        set height [magic::i2u [box height]]
        set bottom($block) [expr {$top - $height}]
        move to 0um [periphery::um $bottom($block)]
        select clear
        set top $bottom($block)
    }

    # PINS
    # Each label sits on a copy of the block's metal, because the checks read labels in this cell only.
    set rbl_left [expr {$::rbl_x - 0.07}]
    set wbl_left [expr {$::wbl_x - 0.07}]
    set d_left [expr {$::pitch - 0.22}]
    foreach {name layer block x1 y1 x2 y2} [list \
        PRE_N metal1 precharge 0 1.55 0.3 1.85 \
        VDD metal1 precharge 0 3.56 0.3 4.04 \
        VSS metal1 precharge 0 0.7 0.3 1.18 \
        RBL metal2 precharge $rbl_left 4.6 [expr {$rbl_left + 0.14}] 4.9 \
        WBL metal2 precharge $wbl_left 4.6 [expr {$wbl_left + 0.14}] 4.9 \
        WEN metal1 write_driver 0 4.3 0.3 4.6 \
        SAE metal1 sense_amp 0 16.55 0.3 16.85 \
        VREF metal1 sense_amp 0 19.25 0.3 19.55 \
        D metal2 sense_amp $d_left 0 [expr {$d_left + 0.14}] 0.3 \
        Q metal2 sense_amp 2.65 0 2.85 0.3 \
    ] {
        set y $bottom($block)
        periphery::rect $layer $x1 [expr {$y + $y1}] $x2 [expr {$y + $y2}]
        periphery::pin $name $layer $x1 [expr {$y + $y1}] $x2 [expr {$y + $y2}]
    }
}
