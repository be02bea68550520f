# Bias block layout
source [file join [file dirname [info script]] draw.tcl]

draw bias {
    # floor plan: island centres and band levels
    set bank_x 80.0
    set bank_bottom 1.6
    set iref_bar 34.3
    set pbank_x 93.0
    set ptop 106.0
    set ntap_y 107.0

    # nmos bank on iref, each device in two mirrored halves about the reference diode
    # Entries are name, finger width, fingers a half and drain net, from the centre outwards.
    # The sink diode xmnd sits in the bank for its surroundings, though its gate is its own drain.
    set bank {
        mn0 20 2 iref
        mnb 32 2 vbp
        mnl 25.6 2 vbl
        mnv 21.5 1 vcp
        mnf 18 1 pfeed
        mnt 16 1 tail
        mnd 18 1 vbnd
        mndummy 18 1 vss
    }
    set bank_track {pfeed 2.4 vcp 3.2 vbl 4.0 tail 4.8 vbp 5.6 vbnd 6.4}
    set bank_gap 0.6
    set reach 0.0
    foreach {name width fingers drain} $bank {
        set half [expr {$fingers == 2 ? 1.435 : 0.79}]
        if {$reach == 0.0} {
            set offset [expr {$bank_gap / 2 + $half}]
        } elseif {$name eq "mnb"} {
            # A tap column on each side of the tallest pair keeps its middle within the latch-up distance.
            set column [expr {$reach + 0.8}]
            lappend tap_columns [expr {$bank_x - $column}] [expr {$bank_x + $column}]
            set offset [expr {$reach + 1.6 + $half}]
        } else {
            set offset [expr {$reach + $bank_gap + $half}]
        }
        set reach [expr {$offset + $half}]
        set top [expr {$bank_bottom + $width}]
        foreach side {-1 1} {
            set x [expr {$bank_x + $side * $offset}]
            set y [expr {$bank_bottom + $width / 2 + 0.155}]
            place x${name}[expr {$side < 0 ? "l" : "r"}] sky130_fd_pr__nfet_01v8 $x $y \
                w $width l 1 nf $fingers guard 0 full_metal 1 topc 1 botc 0

            # strips: drain in the middle of a pair, or on the outer side of a single finger
            if {$fingers == 2} {
                set drain_x $x
                set source_x [list [expr {$x - 1.29}] [expr {$x + 1.29}]]
            } else {
                set drain_x [expr {$x + $side * 0.645}]
                set source_x [list [expr {$x - $side * 0.645}]]
            }
            if {$drain eq "vss"} {
                lappend source_x $drain_x
            }
            foreach xs $source_x {
                rect metal1 [expr {$xs - 0.115}] 0.3 [expr {$xs + 0.115}] $bank_bottom
            }
            if {[dict exists $bank_track $drain]} {
                drop $drain_x [dict get $bank_track $drain]
                lappend bank_drains($drain) $drain_x
            }

            # gate strap, tied to the drain on the diodes and the dummy
            set strap_x [expr {$fingers == 2 ? 1.125 : 0.48}]
            rect metal1 [expr {$x - $strap_x}] [expr {$top + 0.16}] [expr {$x + $strap_x}] [expr {$top + 0.39}]
            switch $drain {
                iref {
                    rect metal1 [expr {$drain_x - 0.115}] [expr {$top - 0.1}] [expr {$drain_x + 0.115}] [expr {$top + 0.39}]
                    rect metal1 [expr {$x - 0.15}] [expr {$top + 0.16}] [expr {$x + 0.15}] [expr {$iref_bar + 0.4}]
                }
                vbnd - vss {
                    span metal1 $x [expr {$top - 0.1}] [expr {$drain_x + $side * 0.115}] [expr {$top + 0.39}]
                }
                default {
                    rect metal1 [expr {$x - 0.15}] [expr {$top + 0.16}] [expr {$x + 0.15}] [expr {$iref_bar + 0.4}]
                }
            }
        }
    }
    set bank_reach [expr {$reach + 1.6}]
    lappend tap_columns [expr {$bank_x - $reach - 0.8}] [expr {$bank_x + $reach + 0.8}]
    foreach x $tap_columns {
        rect psubdiff [expr {$x - 0.3}] 0.0 [expr {$x + 0.3}] [expr {$bank_bottom + 32.0}]
        rect psubdiffcont [expr {$x - 0.1}] 0.2 [expr {$x + 0.1}] [expr {$bank_bottom + 31.8}]
        rect locali [expr {$x - 0.15}] 0.15 [expr {$x + 0.15}] [expr {$bank_bottom + 31.85}]
    }
    rect metal1 [expr {$bank_x - $bank_reach + 2.5}] $iref_bar [expr {$bank_x + $bank_reach - 2.5}] [expr {$iref_bar + 0.4}]
    foreach {net y} $bank_track {
        set xs [lsort -real $bank_drains($net)]
        track [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] $y
    }

    # pmos bank on pfeed, mirrored about the single ped finger
    # The rows hang from the n-tap row, so every pmos diffusion ends at ptop and the sources rise to the rail.
    set pbank {
        mpr 1 ped
        mpf 1 pfeed
        mpn 1 vbnd
        mpv 2 vlo
        mpdummy 1 vdd
    }
    set pbank_track {ped 105.4 vbnd 104.6 vlo 103.8 pfeed 103.0}
    set pbottom [expr {$ptop - 5.0}]
    set reach 0.0
    foreach {name fingers drain} $pbank {
        set half [expr {$fingers == 2 ? 1.435 : 0.79}]
        if {$name eq "mpr"} {
            set offset 0.0
            set sides {1}
        } else {
            set offset [expr {$reach + $bank_gap + $half}]
            set sides {-1 1}
        }
        set reach [expr {$offset + $half}]
        foreach side $sides {
            set x [expr {$pbank_x + $side * $offset}]
            place x${name}[expr {$side < 0 ? "l" : "r"}] sky130_fd_pr__pfet_01v8 $x [expr {$ptop - 2.595}] \
                w 5 l 1 nf $fingers guard 0 full_metal 1 topc 0 botc 1
            if {$fingers == 2} {
                set drain_x $x
                set source_x [list [expr {$x - 1.29}] [expr {$x + 1.29}]]
            } else {
                set drain_x [expr {$x + $side * 0.645}]
                set source_x [list [expr {$x - $side * 0.645}]]
            }
            if {$drain eq "vdd"} {
                lappend source_x $drain_x
            }
            foreach xs $source_x {
                rect metal1 [expr {$xs - 0.115}] $ptop [expr {$xs + 0.115}] [expr {$ntap_y + 0.4}]
            }
            if {[dict exists $pbank_track $drain]} {
                drop $drain_x [dict get $pbank_track $drain]
                lappend pbank_drains($drain) $drain_x
            }
            set strap_x [expr {$fingers == 2 ? 1.125 : 0.48}]
            rect metal1 [expr {$x - $strap_x}] [expr {$pbottom - 0.435}] [expr {$x + $strap_x}] [expr {$pbottom - 0.205}]
            if {$drain in {pfeed vdd}} {
                span metal1 [expr {$drain_x - $side * 0.115}] [expr {$pbottom - 0.435}] [expr {$drain_x + $side * 0.115}] [expr {$pbottom + 0.1}]
            }
            if {$drain eq "vdd"} {
                span metal1 $x [expr {$pbottom - 0.435}] [expr {$drain_x + $side * 0.115}] [expr {$pbottom - 0.205}]
            }
        }
    }
    set pbank_reach $reach
    set pbank_inner [expr {$pbank_reach - 1.58 - $bank_gap}]
    rect metal1 [expr {$pbank_x - $pbank_inner}] [expr {$pbottom - 0.435}] [expr {$pbank_x + $pbank_inner}] [expr {$pbottom - 0.205}]
    foreach {net y} $pbank_track {
        set xs [lsort -real $pbank_drains($net)]
        track [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] $y
    }

    # substrate tap row under the nmos band
    tap_row psub [expr {$bank_x - $bank_reach - 1.0}] [expr {$bank_x + $bank_reach + 1.0}] 0.0

    # feed and sink diode lines between the banks
    foreach {net x} {pfeed 91.0 vbnd 97.0} {
        set low [dict get $bank_track $net]
        set high [dict get $pbank_track $net]
        via_m2m3 $x $low
        via_m2m3 $x $high
        rect metal3 [expr {$x - 0.3}] $low [expr {$x + 0.3}] $high
    }

    # n-tap row over the pmos band
    tap_row nsub [expr {$pbank_x - $pbank_reach - 1.0}] [expr {$pbank_x + $pbank_reach + 1.0}] $ntap_y
    rect nwell [expr {$pbank_x - $pbank_reach - 1.5}] [expr {$pbottom - 1.0}] [expr {$pbank_x + $pbank_reach + 1.5}] [expr {$ntap_y + 1.2}]

    pin iref metal1 [expr {$bank_x - $bank_reach + 2.5}] $iref_bar [expr {$bank_x - $bank_reach + 4.5}] [expr {$iref_bar + 0.4}]
    pin vdd metal1 [expr {$pbank_x - $pbank_reach - 0.9}] [expr {$ntap_y + 0.1}] [expr {$pbank_x - $pbank_reach + 1.1}] [expr {$ntap_y + 0.6}]
    pin vss metal1 [expr {$bank_x - $bank_reach - 0.9}] 0.1 [expr {$bank_x - $bank_reach + 1.1}] 0.6
}
