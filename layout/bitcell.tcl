# TILE
proc draw_bitcell {} {
    set width $::pitch
    set height 6.85   ;# all but bitlines and straps 0.75 inside both edges, so any tile edge can end the stack

    set rect {{layer x1 y1 x2 y2} {
        box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        paint $layer
    }}
    set square {{layer x y size} {
        set half [expr {$size / 2.0}]
        box [format %.3fum [expr {$x - $half}]] [format %.3fum [expr {$y - $half}]] \
            [format %.3fum [expr {$x + $half}]] [format %.3fum [expr {$y + $half}]]
        paint $layer
    }}
    set device {{type name x y args} {
        box 0um 0um 0um 0um
        set parameters [sky130::${type}_defaults]
        dict set parameters guard 0
        foreach {key value} $args {
            dict set parameters $key $value
        }
        magic::gencell sky130::$type $name {*}$parameters

        # The generator places a device by its bounding box, so it is placed again by its origin.
        set master [instance list celldef $name]
        select cell $name
        delete
        getcell $master child 0 0 parent [format %.3fum $x] [format %.3fum $y]
        identify $name
        select clear
    }}
    set via1 {{x y} {
        upvar 1 square square
        apply $square metal1 $x $y 0.32
        apply $square via1 $x $y 0.26
        apply $square metal2 $x $y 0.32
    }}
    set via2 {{x y} {
        upvar 1 square square
        apply $square metal2 $x $y 0.37
        apply $square via2 $x $y 0.28
    }}
    set port {{name index layer x1 y1 x2 y2} {
        box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        label $name c $layer
        port make $index
    }}

    cellname create bitcell
    load bitcell

    # WELL AND TAPS
    apply $rect nwell 0 2.35 $width 6.1
    apply $rect psubdiff 0.5 0.845 [expr {$width - 0.5}] 1.185
    apply $rect psubdiffcont 0.62 0.93 [expr {$width - 0.62}] 1.1
    apply $rect locali 0.54 0.93 [expr {$width - 0.54}] 1.1
    apply $rect mcon 0.62 0.93 [expr {$width - 0.62}] 1.1
    apply $rect nsubdiff 0.5 5.445 [expr {$width - 0.5}] 5.835
    apply $rect nsubdiffcont 0.62 5.555 [expr {$width - 0.62}] 5.725
    apply $rect locali 0.54 5.555 [expr {$width - 0.54}] 5.725
    apply $rect mcon 0.62 5.555 [expr {$width - 0.62}] 5.725

    # RAILS
    apply $rect metal1 0 0.75 $width 1.23
    apply $rect metal1 0 5.4 $width 5.88

    # DEVICES
    # The generator's w is the width of one finger, so M1 and M3 get half the schematic's W.
    set m1_x [expr {$::wbl_x + 0.48}]   ;# left source under WBL
    apply $device sky130_fd_pr__pfet_01v8 M1 $m1_x 3.4 w 0.7 l 0.18 nf 2 viagate 0
    apply $device sky130_fd_pr__pfet_01v8_lvt M3 5.245 3.9 w 2 l 0.35 nf 2 botc 0
    apply $device sky130_fd_pr__nfet_01v8 M5 2.6 1.85 w 0.42 l 4 botc 0 viagate 0   ;# gate contact clear of metal1
    apply $device sky130_fd_pr__nfet_01v8 M4 6.0 1.85 w 0.42 l 1 botc 0
    apply $device sky130_fd_pr__nfet_01v8 M2 7.9 1.85 w 0.42 l 1 botc 0

    # WRITE DEVICE
    # The generator gives the two short M1 gates contacts on opposite sides, so they are joined in poly above
    # the drain, which leaves the drain free to leave downward in metal1.
    apply $rect poly [expr {$m1_x - 0.33}] 3.83 [expr {$m1_x + 0.2}] 4.02
    apply $square mcon [expr {$m1_x + 0.24}] 4.07 0.17
    apply $via1 [expr {$m1_x + 0.24}] 4.07
    apply $via2 [expr {$m1_x + 0.24}] 4.07
    apply $via1 $::wbl_x 3.4
    apply $via1 [expr {$m1_x + 0.48}] 3.4
    apply $rect metal2 [expr {$::wbl_x - 0.07}] 3.215 [expr {$m1_x + 0.665}] 3.585
    apply $rect metal1 [expr {$m1_x - 0.115}] 2.065 [expr {$m1_x + 0.115}] 3.05

    # STORAGE NODE
    apply $rect metal1 [expr {$m1_x - 0.115}] 2.065 8.38 2.295
    apply $rect metal1 4.63 1.905 4.86 2.065
    apply $rect metal1 4.0 2.065 4.3 5.155
    apply $rect metal1 4.0 4.925 5.72 5.155

    # FEEDBACK NODE
    # Kept in local interconnect, where it passes under the storage node's metal1.
    apply $rect locali 4.5 2.095 5.33 2.265
    apply $rect locali 5.16 1.52 5.33 2.76

    # SOURCES AND DRAINS
    apply $rect metal1 0.34 1.1 0.57 1.5
    apply $via1 6.645 1.695
    apply $via2 6.645 1.75
    apply $rect metal2 6.46 1.51 6.83 1.935
    apply $via1 7.255 1.695
    apply $via2 7.255 2.45
    apply $rect metal2 7.07 1.51 7.44 2.635
    apply $rect metal1 7.84 1.535 8.66 1.855
    apply $via1 $::rbl_x 1.695
    foreach x {4.605 5.885} {
        apply $via1 $x 3.15
        apply $via2 $x 3.15
    }

    # ROW LINES
    foreach {name index y} {WAL 2 1.75 RWL 4 2.45 FBVDD 6 3.15 WWL 1 4.07} {
        apply $rect metal3 0 [expr {$y - 0.2}] $width [expr {$y + 0.2}]
        apply $port $name $index metal3 0 [expr {$y - 0.2}] 0.4 [expr {$y + 0.2}]
    }

    # BITLINES
    foreach {name index x} [list WBL 3 $::wbl_x RBL 5 $::rbl_x] {
        apply $rect metal2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] $height
        apply $port $name $index metal2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] 0.4
    }

    # STRAPS
    foreach {name index x y} [list VDD 7 $::vdd_x 5.64 VSS 8 $::vss_x 0.99] {
        apply $via1 $x $y
        apply $via2 $x $y
        apply $rect metal3 [expr {$x - 0.3}] [expr {$y - 0.24}] [expr {$x + 0.3}] [expr {$y + 0.24}]
        apply $square via3 $x $y 0.32
        apply $rect metal4 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] $height
        apply $port $name $index metal4 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 0.4
    }
}

# STACK
proc draw_cell_stack {} {
    set count 16
    set feedback_x 5.0   ;# clear of both supply straps

    set rect {{layer x1 y1 x2 y2} {
        box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        paint $layer
    }}
    set port {{name index layer x1 y1 x2 y2} {
        box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        paint $layer
        label $name c $layer
        port make $index
    }}

    # TILE SIZE AND ROWS
    # Taken from the drawn tile, whose width is exactly the pitch, so that its height and row lines are
    # written down only once.
    load bitcell
    select top cell
    lassign [box values] left bottom right top
    set scale [expr {double($::pitch) / ($right - $left)}]
    set height [expr {($top - $bottom) * $scale}]
    foreach name {WWL WAL RWL FBVDD} {
        findlabel $name
        lassign [box values] left bottom right top
        set row($name) [list [expr {$bottom * $scale}] [expr {$top * $scale}]]
    }
    select clear

    cellname create cell_stack
    load cell_stack

    # TILES
    for {set index 0} {$index < $count} {incr index} {
        box 0um 0um 0um 0um
        getcell bitcell child 0 0 parent 0um [format %.3fum [expr {$index * $height}]]
        identify cell$index
    }
    select clear

    # FEEDBACK STRAP
    lassign $row(FBVDD) low high
    set last [expr {($count - 1) * $height}]
    apply $rect metal4 [expr {$feedback_x - 0.5}] $low [expr {$feedback_x + 0.5}] [expr {$last + $high}]
    for {set index 0} {$index < $count} {incr index} {
        set y [expr {$index * $height + ($low + $high) / 2.0}]
        apply $rect via3 [expr {$feedback_x - 0.16}] [expr {$y - 0.16}] [expr {$feedback_x + 0.16}] [expr {$y + 0.16}]
    }

    # PORTS
    set index 1
    foreach name {WWL WAL RWL} {
        lassign $row($name) low high
        for {set cell 0} {$cell < $count} {incr cell} {
            set base [expr {$cell * $height}]
            apply $port $name$cell $index metal3 0 [expr {$base + $low}] 0.4 [expr {$base + $high}]
            incr index
        }
    }
    lassign $row(FBVDD) low high
    apply $port WBL $index metal2 [expr {$::wbl_x - 0.07}] 0 [expr {$::wbl_x + 0.07}] 0.4
    apply $port RBL [incr index] metal2 [expr {$::rbl_x - 0.07}] 0 [expr {$::rbl_x + 0.07}] 0.4
    apply $port FBVDD [incr index] metal4 [expr {$feedback_x - 0.5}] $low [expr {$feedback_x + 0.5}] $high
    apply $port VDD [incr index] metal4 [expr {$::vdd_x - 0.5}] 0 [expr {$::vdd_x + 0.5}] 0.4
    apply $port VSS [incr index] metal4 [expr {$::vss_x - 0.5}] 0 [expr {$::vss_x + 0.5}] 0.4
}
