proc draw_write_driver {} {
    periphery::open_cell write_driver
    set height 8.7
    set d_x [expr {$::pitch - 0.15}]
    set nfet_top 2.9
    set pfet_bottom 4.9
    set track_low 3.45                  ;# LOW_N, D
    set track_mid 3.95                  ;# LOW, DATA_N
    set track_wen 4.45

    # RAILS AND LINES
    periphery::rail VSS 0.94
    periphery::rail VDD 7.6
    periphery::rect nwell 0 [expr {$pfet_bottom - 0.4}] $::pitch 7.6
    periphery::rect metal1 0 [expr {$track_wen - 0.15}] $::pitch [expr {$track_wen + 0.15}]

    # DEVICES
    foreach {name type w l x} {
        M4PA pfet 2 0.15 1.5    M4PB pfet 2 0.15 2.5    M3P pfet 2 0.25 3.6
        M2PA pfet 0.84 0.15 4.8 M2PB pfet 0.84 0.15 6.0 M1P pfet 0.84 0.25 7.3
        M4NA nfet 1 0.15 1.5    M4NB nfet 1 0.15 2.5    M3N nfet 0.84 0.15 3.6
        M2NA nfet 0.84 0.15 4.8 M2NB nfet 0.84 0.15 6.0 M1N nfet 0.42 0.15 7.3
    } {
        if {$type eq "pfet"} {
            set y [expr {$pfet_bottom + $w / 2.0}]
        } else {
            set y [expr {$nfet_top - $w / 2.0}]
        }
        set device($name) [periphery::mos $type $name $w $l $x $y]
    }

    # SUPPLY STRIPS
    foreach {name side} {M4PA left M4PB right M3P left M2PA right M2PB right M1P right} {
        periphery::strip [dict get $device($name) $side] [dict get $device($name) top] 7.4
    }
    foreach {name side} {M4NA left M4NB right M3N left M2NB right M1N right} {
        periphery::strip [dict get $device($name) $side] [dict get $device($name) bottom] 1.1
    }

    # GATES
    foreach {name track} [list M3P $track_low M3N $track_low M2PA $track_wen M2NA $track_wen \
        M2PB $track_mid M2NB $track_mid M1P $track_low M1N $track_low] {
        periphery::gate $device($name) $track
    }
    # The output stage is two separate fingers, joined by a poly bar in the channel.
    foreach name {M4PA M4PB M4NA M4NB} {
        periphery::gate $device($name) $track_mid 0
    }
    periphery::rect poly 1.425 [expr {$track_mid - 0.165}] 2.575 [expr {$track_mid + 0.165}]
    periphery::gate_contact $::wbl_x $track_mid

    # OUTPUT TO WBL
    foreach {a b} {M4PA M4PB M4NA M4NB} {
        set y [expr {([dict get $device($a) top] + [dict get $device($a) bottom]) / 2.0}]
        periphery::rect metal1 [dict get $device($a) right] [expr {$y - 0.13}] [dict get $device($b) left] [expr {$y + 0.13}]
        periphery::via1 $::wbl_x $y h v
        set wbl_bottom [expr {$y - 0.16}]
    }
    periphery::bitline $::wbl_x $wbl_bottom $height

    # LOW
    periphery::via1 3.87 5.9
    periphery::via1 3.82 2.48
    periphery::rect metal2 3.72 2.48 3.97 5.9
    periphery::via1 3.85 $track_mid h v
    periphery::rect metal1 $::wbl_x [expr {$track_mid - 0.115}] 3.85 [expr {$track_mid + 0.115}]

    # LOW_N
    periphery::via1 4.58 5.32
    periphery::via1 5.78 5.32
    periphery::via1 4.58 2.48
    periphery::rect metal2 4.45 5.19 5.91 5.45
    periphery::rect metal2 4.51 2.48 4.65 5.32
    periphery::via1 4.58 $track_low h v
    periphery::rect metal1 3.6 [expr {$track_low - 0.115}] 4.58 [expr {$track_low + 0.115}]

    # STACK
    periphery::strip 5.02 2.06 1.6
    periphery::strip 5.78 2.06 1.6
    periphery::rect metal1 5.02 1.6 5.78 1.83

    # DATA_N
    periphery::via1 7.03 5.32
    periphery::via1 7.08 2.69
    periphery::rect metal2 6.95 2.69 7.16 5.32
    periphery::via1 7.05 $track_mid h v
    periphery::rect metal1 6.0 [expr {$track_mid - 0.115}] 7.05 [expr {$track_mid + 0.115}]

    # D
    periphery::rect metal2 [expr {$d_x - 0.07}] 0 [expr {$d_x + 0.07}] $track_low
    periphery::via1 $d_x $track_low
    periphery::rect metal1 7.3 [expr {$track_low - 0.115}] $d_x [expr {$track_low + 0.115}]

    # RBL AND STRAPS
    periphery::bitline $::rbl_x 0 $height
    periphery::straps $height

    # PINS
    periphery::pin D metal2 [expr {$d_x - 0.07}] 0 [expr {$d_x + 0.07}] 0.3
    periphery::pin WEN metal1 0 [expr {$track_wen - 0.15}] 0.3 [expr {$track_wen + 0.15}]
    periphery::pin WBL metal2 [expr {$::wbl_x - 0.07}] [expr {$height - 0.3}] [expr {$::wbl_x + 0.07}] $height
    periphery::pin VDD metal1 0 7.36 0.3 7.84
    periphery::pin VSS metal1 0 0.7 0.3 1.18
    periphery::boundary $height
}
