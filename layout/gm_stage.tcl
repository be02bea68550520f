# Transconductor layout
source [file join [file dirname [info script]] draw.tcl]

draw gm_stage {
    # M1 row: six-finger units of 4.35 um fingers at L 0.18, A on the p side, B on the n side
    set pitch 3.6
    set pattern {a b b a a b b a a b}
    set dummy_offset 2.64
    set row_half [expr {($pitch * [llength $pattern] - $pitch) / 2.0}]

    # via heights inside the row, and the gate tracks above it
    # Drains use the upper half of each unit's metal1 and sources the lower half, which keeps
    # the drain and source stripes from running side by side.
    set track(dp) 1.7
    set track(dn) 0.1
    set source_bar -1.2
    set gate_track(a) 3.25
    set gate_track(b) 4.05
    set rail_row -3.4
    set resistor_track(a) -6.7
    set resistor_track(b) -5.7

    # place the units and wire each one to its own tracks
    set index 0
    foreach side $pattern {
        set x [expr {$index * $pitch - $row_half}]
        place m1_$index sky130_fd_pr__nfet_01v8 $x 0 w 4.35 l 0.18 nf 6 guard 0 full_metal 1 topc 1 botc 0 viasrc -50 viadrn +50

        # join the gate contacts, which alternate top and bottom per finger
        rect poly [expr {$x - 1.365}] 2.265 [expr {$x + 1.365}] 2.615
        rect metal1 [expr {$x - 0.865}] 2.335 [expr {$x + 1.345}] 2.565
        rect metal1 [expr {$x - 1.345}] -2.565 [expr {$x + 0.865}] -2.335

        # run the gate up to its track
        rect metal1 [expr {$x + 0.11}] 2.335 [expr {$x + 0.37}] [expr {$gate_track($side) + 0.16}]
        drop [expr {$x + 0.24}] $gate_track($side)

        # drop sources and drains onto their tracks
        if {$side eq "a"} {
            set drain dp
        } else {
            set drain dn
        }
        foreach offset {-0.96 0 0.96} {
            drop [expr {$x + $offset}] $track($drain)
        }
        foreach offset {-1.44 -0.48 0.48 1.44} {
            drop [expr {$x + $offset}] $source_bar
        }
        lappend units($side) $x

        # strap the sources straight down to the Rs tracks
        rect metal2 [expr {$x - 1.6}] [expr {$source_bar - 0.25}] [expr {$x + 1.6}] [expr {$source_bar + 0.25}]
        rect metal3 [expr {$x - 0.4}] [expr {$resistor_track($side) - 0.3}] [expr {$x + 0.4}] [expr {$source_bar + 0.25}]
        cut via2 $x $source_bar 0.8 0.4
        cut via2 $x $resistor_track($side) 0.8 0.4
        incr index
    }

    # place the end dummies and tie them to the rail below
    foreach direction {-1 1} {
        set x [expr {$direction * ($row_half + $dummy_offset)}]
        place dummy_$direction sky130_fd_pr__nfet_01v8 $x 0 w 4.35 l 0.18 nf 2 guard 0 full_metal 1 topc 1 botc 0
        rect metal1 [expr {$x - 0.595}] [expr {$rail_row - 0.25}] [expr {$x + 0.595}] 2.565
    }

    # taper the drain tracks with the current that they carry toward their pins
    # Each unit adds 0.45 mA, and metal2 takes 2.8 mA/um, so the width grows by 0.16 um a unit.
    # The tracks sit at the top and bottom of the drain metal1 to keep dp and dn apart.
    set pin_end [expr {$row_half + $dummy_offset + 0.95}]
    set previous -$pin_end
    set count [llength $units(a)]
    foreach x [lsort -real $units(a)] {
        set width [expr {max(0.4, 0.1 + 0.16 * $count)}]
        rect metal2 $previous [expr {1.9 - $width}] [expr {$x + 1.2}] 1.9
        set previous [expr {$x - 1.2}]
        incr count -1
    }
    set previous $pin_end
    set count [llength $units(b)]
    foreach x [lsort -real -decreasing $units(b)] {
        set width [expr {max(0.4, 0.1 + 0.16 * $count)}]
        rect metal2 [expr {$x - 1.2}] -0.1 $previous [expr {$width - 0.1}]
        set previous [expr {$x + 1.2}]
        incr count -1
    }
    rect metal2 -23.6 [expr {$gate_track(a) - 0.16}] 13.1 [expr {$gate_track(a) + 0.16}]
    rect metal2 -13.1 [expr {$gate_track(b) - 0.16}] 23.6 [expr {$gate_track(b) + 0.16}]

    # tap the substrate below the row
    tap_row psub -37.2 37.2 [expr {$rail_row - 0.35}] 0

    # Rs row: ten 5.73 um units with their sp and sn tracks over the upper terminals
    set resistor_pitch 6.6
    set resistor_row -8.0
    set rail_bottom -12.45
    set index 0
    foreach side $pattern {
        set x [expr {($index - 4.5) * $resistor_pitch}]
        place rs_$index sky130_fd_pr__res_high_po_5p73 $x $resistor_row l 1.626 guard 0
        rect via1 [expr {$x - 2.6}] [expr {$resistor_track($side) - 0.16}] [expr {$x + 2.6}] [expr {$resistor_track($side) + 0.16}]
        rect metal1 [expr {$x - 2.845}] [expr {$rail_bottom - 0.25}] [expr {$x + 2.845}] [expr {$resistor_row - 0.79}]
        incr index
    }
    rect metal2 -32.7 -7.0 32.7 -6.4
    rect metal2 -32.7 -6.0 32.7 -5.4
    tap_row psub -34.0 34.0 [expr {$rail_bottom - 0.35}] 0

    # join the two rails at both ends
    rect metal1 -34.0 [expr {$rail_bottom - 0.25}] -33.2 $rail_row
    rect metal1 33.2 [expr {$rail_bottom - 0.25}] 34.0 $rail_row

    # place the divider capacitors, with the rf strips facing the centre and the vss strips the outer edges
    set coupling_x 12.63
    set shunt_x 30.33
    set coupling_y 14.5
    set shunt_y 11.7
    place ccp sky130_fd_pr__cap_mim_m3_1 -$coupling_x $coupling_y w 17.4 l 17.4
    place ccn sky130_fd_pr__cap_mim_m3_1 $coupling_x $coupling_y w 17.4 l 17.4
    place cap sky130_fd_pr__cap_mim_m3_1 -$shunt_x $shunt_y w 11.8 l 11.8
    place can sky130_fd_pr__cap_mim_m3_1 $shunt_x $shunt_y w 11.8 l 11.8
    foreach name {ccn cap} {
        select cell $name
        sideways
        select clear
    }

    # bring both top plates of a side down to its gate track
    # The metal3 of the via stack stays 1.2 um below the plates, as the MIM rules ask of unrelated metal3.
    foreach direction {-1 1} gate_y [list $gate_track(a) $gate_track(b)] {
        set x [expr {$direction * 23.1}]
        set inward [expr {-$direction}]
        span metal4 [expr {$x + $direction * 1.1}] 3.3 [expr {$x + $direction * 2.1}] 6.5
        span metal4 [expr {$x + $inward * 1.3}] 3.3 [expr {$x + $inward * 2.3}] 6.5
        span metal4 [expr {$x - $inward * 2.1}] 3.3 [expr {$x + $inward * 2.3}] 4.3
        span metal3 [expr {$x - $inward * 0.5}] 2.85 [expr {$x + $inward * 1.7}] 4.3
        rect metal2 [expr {$x - 0.5}] [expr {$gate_y - 0.4}] [expr {$x + 0.5}] [expr {$gate_y + 0.4}]
        cut via2 $x $gate_y 0.8 0.6
        cut via3 [expr {$x + $inward * 1.2}] 3.8 0.8 0.8
    }

    # tie the shunt bottom plates to the row rail
    foreach direction {-1 1} {
        set inner [expr {$direction * 36.16}]
        set outer [expr {$direction * 37.16}]
        set x [expr {$direction * 36.66}]
        span metal3 $inner [expr {$rail_row + 0.4}] $outer 6.0
        span metal2 $inner [expr {$rail_row - 0.35}] $outer [expr {$rail_row + 1.2}]
        cut via1 $x $rail_row 0.7 0.4
        cut via2 $x [expr {$rail_row + 0.8}] 0.7 0.4
    }

    # gate bias resistors between the coupling capacitors, vg joined at the top
    set bias_y 10.0
    place rgp sky130_fd_pr__res_high_po_0p69 -1.2 $bias_y l 5.25 guard 0
    place rgn sky130_fd_pr__res_high_po_0p69 1.2 $bias_y l 5.25 guard 0
    rect metal1 -1.45 [expr {$gate_track(a) - 0.16}] -0.95 [expr {$bias_y - 4.6}]
    drop -1.2 $gate_track(a)
    rect metal1 0.95 [expr {$gate_track(b) - 0.16}] 1.45 [expr {$bias_y - 4.6}]
    drop 1.2 $gate_track(b)
    rect metal1 -1.495 [expr {$bias_y + 3.0}] 1.495 [expr {$bias_y + 4.0}]

    # ports and probed nets
    pin rfp metal4 -3.5 14.0 -3.02 15.0
    pin rfn metal4 3.02 14.0 3.5 15.0
    pin vg metal1 -0.5 [expr {$bias_y + 3.0}] 0.5 [expr {$bias_y + 4.0}]
    pin dp metal2 -$pin_end 1.1 [expr {0.5 - $pin_end}] 1.9
    pin dn metal2 [expr {$pin_end - 0.5}] -0.1 $pin_end 0.7
    pin vss metal1 -34.0 [expr {$rail_bottom - 0.35}] -33.2 [expr {$rail_bottom + 0.35}]
    tag gp metal2 -23.6 [expr {$gate_track(a) - 0.16}] -22.6 [expr {$gate_track(a) + 0.16}]
    tag gn metal2 22.6 [expr {$gate_track(b) - 0.16}] 23.6 [expr {$gate_track(b) + 0.16}]
    tag sp metal2 -32.7 -7.0 -31.7 -6.4
    tag sn metal2 31.7 -6.0 32.7 -5.4
}
