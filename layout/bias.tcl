# Bias block layout
source [file join [file dirname [info script]] draw.tcl]

# place an nfet by the bottom edge of its diffusion, gate contacts on top
proc nfet {name device x bottom w l nf} {
    place $name $device $x [expr {$bottom + $w / 2.0 + 0.155}] w $w l $l nf $nf guard 0 full_metal 1 topc 1 botc 0
}

# place a pfet by the top edge of its diffusion, gate contacts below
proc pfet {name device x top w l nf} {
    place $name $device $x [expr {$top - $w / 2.0 - 0.095}] w $w l $l nf $nf guard 0 full_metal 1 topc 0 botc 1
}

# x of the source and drain strips of a device placed at x, left to right
proc strips {x l nf} {
    set pitch [expr {$l + 0.29}]
    set list {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend list [expr {$x + ($i - $nf / 2.0) * $pitch}]
    }
    return $list
}

# met3 line from one met2 level to another at x, with both vias
proc riser {x y1 y2} {
    via_m2m3 $x $y1
    via_m2m3 $x $y2
    span metal3 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
}

draw bias {
    # floor plan: island centres and band levels
    set block_right 150.0
    set bank_x 80.0
    set bank_bottom 1.6
    set iref_bar 34.3
    set pbank_x 95.0
    set pair_x 44.0
    set nbottom 8.0
    set ptop 106.0
    set ntap_y 107.0

    # channel tracks (metal2) between the bands, shared by nets whose spans do not overlap
    set low {vss 36.0 vdd 36.8 tail 37.6 vrd 37.6 ref 38.4 iref 38.4 sense 39.2 vg 39.2 ped 40.0
        pedb 40.8 vlo 40.8 en 41.6 enb 42.4 dega 42.4 vbn 43.2 degb 43.2 vrs 44.0 outp 44.8 outn 45.6}
    set high {vbp 78.0 en 78.8 vbl 79.6}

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

    # error amplifier input pair, A B B A with dummies, each unit one finger of xmir (A) or xmis (B)
    # Drains reach down to their tracks under the row, sources stay on tracks over it.
    set pair_pitch 2.2
    set pair_order {d a b b a d}
    set pair_track {mirror 7.2 ctrl 6.4 dega 8.5 degb 9.5 ref 11.0 sense 11.8}
    set pair_net {a {mirror dega ref} b {ctrl degb sense}}
    set index 0
    foreach unit $pair_order {
        set x [expr {$pair_x + $pair_pitch * ($index - 2.5)}]
        set side [expr {$index < 3 ? -1 : 1}]
        nfet xmpair$index sky130_fd_pr__nfet_01v8_lvt $x $nbottom 2 1 1
        set outer [expr {$x + $side * 0.645}]
        set inner [expr {$x - $side * 0.645}]
        set top [expr {$nbottom + 2.0}]
        if {$unit eq "d"} {
            foreach xs [list $outer $inner] {
                rect metal1 [expr {$xs - 0.115}] 0.3 [expr {$xs + 0.115}] $nbottom
            }
            span metal1 $x [expr {$top - 0.1}] [expr {$outer + $side * 0.115}] [expr {$top + 0.39}]
        } else {
            lassign [dict get $pair_net $unit] drain source gate
            rect metal1 [expr {$outer - 0.115}] 6.1 [expr {$outer + 0.115}] $nbottom
            drop $outer [dict get $pair_track $drain]
            drop $inner [dict get $pair_track $source]
            rect metal1 [expr {$x - 0.15}] [expr {$top + 0.16}] [expr {$x + 0.15}] [expr {[dict get $pair_track $gate] + 0.16}]
            drop $x [dict get $pair_track $gate]
        }
        incr index
    }
    track 39.855 48.145 7.2
    track 42.055 47.6 6.4
    track 41.145 46.855 8.5
    track 43.345 45.3 9.5
    track 37.2 47.5 11.0
    track 36.2 45.3 11.8

    # error amplifier loads, A B B A with dummies, xmpa (A) a diode
    set load_track {loada 105.5 loadb 104.7 mirror 103.9 ctrl 103.1}
    set load_net {a {mirror loada} b {ctrl loadb}}
    set pgate_low [expr {$ptop - 4.0 - 0.435}]
    set pgate_high [expr {$ptop - 4.0 - 0.205}]
    set index 0
    foreach unit $pair_order {
        set x [expr {$pair_x + $pair_pitch * ($index - 2.5)}]
        set side [expr {$index < 3 ? -1 : 1}]
        pfet xmload$index sky130_fd_pr__pfet_01v8_lvt $x $ptop 4 1 1
        set outer [expr {$x + $side * 0.645}]
        set inner [expr {$x - $side * 0.645}]
        rect metal1 [expr {$x - 0.48}] $pgate_low [expr {$x + 0.48}] $pgate_high
        if {$unit eq "d"} {
            foreach xs [list $outer $inner] {
                rect metal1 [expr {$xs - 0.115}] $ptop [expr {$xs + 0.115}] [expr {$ntap_y + 0.4}]
            }
            span metal1 $x $pgate_low [expr {$outer + $side * 0.115}] $pgate_high
            span metal1 [expr {$outer - $side * 0.115}] $pgate_low [expr {$outer + $side * 0.115}] [expr {$ptop - 3.9}]
        } else {
            lassign [dict get $load_net $unit] drain source
            drop $outer [dict get $load_track $drain]
            drop $inner [dict get $load_track $source]
            if {$unit eq "a"} {
                span metal1 [expr {$outer - 0.115}] $pgate_low [expr {$outer + 0.115}] [expr {$ptop - 3.9}]
            }
        }
        incr index
    }
    rect metal1 39.94 $pgate_low 48.06 $pgate_high
    track 41.145 46.855 105.5
    track 43.345 45.955 104.7
    track 39.855 48.145 103.9
    track 34.9 47.5 103.1

    # vbp line: steering device xmpx and bleed replica xmpbr
    pfet xmpx sky130_fd_pr__pfet_01v8_lvt 52.5 $ptop 4 1 2
    lassign [strips 52.5 1 2] xs_left vbp_x xs_right
    drop $xs_left 105.5
    drop $xs_right 105.5
    drop $vbp_x 102.5
    track [expr {$xs_left - 0.2}] [expr {$xs_right + 0.2}] 105.5
    rect metal1 51.375 $pgate_low 53.625 $pgate_high
    rect metal1 52.35 100.44 52.65 $pgate_high
    drop 52.5 100.6
    track 47.1 52.7 100.6
    via_m2m3 47.3 100.6
    pfet xmpbr sky130_fd_pr__pfet_01v8_lvt 55.2 $ptop 4 0.35 1
    lassign [strips 55.2 0.35 1] replica_drain replica_source
    rect metal1 55.045 $pgate_low 55.355 $pgate_high
    span metal1 55.2 $pgate_low [expr {$replica_drain - 0.115}] [expr {$ptop - 3.9}]
    drop $replica_drain 102.5
    drop $replica_source 104.7
    track [expr {$replica_source - 0.2}] [expr {$replica_source + 0.2}] 104.7
    track 32.7 [expr {$replica_drain + 0.2}] 102.5

    # pair and load lines
    riser 40.4 7.2 103.9
    riser 47.3 6.4 103.1
    riser 43.0 8.5 [dict get $low dega]
    riser 45.0 9.5 [dict get $low degb]
    riser 37.5 11.0 [dict get $low ref]
    riser 36.5 11.8 [dict get $low sense]
    riser 50.5 [dict get $high vbp] 102.5

    # dominant pole capacitor, bottom plate strip on the left for the vdd line
    place xcc sky130_fd_pr__cap_mim_m3_1 15.0 13.2 w 24.5 l 24.5
    select cell xcc
    sideways
    select clear
    rect metal4 27.5 19.7 47.6 20.7
    via_m3m4 47.3 20.2

    # sense capacitors, top plates facing each other across the sense bar
    place xcsp sky130_fd_pr__cap_mim_m3_1 8.0 31.0 w 7 l 7
    select cell xcsp
    sideways
    select clear
    place xcsn sky130_fd_pr__cap_mim_m3_1 22.0 31.0 w 7 l 7
    rect metal4 12.0 30.5 18.0 31.5
    via_m3m4 15.0 31.0
    riser 15.0 31.0 [dict get $low sense]
    rect metal3 3.7 [expr {[dict get $low outp] - 0.3}] 4.3 34.5
    via_m2m3 4.0 [dict get $low outp]
    rect metal3 25.7 [expr {[dict get $low outn] - 0.3}] 26.3 34.5
    via_m2m3 26.0 [dict get $low outn]

    # vdd line down the left edge, to the capacitor's bottom plate and the lower vdd track
    rect metal4 1.68 1.0 2.48 [expr {$ntap_y + 0.6}]
    via_stack 2.08 [expr {$ntap_y + 0.35}] 1 4
    via_stack 2.08 [dict get $low vdd] 2 4

    # substrate tap row under the nmos band
    tap_row psub 0.5 [expr {$block_right - 0.5}] 0.0

    # feed and sink diode lines between the banks
    foreach {net x} {pfeed 93.0 vbnd 98.5} {
        riser $x [dict get $bank_track $net] [dict get $pbank_track $net]
    }

    # n-tap row over the pmos band
    tap_row nsub 0.5 [expr {$block_right - 0.5}] $ntap_y
    rect nwell 0.0 89.5 $block_right [expr {$ntap_y + 1.2}]

    pin iref metal1 [expr {$bank_x - $bank_reach + 2.5}] $iref_bar [expr {$bank_x - $bank_reach + 4.5}] [expr {$iref_bar + 0.4}]
    pin vdd metal1 0.6 [expr {$ntap_y + 0.1}] 1.6 [expr {$ntap_y + 0.6}]
    pin vss metal1 0.6 0.1 1.6 0.6
}
