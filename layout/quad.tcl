# Switching quad layout
source [file join [file dirname [info script]] draw.tcl]

draw quad {
    set middle 20.3

    # switch row, A B C D D C B A with each unit 8 fingers of 6 um
    # Drains take the even strips, so the outer strips are drain and dp and dn keep four inner strips a unit.
    # The row is centred at y -1 to keep the gate straps at 2 um, under the gate lines and the bias resistors.
    # The inner tracks sit 1.5 um apart over the 6 um strips to cut their side coupling.
    set switch_pitch 5.8
    set switch_order {a b c d d c b a}
    set gate_net {a glp b gln c gln d glp}
    set drain_net {a outp b outn c outp d outn}
    set source_net {a dp b dp c dn d dn}
    set track_y {outp 1.15 dp -0.35 outn -1.85 dn -3.35 glp 2.95 gln 3.75}
    set index 0
    foreach unit $switch_order {
        set x [expr {$index * $switch_pitch}]
        place xsw$index sky130_fd_pr__nfet_01v8_lvt $x -1 w 6 l 0.3 nf 8 guard 0 full_metal 1 topc 1 botc 0
        for {set strip 0} {$strip <= 8} {incr strip} {
            set xs [expr {$x - 2.36 + 0.59 * $strip}]
            if {$strip % 2 == 0} {
                drop $xs [dict get $track_y [dict get $drain_net $unit]]
            } else {
                drop $xs [dict get $track_y [dict get $source_net $unit]]
            }
        }
        set gate_y [dict get $track_y [dict get $gate_net $unit]]
        rect metal1 [expr {$x - 2.21}] 2.005 [expr {$x + 2.21}] 2.235
        rect metal1 [expr {$x - 0.13}] 2.005 [expr {$x + 0.13}] [expr {$gate_y + 0.16}]
        drop $x $gate_y
        incr index
    }
    set switch_last [expr {($index - 1) * $switch_pitch}]

    # switch dummies, every terminal on the tap row
    foreach x [list -4.03 [expr {$switch_last + 4.03}]] {
        place xswd[expr {int($x)}] sky130_fd_pr__nfet_01v8_lvt $x -1 w 6 l 0.3 nf 2 guard 0 full_metal 1 topc 1 botc 0
        foreach xs [list [expr {$x - 0.59}] $x [expr {$x + 0.59}]] {
            rect metal1 [expr {$xs - 0.115}] -4.9 [expr {$xs + 0.115}] 1.845
        }
        rect metal1 [expr {$x - 0.705}] 1.8 [expr {$x - 0.475}] 2.235
        rect metal1 [expr {$x - 0.705}] 2.005 [expr {$x + 0.705}] 2.235
    }
    tap_row psub -5.6 [expr {$switch_last + 5.6}] -5.4

    # switch tracks
    # dp runs between the output tracks to keep outp and outn apart
    track -2.6 [expr {$switch_last + 2.6}] 1.15
    track -2.6 [expr {$switch_last + 2.6}] -0.35
    track -2.6 [expr {$switch_last + 2.6}] -1.85
    track [expr {2 * $switch_pitch - 2.6}] [expr {5 * $switch_pitch + 2.6}] -3.35
    track -9.15 [expr {$switch_last + 0.2}] 2.95
    track [expr {$switch_pitch - 0.2}] [expr {$switch_last + 9.15}] 3.75

    # gate bias resistors beside the switch row
    set rb_left -7.5
    set rb_right [expr {$switch_last + 7.5}]
    place xrbp sky130_fd_pr__res_high_po_0p69 $rb_left 12.2 w 0.69 l 16.4 guard 0
    place xrbn sky130_fd_pr__res_high_po_0p69 $rb_right 12.2 w 0.69 l 16.4 guard 0
    drop $rb_left 2.95
    drop $rb_right 3.75

    # LO coupling capacitors, two units a side in a column, glp side mirrored so that both top plates face the switches
    # The units keep 1.6 um of bottom plate spacing, because Magic counts another unit's plate as unrelated
    # metal3, and their bottom plates join on the metal4 side strips instead.
    set cl_left -26.5
    set cl_right [expr {2 * $middle - $cl_left}]
    set cl_y 13.5
    set cl_lower_y [expr {$cl_y - 32.0}]
    place xclp1 sky130_fd_pr__cap_mim_m3_1 $cl_left $cl_y w 30 l 30
    place xclp2 sky130_fd_pr__cap_mim_m3_1 $cl_left $cl_lower_y w 30 l 30
    foreach name {xclp1 xclp2} {
        select cell $name
        sideways
        select clear
    }
    place xcln1 sky130_fd_pr__cap_mim_m3_1 $cl_right $cl_y w 30 l 30
    place xcln2 sky130_fd_pr__cap_mim_m3_1 $cl_right $cl_lower_y w 30 l 30
    rect metal4 [expr {$cl_left + 11.0}] [expr {$cl_lower_y + 13.5}] [expr {$cl_left + 13.0}] [expr {$cl_y - 13.5}]
    rect metal4 [expr {$cl_right - 13.0}] [expr {$cl_lower_y + 13.5}] [expr {$cl_right - 11.0}] [expr {$cl_y - 13.5}]
    rect metal4 [expr {$cl_left - 15.91}] [expr {$cl_lower_y + 14.5}] [expr {$cl_left - 15.43}] [expr {$cl_y - 14.5}]
    rect metal4 [expr {$cl_right + 15.43}] [expr {$cl_lower_y + 14.5}] [expr {$cl_right + 15.91}] [expr {$cl_y - 14.5}]
    # The via stacks keep 1.4 um from the plates for the MIM spacing rules.
    via_m2m3 -8.9 2.95
    via_m3m4 -8.9 2.95
    rect metal4 [expr {$cl_left + 13.5}] 2.65 -8.6 3.25
    via_m2m3 [expr {$switch_last + 8.9}] 3.75
    via_m3m4 [expr {$switch_last + 8.9}] 3.75
    rect metal4 [expr {$switch_last + 8.6}] 3.45 [expr {$cl_right - 13.5}] 4.05

    # loads, D A B D
    # Each load stays one resistor, because two halves in series would add a second pair of head resistances.
    set rl_length 16.45
    set rl_bottom 5.93
    set rl_y [expr {$rl_bottom + $rl_length / 2 + 2.02}]
    set rl_top [expr {$rl_y + $rl_length / 2 + 2.02}]
    place xrl sky130_fd_pr__res_high_po_2p85 $middle $rl_y w 2.85 l $rl_length nx 4 guard 0
    set rl_x {}
    for {set i 0} {$i < 4} {incr i} {lappend rl_x [expr {$middle + 3.33 * ($i - 1.5)}]}
    foreach i {0 3} {
        set x [lindex $rl_x $i]
        rect metal1 [expr {$x - 1.405}] $rl_bottom [expr {$x + 1.405}] $rl_top
    }
    set outp_x [expr {$middle - 0.8}]
    set outn_x [expr {$middle + 0.8}]
    set rl_outp_y [expr {$rl_bottom + 0.55}]
    set rl_outn_y [expr {$rl_bottom + 1.45}]
    drop [lindex $rl_x 1] $rl_outp_y
    track [expr {[lindex $rl_x 1] - 0.2}] [expr {$outp_x + 0.25}] $rl_outp_y
    drop [lindex $rl_x 2] $rl_outn_y
    track [expr {$outn_x - 0.25}] [expr {[lindex $rl_x 2] + 0.2}] $rl_outn_y

    # load current source degeneration, D A B B A B A A B A B B A D, supply at the bottom
    set rd_y [expr {$rl_top + 5.43}]
    set rd_order {d a b b a b a a b a b b a d}
    set rd_count [llength $rd_order]
    set rd_half [expr {($rd_count - 1) / 2.0}]
    place xrd sky130_fd_pr__res_high_po_2p85 $middle $rd_y w 2.85 l 2.44 nx $rd_count guard 0
    set rd_bottom [expr {$rd_y - 3.24}]
    set rd_top [expr {$rd_y + 3.24}]
    set loadsp_y [expr {$rd_y + 2.7}]
    set loadsn_y [expr {$rd_y + 1.7}]
    for {set i 0} {$i < $rd_count} {incr i} {
        set x [expr {$middle + 3.33 * ($i - $rd_half)}]
        switch [lindex $rd_order $i] {
            a {drop $x $loadsp_y}
            b {drop $x $loadsn_y}
            d {rect metal1 [expr {$x - 1.405}] $rd_bottom [expr {$x + 1.405}] $rd_top}
        }
    }
    set rd_first [expr {$middle - 3.33 * ($rd_half - 1)}]
    set rd_last [expr {$middle + 3.33 * ($rd_half - 1)}]
    set rd_left_dummy [expr {$middle - 3.33 * $rd_half}]
    track [expr {$rd_first - 0.2}] [expr {$rd_last + 0.2}] $loadsp_y
    track [expr {$rd_first - 0.2}] [expr {$rd_last + 0.2}] $loadsn_y

    # supply from the load tops through the degeneration bottoms to the well tap
    set well_tap_y [expr {$rd_y + 5.5}]
    rect metal1 [expr {[lindex $rl_x 0] - 1.405}] [expr {$rl_y + $rl_length / 2 - 0.025}] [expr {[lindex $rl_x 3] + 1.405}] [expr {$rd_y - 1.195}]
    rect metal1 [expr {$rd_left_dummy - 1.405}] $rd_bottom [expr {$middle + 3.33 * $rd_half + 1.405}] [expr {$rd_y - 1.195}]
    rect metal1 [expr {$rd_left_dummy - 0.4}] $rd_bottom [expr {$rd_left_dummy + 0.4}] [expr {$well_tap_y + 0.6}]

    # load current sources, A B B A over B A A B, each unit 12 fingers of 15 um at L 1
    # The pfet cell's box is the well, which sits 0.085 um low, so the units are placed that much down.
    # Drains reach down to their own tracks under each row, off the gate poly, to keep vbl off the outputs.
    set finger_pitch 1.29
    set unit_fingers 12
    set unit_half [expr {$unit_fingers * $finger_pitch / 2}]
    set mpl_pitch [expr {2 * $unit_half + 0.98}]
    set mpl_rows [list [expr {$rd_y + 17.0}] {a b b a} [expr {$rd_y + 37.3}] {b a a b}]
    set mpl_first [expr {$middle - 1.5 * $mpl_pitch}]
    set mpl_last [expr {$middle + 1.5 * $mpl_pitch}]
    set mpl_dummy_offset [expr {$unit_half + 0.98 + $finger_pitch}]
    set row_index 0
    foreach {y order} $mpl_rows {
        set index 0
        foreach unit $order {
            set x [expr {$mpl_first + $index * $mpl_pitch}]
            place xmpl$row_index$index sky130_fd_pr__pfet_01v8 $x [expr {$y - 0.085}] w 15 l 1 nf $unit_fingers guard 0 full_metal 1 topc 1 botc 0
            for {set strip 0} {$strip <= $unit_fingers} {incr strip} {
                set xs [expr {$x - $unit_half + $finger_pitch * $strip}]
                if {$strip % 2 == 1} {
                    if {$unit eq "a"} {set drain_y [expr {$y - 10.1}]} else {set drain_y [expr {$y - 8.5}]}
                    rect metal1 [expr {$xs - 0.115}] $drain_y [expr {$xs + 0.115}] [expr {$y - 7.5}]
                    drop $xs $drain_y
                } else {
                    if {$unit eq "a"} {drop $xs [expr {$y - 3.0}]} else {drop $xs [expr {$y + 3.0}]}
                }
            }
            incr index
        }
        rect metal1 [expr {$mpl_first - $unit_half + 0.165}] [expr {$y + 7.525}] [expr {$mpl_last + $unit_half - 0.165}] [expr {$y + 7.755}]
        foreach offset {-10.1 -8.5 -3.0 3.0} {
            track [expr {$mpl_first - $unit_half - 0.24}] [expr {$mpl_last + $unit_half + 0.24}] [expr {$y + $offset}]
        }

        # row dummies, tied to vdd
        foreach x [list [expr {$mpl_first - $mpl_dummy_offset}] [expr {$mpl_last + $mpl_dummy_offset}]] {
            place xmpld$row_index[expr {$x > $middle}] sky130_fd_pr__pfet_01v8 $x [expr {$y - 0.085}] w 15 l 1 nf 2 guard 0 full_metal 1 topc 1 botc 0
            set dummy_half [expr {$finger_pitch + 0.115}]
            rect metal1 [expr {$x - $dummy_half}] [expr {$y + 7.525}] [expr {$x + $dummy_half}] [expr {$y + 7.755}]
            foreach xs [list [expr {$x - $finger_pitch}] $x [expr {$x + $finger_pitch}]] {
                if {$row_index == 0} {
                    rect metal1 [expr {$xs - 0.115}] [expr {$well_tap_y + 0.1}] [expr {$xs + 0.115}] [expr {$y + 7.32}]
                } else {
                    rect metal1 [expr {$xs - 0.115}] [expr {[lindex $mpl_rows 0] + 6.5}] [expr {$xs + 0.115}] [expr {$y + 7.32}]
                }
            }
            rect metal1 [expr {$x - $dummy_half}] [expr {$y + 6.5}] [expr {$x - $dummy_half + 0.23}] [expr {$y + 7.755}]
        }

        # gate line and the well tap above the row
        drop 0 [expr {$y + 7.64}]
        track -0.2 1.1 [expr {$y + 7.64}]
        via_m2m3 0.8 [expr {$y + 7.64}]
        incr row_index
    }
    set well_left [expr {$mpl_first - $mpl_dummy_offset - 3.5}]
    set well_right [expr {$mpl_last + $mpl_dummy_offset + 3.5}]
    set rows_top [expr {[lindex $mpl_rows 2] + 8.7}]
    rect nwell $well_left [expr {$well_tap_y - 0.7}] $well_right [expr {$rows_top + 1.2}]
    tap_row nsub [expr {$well_left + 1.0}] [expr {$well_right - 1.0}] $well_tap_y
    tap_row nsub [expr {$well_left + 1.0}] [expr {$well_right - 1.0}] [expr {[lindex $mpl_rows 0] + 8.7}]
    tap_row nsub [expr {$well_left + 1.0}] [expr {$well_right - 1.0}] $rows_top
    rect metal3 0.5 [expr {[lindex $mpl_rows 0] + 7.64}] 1.1 [expr {[lindex $mpl_rows 2] + 7.94}]

    # trunks between the switch row, the loads and the current sources
    set loadsp_x [expr {$middle - 2.4}]
    set loadsn_x [expr {$middle + 2.4}]
    set row1 [lindex $mpl_rows 0]
    set row2 [lindex $mpl_rows 2]
    rect metal3 [expr {$outp_x - 0.3}] 0.85 [expr {$outp_x + 0.3}] [expr {$row2 - 9.8}]
    rect metal3 [expr {$outn_x - 0.3}] -2.15 [expr {$outn_x + 0.3}] [expr {$row2 - 8.2}]
    rect metal3 [expr {$loadsp_x - 0.3}] [expr {$loadsp_y - 0.3}] [expr {$loadsp_x + 0.3}] [expr {$row2 - 2.7}]
    rect metal3 [expr {$loadsn_x - 0.3}] [expr {$loadsn_y - 0.3}] [expr {$loadsn_x + 0.3}] [expr {$row2 + 3.3}]
    foreach y [list 1.15 $rl_outp_y [expr {$row1 - 10.1}] [expr {$row2 - 10.1}]] {via_m2m3 $outp_x $y}
    foreach y [list -1.85 $rl_outn_y [expr {$row1 - 8.5}] [expr {$row2 - 8.5}]] {via_m2m3 $outn_x $y}
    foreach y [list $loadsp_y [expr {$row1 - 3.0}] [expr {$row2 - 3.0}]] {via_m2m3 $loadsp_x $y}
    foreach y [list $loadsn_y [expr {$row1 + 3.0}] [expr {$row2 + 3.0}]] {via_m2m3 $loadsn_x $y}

    # ports and probed nets
    pin lop metal4 [expr {$cl_left - 15.91}] [expr {$cl_y - 17.5}] [expr {$cl_left - 15.43}] [expr {$cl_y - 15.5}]
    pin lon metal4 [expr {$cl_right + 15.43}] [expr {$cl_y - 17.5}] [expr {$cl_right + 15.91}] [expr {$cl_y - 15.5}]
    pin vlop metal1 [expr {$rb_left - 0.295}] 20.4 [expr {$rb_left + 0.295}] 22.4
    pin vlon metal1 [expr {$rb_right - 0.295}] 20.4 [expr {$rb_right + 0.295}] 22.4
    pin vbl metal3 0.5 [expr {$row2 + 7.1}] 1.1 [expr {$row2 + 7.94}]
    pin dp metal2 -2.6 -0.55 -1.6 -0.15
    pin dn metal2 [expr {2 * $switch_pitch - 2.6}] -3.55 [expr {2 * $switch_pitch - 1.6}] -3.15
    pin outp metal3 [expr {$outp_x - 0.3}] [expr {$row2 - 11.1}] [expr {$outp_x + 0.3}] [expr {$row2 - 9.8}]
    pin outn metal3 [expr {$outn_x - 0.3}] [expr {$row2 - 9.5}] [expr {$outn_x + 0.3}] [expr {$row2 - 8.2}]
    pin vdd metal1 [expr {$well_left + 1.1}] [expr {$well_tap_y + 0.1}] [expr {$well_left + 3.1}] [expr {$well_tap_y + 0.6}]
    pin vss metal1 -5.5 -5.3 -3.5 -4.8
    tag loadsp metal2 [expr {$rd_first - 0.2}] [expr {$loadsp_y - 0.2}] [expr {$rd_first + 0.8}] [expr {$loadsp_y + 0.2}]
    tag loadsn metal2 [expr {$rd_first - 0.2}] [expr {$loadsn_y - 0.2}] [expr {$rd_first + 0.8}] [expr {$loadsn_y + 0.2}]
    tag glp metal2 -7.0 2.75 -6.0 3.15
    tag gln metal2 [expr {$switch_last + 6.0}] 3.55 [expr {$switch_last + 7.0}] 3.95
}
