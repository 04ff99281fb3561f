proc draw_precharge {} {
    periphery::open_cell precharge
    set height [expr {4.2 + $::edge_keepout}]   ;# the n-well ends at 4.19

    # RAILS AND LINES
    periphery::rail VSS 0.94
    periphery::rail VDD 3.8
    periphery::rect metal1 0 1.55 $::pitch 1.85
    periphery::rect nwell 0 1.95 $::pitch 3.8

    # PULL-UP
    set pullup [periphery::mos pfet M1 1 0.15 [expr {$::rbl_x + 0.22}] 2.7]
    periphery::gate $pullup 1.7
    periphery::strip [dict get $pullup right] 2.7 3.7
    periphery::via1 $::rbl_x 2.7

    # BITLINES AND STRAPS
    periphery::bitline $::rbl_x 0 $height
    periphery::bitline $::wbl_x 0 $height
    periphery::straps $height

    # PINS
    periphery::pin PRE_N metal1 0 1.55 0.3 1.85
    periphery::pin RBL metal2 [expr {$::rbl_x - 0.07}] [expr {$height - 0.3}] [expr {$::rbl_x + 0.07}] $height
    periphery::pin VDD metal1 0 3.56 0.3 4.04
    periphery::pin VSS metal1 0 0.7 0.3 1.18
    periphery::boundary $height
}
