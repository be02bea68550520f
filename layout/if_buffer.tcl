# IF buffer layout
source [file join [file dirname [info script]] draw.tcl]

draw if_buffer {
    set left -17.3
    set right 17.3

    # follower row, A B B A with each unit 6 native fingers of 40 um at L 0.6
    # Drains take the even strips, so every unit ends on vdd and the two outputs never face across a gap.
    # The 6 um pitch makes the units' thick-oxide and tip-implant markers abut, because apart they would
    # need the 0.7 um marker spacing.
    set follower_pitch 6.0
    set follower_order {a b b a}
    set gate_net {a inp b inn}
    set source_net {a ifp b ifn}
    set track_y {vdd 8.0 ifp -8.0 ifn -12.0 inp 21.0 inn 21.8}
    set follower_first [expr {-1.5 * $follower_pitch}]
    set follower_last [expr {1.5 * $follower_pitch}]
    set index 0
    foreach unit $follower_order {
        set x [expr {$follower_first + $index * $follower_pitch}]
        place follower$index sky130_fd_pr__nfet_03v3_nvt $x 0 w 40 l 0.6 nf 6 guard 0 full_metal 1 topc 1 botc 0
        for {set strip 0} {$strip <= 6} {incr strip} {
            set xs [expr {$x - 2.67 + 0.89 * $strip}]
            if {$strip % 2 == 0} {
                drop $xs [dict get $track_y vdd]
            } else {
                drop $xs [dict get $track_y [dict get $source_net $unit]]
            }
        }
        set gate_y [dict get $track_y [dict get $gate_net $unit]]
        rect metal1 [expr {$x - 2.505}] 20.005 [expr {$x + 2.505}] 20.235
        rect metal1 [expr {$x - 0.13}] 20.005 [expr {$x + 0.13}] [expr {$gate_y + 0.16}]
        drop $x $gate_y
        incr index
    }

    # follower dummies, strips on the middle rail and gates on the top rail
    set follower_dummy [expr {$follower_last + 4.22}]
    foreach side {-1 1} {
        set x [expr {$side * $follower_dummy}]
        place follower_dummy$side sky130_fd_pr__nfet_03v3_nvt $x 0 w 40 l 0.6 nf 2 guard 0 full_metal 1 topc 1 botc 0
        foreach xs [list [expr {$x - 0.89}] $x [expr {$x + 0.89}]] {
            rect metal1 [expr {$xs - 0.115}] -21.2 [expr {$xs + 0.115}] -20.155
        }
        set outer [expr {$x + $side * 0.89}]
        span metal1 [expr {$outer + $side * 0.115}] 20.005 [expr {$x - $side * 0.725}] 20.235
        rect metal1 [expr {$outer - 0.115}] 19.845 [expr {$outer + 0.115}] 22.9
    }

    # follower tracks and the gate lines above the row
    set follower_end [expr {$follower_last + 2.9}]
    track $left $follower_end [dict get $track_y vdd]
    track [expr {-$follower_end}] $follower_end [dict get $track_y ifp]
    track [expr {-$follower_end}] $follower_end [dict get $track_y ifn]
    track $left [expr {$follower_last + 0.2}] [dict get $track_y inp]
    track [expr {$follower_first + $follower_pitch - 0.2}] $right [dict get $track_y inn]

    # substrate taps around the followers, between the sink rows and below them
    # The taps around the followers keep 0.26 um or more from the thick-oxide marker, which is wider than
    # the follower diffusion. The side columns hold every follower finger within the 15 um latch-up reach,
    # which the 40 um fingers miss from the rows alone.
    tap_row psub $left $right 22.6
    tap_row psub $left $right -21.55
    tap_column psub -15.4 -21.55 23.3
    tap_column psub 14.7 -21.55 23.3
    set channel_tap -43.735
    set channel_middle [expr {$channel_tap + 0.35}]
    tap_row psub $left $right $channel_tap
    tap_row psub $left $right -65.8

    # sink rows, A B over B A with each unit 10 fingers of 20 um at L 1
    # Sources take the even strips and run straight to the rail beside their row. The gates face the tap
    # row between the two rows, which keeps every finger within the latch-up reach of a tap.
    set sink_pitch 13.6
    set sink_rows {
        -32.4 {a b} {topc 0 botc 1} 1 -21.2
        -54.37 {b a} {topc 1 botc 0} -1 -65.45
    }
    set drain_offset {ifp 1.5 ifn -1.5}
    set drain_net {a ifp b ifn}
    set sink_dummy [expr {$sink_pitch / 2 + 8.44}]
    set vbn_x -3.575
    set row_index 0
    foreach {y order contacts facing rail} $sink_rows {
        set strip_end [expr {$y + $facing * 10.155}]
        set index 0
        foreach unit $order {
            set x [expr {($index - 0.5) * $sink_pitch}]
            place sink$row_index$index sky130_fd_pr__nfet_01v8 $x $y w 20 l 1 nf 10 guard 0 full_metal 1 {*}$contacts
            set drain [dict get $drain_net $unit]
            for {set strip 0} {$strip <= 10} {incr strip} {
                set xs [expr {$x - 6.45 + 1.29 * $strip}]
                if {$strip % 2 == 0} {
                    span metal1 [expr {$xs - 0.115}] $strip_end [expr {$xs + 0.115}] $rail
                } else {
                    drop $xs [expr {$y + [dict get $drain_offset $drain]}]
                }
            }
            incr index
        }
        foreach net {ifp ifn} {
            track [expr {-$sink_pitch - 0.2}] [expr {$sink_pitch + 0.2}] [expr {$y + [dict get $drain_offset $net]}]
        }

        # vbn bar across the gate contacts, dropped to metal2 over a gate clear of the strips
        set bar_middle [expr {$y - $facing * 10.12}]
        rect metal1 [expr {-$sink_pitch / 2 - 6.285}] [expr {$bar_middle - 0.115}] [expr {$sink_pitch / 2 + 6.285}] [expr {$bar_middle + 0.115}]
        drop $vbn_x $bar_middle
        lappend bars $bar_middle

        # row dummies, strips on the outer rail and gates with the outer strip on the channel rail
        foreach side {-1 1} {
            set x [expr {$side * $sink_dummy}]
            place sink_dummy$row_index$side sky130_fd_pr__nfet_01v8 $x $y w 20 l 1 nf 2 guard 0 full_metal 1 {*}$contacts
            foreach xs [list [expr {$x - 1.29}] $x [expr {$x + 1.29}]] {
                span metal1 [expr {$xs - 0.115}] $strip_end [expr {$xs + 0.115}] $rail
            }
            set outer [expr {$x + $side * 1.29}]
            span metal1 [expr {$outer + $side * 0.115}] [expr {$y - $facing * 10.005}] [expr {$x - $side * 1.125}] $channel_middle
            span metal1 [expr {$outer - 0.115}] [expr {$y - $facing * 9.845}] [expr {$outer + 0.115}] [expr {$y - $facing * 10.005}]
        }
        incr row_index
    }

    # vbn strap between the two bars, and its line to the left edge
    span metal2 [expr {$vbn_x - 0.2}] [expr {[lindex $bars 0] + 0.2}] [expr {$vbn_x + 0.2}] [expr {[lindex $bars 1] - 0.2}]
    track $left [expr {$vbn_x + 0.2}] $channel_middle

    # output trunks from the follower sources down through both sink rows
    set trunk_x {ifp -0.8 ifn 0.8}
    set lower_row [lindex $sink_rows 5]
    foreach net {ifp ifn} {
        set x [dict get $trunk_x $net]
        set top [dict get $track_y $net]
        set bottom [expr {$lower_row + [dict get $drain_offset $net]}]
        rect metal3 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] $top
        via_m2m3 $x $top
        foreach {y order contacts facing rail} $sink_rows {
            via_m2m3 $x [expr {$y + [dict get $drain_offset $net]}]
        }
    }

    # ports
    pin inp metal2 $left 20.8 [expr {$left + 1.0}] 21.2
    pin inn metal2 [expr {$right - 1.0}] 21.6 $right 22.0
    pin vdd metal2 $left 7.8 [expr {$left + 1.0}] 8.2
    pin vbn metal2 $left [expr {$channel_middle - 0.2}] [expr {$left + 1.0}] [expr {$channel_middle + 0.2}]
    pin ifp metal3 -1.1 [expr {$lower_row + 1.5}] -0.5 [expr {$lower_row + 2.5}]
    pin ifn metal3 0.5 [expr {$lower_row - 1.5}] 1.1 [expr {$lower_row - 0.5}]
    pin vss metal1 [expr {$left + 0.1}] -65.7 [expr {$left + 2.1}] -65.2
}
