proc draw_sense_amp {} {
    periphery::open_cell sense_amp
    set height 20.3
    set mirror [list apply {{x} {expr {$::pitch - $x}}}]
    set d_x [expr {$::pitch - 0.15}]
    set axis [expr {$::pitch / 2.0}]

    # Rows and tracks, bottom up
    set latch_pfet_y 1.71
    set track_q 2.45
    set track_qb 2.95
    set track_out_latch 3.45
    set latch_nfet_y 4.35
    set tail_y 6.4
    set track_sae 7.0
    set track_tail 7.5
    set track_sample_low 8.0
    set track_sample_high 8.5
    set input_y 9.45
    set track_inner_rbl 10.4
    set track_inner_ref 10.9
    set cross_nfet_y 11.6
    set track_out_rbl 12.4
    set track_out_ref 12.9
    set cross_pfet_y 13.6
    set reset_y 15.9
    set sae_y 16.7
    set switch_y 17.46
    set vref_y 19.4

    # RAILS AND LINES
    periphery::rail VDD 0.94
    periphery::rail VSS 5.6
    periphery::rail VDD 14.75 3.82         ;# via stack moved off the M9 trunk at x = 3.45
    periphery::rail VDD 18.6
    periphery::rect nwell 0 0.55 $::pitch 2.4
    periphery::rect nwell 0 13.0 $::pitch 18.99
    periphery::rect metal1 0 [expr {$sae_y - 0.15}] $::pitch [expr {$sae_y + 0.15}]
    periphery::rect metal1 0 [expr {$vref_y - 0.15}] $::pitch [expr {$vref_y + 0.15}]

    # SAMPLE SWITCHES
    # VREF reaches M21 down a met2 stub that mirrors RBL's way to M20, so both see SAE alike.
    set switch(M20) [periphery::mos pfet M20 0.42 0.15 [expr {$::rbl_x + 0.22}] $switch_y]
    set switch(M21) [periphery::mos pfet M21 0.42 0.15 [{*}$mirror [expr {$::rbl_x + 0.22}]] $switch_y]
    foreach name {M21 M20} {
        periphery::gate $switch($name) $sae_y
    }
    foreach {name x} [list DS0 0.7 DS1 [{*}$mirror 0.7]] {
        set dummy [periphery::mos pfet $name 0.42 0.15 $x $switch_y]
        periphery::dummy $dummy 17.99 18.5
    }
    periphery::via1 $::rbl_x $switch_y
    periphery::bitline $::rbl_x $switch_y $height
    set vref_x [{*}$mirror $::rbl_x]
    periphery::via1 $vref_x $switch_y
    periphery::via1 $vref_x $vref_y h v
    periphery::rect metal2 [expr {$vref_x - 0.07}] $switch_y [expr {$vref_x + 0.07}] $vref_y

    # RESETS
    # Single fingers, so each pair is mirrored about the axis instead of interdigitated.
    foreach {name x} [list M9 3.23 M11 4.33 M10 [{*}$mirror 4.33] M8 [{*}$mirror 3.23]] {
        set reset($name) [periphery::mos pfet $name 0.5 0.15 $x $reset_y]
        periphery::gate $reset($name) $sae_y
    }
    foreach name {M9 M11} {
        periphery::strip [dict get $reset($name) left] $reset_y 14.8
        periphery::via1 [dict get $reset($name) right] $reset_y
    }
    foreach name {M10 M8} {
        periphery::strip [dict get $reset($name) right] $reset_y 14.8
        periphery::via1 [dict get $reset($name) left] $reset_y
    }
    foreach {name x} [list DR0 2.13 DR1 [{*}$mirror 2.13]] {
        set dummy [periphery::mos pfet $name 0.5 0.15 $x $reset_y]
        periphery::dummy $dummy 15.33 14.8
    }

    # MATCHED ROWS
    # Interdigitated ABBA with a dummy at each end: A (RBL side) at the outer places, B (REF side)
    # at the inner two. Sources face the axis in the pfet row, drains face it in the input row.
    set places {1.625 2.975 4.325 5.675 7.025 8.375}
    foreach {row type w l y} [list \
        cross_pfet pfet 0.5 0.15 $cross_pfet_y \
        cross_nfet nfet 0.5 0.3 $cross_nfet_y \
        input nfet 1 0.5 $input_y \
    ] {
        foreach x $places index {0 1 2 3 4 5} {
            set device($row,$index) [periphery::mos $type ${row}_$index $w $l $x $y]
            if {$x < $axis} {
                set outer($row,$index) [dict get $device($row,$index) left]
                set inner($row,$index) [dict get $device($row,$index) right]
            } else {
                set outer($row,$index) [dict get $device($row,$index) right]
                set inner($row,$index) [dict get $device($row,$index) left]
            }
        }
    }

    # CROSS-COUPLED PAIRS
    foreach index {1 2 3 4} {
        periphery::strip $inner(cross_pfet,$index) $cross_pfet_y 14.8
    }
    foreach index {0 5} {
        periphery::dummy $device(cross_pfet,$index) 14.17 14.8
    }
    foreach index {1 2 3 4} track [list $track_out_ref $track_out_rbl $track_out_rbl $track_out_ref] {
        periphery::gate $device(cross_pfet,$index) $track
        periphery::gate $device(cross_nfet,$index) $track
    }

    # OUT buses
    periphery::rect metal1 0.84 [expr {$track_out_ref - 0.13}] 9.16 [expr {$track_out_ref + 0.13}]
    periphery::rect metal1 0.84 [expr {$track_out_rbl - 0.13}] 9.16 [expr {$track_out_rbl + 0.13}]
    foreach index {1 2 3 4} track [list $track_out_rbl $track_out_ref $track_out_ref $track_out_rbl] {
        set upper $outer(cross_pfet,$index)
        set lower $outer(cross_nfet,$index)
        periphery::via1 $upper $cross_pfet_y
        periphery::via1 $lower $cross_nfet_y
        periphery::rect metal2 [expr {min($upper, $lower) - 0.13}] $cross_nfet_y \
            [expr {max($upper, $lower) + 0.13}] $cross_pfet_y
        periphery::via1 $upper $track h v
    }

    # INNER nodes
    foreach index {1 2 3 4} {
        set upper $inner(cross_nfet,$index)
        set lower $inner(input,$index)
        periphery::rect metal1 [expr {min($upper, $lower) - 0.13}] $input_y \
            [expr {max($upper, $lower) + 0.13}] $cross_nfet_y
        set jumper($index) [expr {($upper + $lower) / 2.0}]
    }
    periphery::rect metal1 4.39 [expr {$track_inner_ref - 0.13}] $jumper(3) [expr {$track_inner_ref + 0.13}]
    foreach index {1 4} {
        periphery::via1 $jumper($index) $track_inner_rbl
    }
    periphery::rect metal2 [expr {$jumper(1) - 0.13}] [expr {$track_inner_rbl - 0.13}] \
        [expr {$jumper(4) + 0.13}] [expr {$track_inner_rbl + 0.13}]

    # Nfet end dummies on VSS
    foreach index {0 5} {
        set x [dict get $device(input,$index) x]
        periphery::rect poly [expr {$x - 0.25}] 10.0 [expr {$x + 0.25}] 11.25
        periphery::gate_contact $x 10.65 0.5
        periphery::rect metal1 [expr {$x - 0.51}] $input_y [expr {$x + 0.51}] $cross_nfet_y
    }

    # INPUT PAIR
    foreach index {1 2 3 4} {
        set x $outer(input,$index)
        periphery::via1 $x $input_y
        periphery::rect metal2 [expr {$x - 0.07}] $track_tail [expr {$x + 0.07}] $input_y
        periphery::via1 $x $track_tail h v
    }
    periphery::rect metal1 2.4 [expr {$track_tail - 0.13}] [{*}$mirror 2.4] [expr {$track_tail + 0.13}]

    # SAMPLE tracks
    # The tracks swap over at the axis, so each is the mirror image of the other and both see the
    # tail and the input row alike. The tail track keeps SAE off both.
    foreach index {1 2 3 4} track [list $track_sample_high $track_sample_low $track_sample_high $track_sample_low] {
        periphery::gate $device(input,$index) $track
    }
    foreach {x1 x2 track} [list 1.4 [expr {$axis + 0.13}] $track_sample_low \
        [expr {$axis - 0.13}] [{*}$mirror 1.4] $track_sample_high \
        1.4 [expr {$axis - 0.39}] $track_sample_high \
        [expr {$axis + 0.39}] [{*}$mirror 1.4] $track_sample_low] {
        periphery::rect metal1 $x1 [expr {$track - 0.13}] $x2 [expr {$track + 0.13}]
    }

    # Crossover
    periphery::rect metal1 [expr {$axis - 0.13}] $track_sample_low [expr {$axis + 0.13}] $track_sample_high
    periphery::via1 [expr {$axis - 0.55}] $track_sample_high h v
    periphery::via1 [expr {$axis + 0.55}] $track_sample_low h v
    periphery::rect metal2 [expr {$axis - 0.62}] [expr {$track_sample_low - 0.07}] \
        [expr {$axis - 0.48}] $track_sample_high
    periphery::rect metal2 [expr {$axis - 0.62}] [expr {$track_sample_low - 0.07}] \
        [expr {$axis + 0.62}] [expr {$track_sample_low + 0.07}]

    # TAIL
    # M1 is drawn as two fingers of 0.5, one in each half.
    foreach {name x drain source} [list M1A 3.0 right left M1B [{*}$mirror 3.0] left right] {
        set tail [periphery::mos nfet $name 0.5 0.15 $x $tail_y]
        periphery::gate $tail $track_sae
        periphery::strip [dict get $tail $source] $tail_y 5.7
        set x [dict get $tail $drain]
        periphery::via1 $x $tail_y
        periphery::rect metal2 [expr {$x - 0.07}] $tail_y [expr {$x + 0.07}] $track_tail
        periphery::via1 $x $track_tail h v
    }

    # TRUNKS
    foreach x [list 0.5 [{*}$mirror 0.5]] {
        periphery::via1 $x $sae_y
        periphery::rect metal2 [expr {$x - 0.07}] $track_sae [expr {$x + 0.07}] $sae_y
        periphery::via1 $x $track_sae
    }
    periphery::rect metal1 0.34 [expr {$track_sae - 0.13}] 3.0 [expr {$track_sae + 0.13}]
    periphery::rect metal1 [{*}$mirror 3.0] [expr {$track_sae - 0.13}] 9.66 [expr {$track_sae + 0.13}]
    foreach x [list 1.56 [{*}$mirror 1.56]] {
        periphery::via1 $x $switch_y
        periphery::rect metal2 [expr {$x - 0.07}] $track_sample_low [expr {$x + 0.07}] $switch_y
        periphery::via1 $x $track_sample_low h v
    }
    foreach {x track} [list 1.0 $track_out_ref [{*}$mirror 1.0] $track_out_rbl] {
        periphery::via1 $x $track h v
        periphery::rect metal2 [expr {$x - 0.07}] $track_out_latch [expr {$x + 0.07}] [expr {$track_out_ref + 0.16}] ;# both taps span both tracks
        periphery::via1 $x $track_out_latch h v
    }
    foreach {x track} [list 3.45 $track_out_ref [{*}$mirror 3.45] $track_out_rbl] {
        periphery::rect metal2 [expr {$x - 0.07}] [expr {$track_out_rbl - 0.16}] [expr {$x + 0.07}] $reset_y ;# as the taps
        periphery::via1 $x $track h v
    }
    periphery::rect metal2 4.48 $track_inner_ref 4.62 $reset_y
    periphery::via1 4.55 $track_inner_ref h v
    periphery::rect metal2 5.38 $track_inner_rbl 5.52 $reset_y
    foreach x [list 2.1 [{*}$mirror 2.1]] {
        periphery::via1 $x 5.6 h v
        periphery::rect metal2 [expr {$x - 0.07}] 5.6 [expr {$x + 0.07}] 10.65
        periphery::via1 $x 10.65 h v
    }

    # CAPACITORS
    # Turned so that the bottom plate's own contact points down, onto the VSS trunk. The bottom
    # plates run to the cell edges and merge with those of the next columns, because two plates
    # need 1.2 um between them and there is no room for that beside the straps.
    periphery::rect metal3 0 7.2 0.35 11.06
    periphery::rect metal3 [{*}$mirror 0.35] 7.2 $::pitch 11.06
    foreach {name x trunk ground} [list C2 1.5 1.56 2.1 C1 [{*}$mirror 1.5] [{*}$mirror 1.56] [{*}$mirror 2.1]] {
        periphery::capacitor $name $x 9.13
        periphery::via2 $ground 7.45
        periphery::rect metal4 [expr {$trunk - 0.2}] 10.4 [expr {$trunk + 0.2}] 12.615
        periphery::via3 $trunk 12.45
        periphery::via2 $trunk 12.45
        periphery::rect metal3 [expr {$trunk - 0.3}] 12.29 [expr {$trunk + 0.3}] 12.79
    }

    # LATCH
    foreach {name type w l x y} [list \
        M12 pfet 0.42 0.18 2.0 $latch_pfet_y  M13 pfet 0.42 0.25 3.2 $latch_pfet_y \
        M15 nfet 1 0.15 2.0 $latch_nfet_y     M14 nfet 1 0.15 3.2 $latch_nfet_y \
        M16 pfet 0.42 0.18 [{*}$mirror 2.0] $latch_pfet_y  M17 pfet 0.42 0.25 [{*}$mirror 3.2] $latch_pfet_y \
        M19 nfet 1 0.15 [{*}$mirror 2.0] $latch_nfet_y     M18 nfet 1 0.15 [{*}$mirror 3.2] $latch_nfet_y \
    ] {
        set latch($name) [periphery::mos $type $name $w $l $x $y]
    }
    foreach {name track} [list M12 $track_out_latch M15 $track_out_latch M13 $track_qb M14 $track_qb \
        M16 $track_out_latch M19 $track_out_latch M17 $track_q M18 $track_q] {
        periphery::gate $latch($name) $track
    }
    foreach {left right} {M12 M16 M13 M17} {
        periphery::strip [dict get $latch($left) left] $latch_pfet_y 0.9
        periphery::strip [dict get $latch($right) right] $latch_pfet_y 0.9
    }
    foreach {left right} {M15 M19} {
        periphery::strip [dict get $latch($left) left] $latch_nfet_y 5.5
        periphery::strip [dict get $latch($right) right] $latch_nfet_y 5.5
    }
    foreach {foot head} {M15 M14 M19 M18} {
        set a [dict get $latch($foot) [expr {$foot eq "M15" ? "right" : "left"}]]
        set b [dict get $latch($head) [expr {$foot eq "M15" ? "left" : "right"}]]
        periphery::strip $a 4.85 5.18
        periphery::strip $b 4.85 5.18
        periphery::rect metal1 [expr {min($a, $b)}] 4.95 [expr {max($a, $b)}] 5.18
    }
    foreach {pfet nfet track} [list M13 M14 $track_q M17 M18 $track_qb] {
        set upper [dict get $latch($nfet) [expr {$nfet eq "M14" ? "right" : "left"}]]
        set lower [dict get $latch($pfet) [expr {$pfet eq "M13" ? "right" : "left"}]]
        periphery::via1 $upper $latch_nfet_y
        periphery::via1 $lower $latch_pfet_y
        periphery::rect metal2 [expr {min($upper, $lower) - 0.13}] $latch_pfet_y \
            [expr {max($upper, $lower) + 0.13}] $latch_nfet_y
        periphery::via1 [expr {($upper + $lower) / 2.0}] $track h v
    }
    set q_start [dict get $latch(M12) right]
    set qb_start [dict get $latch(M16) left]
    periphery::strip $q_start $latch_pfet_y [expr {$track_q + 0.13}]
    periphery::strip $qb_start $latch_pfet_y [expr {$track_qb + 0.13}]
    periphery::rect metal1 [expr {$q_start - 0.13}] [expr {$track_q - 0.13}] 6.8 [expr {$track_q + 0.13}]
    periphery::rect metal1 3.2 [expr {$track_qb - 0.13}] [expr {$qb_start + 0.13}] [expr {$track_qb + 0.13}]
    periphery::rect metal1 0.84 [expr {$track_out_latch - 0.13}] 2.0 [expr {$track_out_latch + 0.13}]
    periphery::rect metal1 8.0 [expr {$track_out_latch - 0.13}] 9.16 [expr {$track_out_latch + 0.13}]
    periphery::via1 2.75 $track_q h v
    periphery::rect metal2 2.65 0 2.85 $track_q

    # D, STRAPS
    periphery::rect metal2 [expr {$d_x - 0.07}] 0 [expr {$d_x + 0.07}] $height
    periphery::straps $height

    # PINS
    periphery::pin RBL metal2 [expr {$::rbl_x - 0.07}] [expr {$height - 0.3}] [expr {$::rbl_x + 0.07}] $height
    periphery::pin VREF metal1 0 [expr {$vref_y - 0.15}] 0.3 [expr {$vref_y + 0.15}]
    periphery::pin SAE metal1 0 [expr {$sae_y - 0.15}] 0.3 [expr {$sae_y + 0.15}]
    periphery::pin Q metal2 2.65 0 2.85 0.3
    periphery::pin QB metal1 [expr {$qb_start - 0.13}] [expr {$track_qb - 0.13}] [expr {$qb_start + 0.13}] [expr {$track_qb + 0.13}]
    periphery::pin VDD metal1 0 0.7 0.3 1.18
    periphery::pin VSS metal1 0 5.36 0.3 5.84
    periphery::boundary $height
}
