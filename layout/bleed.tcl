# Bleed pair layout
source [file join [file dirname [info script]] draw.tcl]

draw bleed {
    set pitch 4.58
    set order {a b b a}
    set last [expr {([llength $order] - 1) * $pitch}]
    set middle [expr {$last / 2.0}]

    # Two mirrored rows share the drain channel between them, which halves the drain rails.
    # The top row has its gate contacts on top and the bottom row below, and each device is placed
    # so that its own coordinates are the cell's shifted by the row height.
    set rows {top 4.0 bottom -4.0}
    set sources {bsp bsn}
    set li_inner 1.8

    # drain rails in the channel (metal3)
    set rail(dp) {0.5 1.5}
    set rail(dn) {-1.5 -0.5}
    foreach net {dp dn} {
        lassign $rail($net) y1 y2
        set level($net) [expr {($y1 + $y2) / 2.0}]
    }

    # ring edges
    set left -5.2
    set right [expr {$last + 5.2}]
    set bottom -16.0
    set top 16.0

    foreach {row height} $rows {
        set sign [expr {$row eq "top" ? 1 : -1}]

        # source rails over the row (metal2), bsp on the outer side
        set rail(bsp,$row) [lsort -real [list [expr {$height + $sign * 0.3}] [expr {$height + $sign * 1.1}]]]
        set rail(bsn,$row) [lsort -real [list [expr {$height - $sign * 0.3}] [expr {$height - $sign * 1.1}]]]
        foreach net $sources {
            lassign $rail($net,$row) y1 y2
            set level($net,$row) [expr {($y1 + $y2) / 2.0}]
            rect metal2 -2.2 $y1 [expr {$last + 2.2}] $y2
        }
        if {$row eq "top"} {
            set contacts {topc 1 botc 0}
            set origin [expr {$height - 0.085}]
        } else {
            set contacts {topc 0 botc 1}
            set origin [expr {$height + 0.085}]
        }

        # place the units in ABBA order
        # The unit stripes are left in li alone, because full metal1 stripes add about 0.5 fF of
        # stripe-to-stripe coupling at each drain.
        set index 0
        foreach side $order {
            set x [expr {$index * $pitch}]
            place m$side$row$index sky130_fd_pr__pfet_01v8_lvt $x $origin \
                w 4 l 0.35 nf 6 guard 0 {*}$contacts viasrc 0 viadrn 0
            set source [expr {$side eq "a" ? "bsp" : "bsn"}]
            foreach offset {-1.92 -0.64 0.64 1.92} {
                via_stack [expr {$x + $offset}] $level($source,$row) 0 2
            }
            incr index
        }

        # place the dummies and tie them to the ring
        set reach [expr {2.065 + 0.45 + 0.785}]
        place dummy_left_$row sky130_fd_pr__pfet_01v8_lvt [expr {-$reach}] $origin \
            w 4 l 0.35 nf 2 guard 0 {*}$contacts
        place dummy_right_$row sky130_fd_pr__pfet_01v8_lvt [expr {$last + $reach}] $origin \
            w 4 l 0.35 nf 2 guard 0 {*}$contacts
        set y1 [expr {$height - $sign * 2.2}]
        set y2 [expr {$height + $sign * 2.5}]
        rect metal1 $left [expr {min($y1, $y2)}] [expr {-$reach + 0.9}] [expr {max($y1, $y2)}]
        rect metal1 [expr {$last + $reach - 0.9}] [expr {min($y1, $y2)}] $right [expr {max($y1, $y2)}]

        # join the gates of the row
        set y1 [expr {$height + $sign * 2.025}]
        set y2 [expr {$height + $sign * 2.5}]
        set gate($row) [expr {($y1 + $y2) / 2.0}]
        rect metal1 -1.755 [expr {min($y1, $y2)}] [expr {$last + 1.755}] [expr {max($y1, $y2)}]
    }

    # run each drain column across the channel and lift it to its rail, two cuts a via
    set index 0
    foreach side $order {
        set drain [expr {$side eq "a" ? "dp" : "dn"}]
        foreach offset {-1.28 0 1.28} {
            set xd [expr {$index * $pitch + $offset}]
            rect locali [expr {$xd - 0.085}] [expr {-$li_inner}] [expr {$xd + 0.085}] $li_inner
            set y $level($drain)
            foreach step {-0.18 0.18} {
                set yc [expr {$y + $step}]
                rect viali [expr {$xd - 0.085}] [expr {$yc - 0.085}] [expr {$xd + 0.085}] [expr {$yc + 0.085}]
            }
            rect metal1 [expr {$xd - 0.13}] [expr {$y - 0.36}] [expr {$xd + 0.13}] [expr {$y + 0.36}]
            rect via1 [expr {$xd - 0.13}] [expr {$y - 0.36}] [expr {$xd + 0.13}] [expr {$y + 0.36}]
            rect via2 [expr {$xd - 0.16}] [expr {$y - 0.4}] [expr {$xd + 0.16}] [expr {$y + 0.4}]
        }
        incr index
    }
    foreach net {dp dn} {
        lassign $rail($net) y1 y2
        rect metal3 -1.6 $y1 [expr {$last + 2.2}] $y2
    }

    # place the degeneration resistors as a cross-coupled quad, A B over B A
    set resistors {
        rdp1 -1 top bsp
        rdn1 1 top bsn
        rdn2 -1 bottom bsn
        rdp2 1 bottom bsp
    }
    foreach {name slot row net} $resistors {
        set sign [expr {$row eq "top" ? 1 : -1}]
        set x [expr {$middle + $slot * 3.3}]
        place $name sky130_fd_pr__res_high_po_5p73 $x [expr {$sign * 10.955}] l 2.95 guard 0

        # tie the outer head to the ring
        set y1 [expr {$sign * 12.6}]
        set y2 [expr {$sign * 15.0}]
        rect metal1 [expr {$x - 2.845}] [expr {min($y1, $y2)}] [expr {$x + 2.845}] [expr {max($y1, $y2)}]

        # lift the inner head to metal3 and drop to the source rail of its row
        set head [expr {$sign * 8.05}]
        rect via1 [expr {$x - 2.5}] [expr {$head - 0.35}] [expr {$x + 2.5}] [expr {$head + 0.35}]
        rect via2 [expr {$x - 2.5}] [expr {$head - 0.35}] [expr {$x + 2.5}] [expr {$head + 0.35}]
        rect metal3 [expr {$x - 2.65}] [expr {$head - 0.5}] [expr {$x + 2.65}] [expr {$head + 0.5}]
        set y1 [expr {$head}]
        set y2 $level($net,$row)
        rect metal3 [expr {$x - 1.0}] [expr {min($y1, $y2) - 0.4}] [expr {$x + 1.0}] [expr {max($y1, $y2) + 0.4}]
        rect via2 [expr {$x - 0.8}] [expr {$y2 - 0.2}] [expr {$x + 0.8}] [expr {$y2 + 0.2}]
    }

    # join the two rows' sources and gates over the channel (metal4)
    foreach {net x} [list bsp -0.96 bsn [expr {$last + 0.96}]] {
        foreach row {top bottom} {
            via_stack $x $level($net,$row) 2 4
        }
        rect metal4 [expr {$x - 0.4}] [expr {$level($net,bottom) - 0.4}] [expr {$x + 0.4}] [expr {$level($net,top) + 0.4}]
    }
    foreach row {top bottom} {
        via_stack $middle $gate($row) 1 4
    }
    rect metal4 [expr {$middle - 0.4}] [expr {$gate(bottom) - 0.4}] [expr {$middle + 0.4}] [expr {$gate(top) + 0.4}]

    # draw the n-tap ring, with wide metal on the supply sides
    foreach {x1 y1 x2 y2} [list \
            $left $bottom $right [expr {$bottom + 0.6}] \
            $left [expr {$top - 0.6}] $right $top \
            $left $bottom [expr {$left + 0.6}] $top \
            [expr {$right - 0.6}] $bottom $right $top] {
        rect nsubdiff $x1 $y1 $x2 $y2
        rect nsubdiffcont [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
        rect locali [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        rect viali [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
        rect metal1 $x1 $y1 $x2 $y2
    }
    rect metal1 $left [expr {$top - 1.2}] $right $top
    rect metal1 $left $bottom $right [expr {$bottom + 1.2}]
    rect nwell [expr {$left - 0.3}] [expr {$bottom - 0.3}] [expr {$right + 0.3}] [expr {$top + 0.3}]

    # label ports and source nets
    pin vbp metal1 -1.755 [expr {$gate(top) - 0.2}] -1.2 [expr {$gate(top) + 0.2}]
    foreach net {dp dn} {
        lassign $rail($net) y1 y2
        pin $net metal3 [expr {$last + 1.6}] $y1 [expr {$last + 2.2}] $y2
    }
    pin vdd metal1 $left [expr {$top - 1.2}] [expr {$left + 1.5}] $top
    foreach net $sources {
        lassign $rail($net,top) y1 y2
        tag $net metal2 -2.2 $y1 -1.6 $y2
    }
}
