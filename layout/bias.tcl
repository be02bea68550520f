# Bias block layout
source [file join [file dirname [info script]] draw.tcl]

draw bias {
    # floor plan: island centres and band levels
    set block_right 133.0
    set bank_x 80.0
    set bank_bottom 1.6
    set iref_bar 34.3
    set pbank_x 97.7
    set pair_x 44.0
    set nbottom 8.0
    set ptop 106.0
    set ntap_y 107.0
    set rbottom 49.0

    # power-down switch sizes, width and length (xmsd: each of its two fingers)
    array set switch_size {
        xmie {0.42 0.15}
        xmpe {0.84 0.15}
        xmcl {6 0.5}
        xmsg {1 0.5}
        xmsl {1 0.5}
        xmsn {1 0.5}
        xmuf {1 0.5}
        xmuc {1 0.5}
        xmul {1 0.5}
        xmub {1 0.5}
        xmua {1 0.5}
        xmsd {4 0.15}
    }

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
        mnl 20.8 2 vbl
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
            nfet x${name}[expr {$side < 0 ? "l" : "r"}] sky130_fd_pr__nfet_01v8 $x $bank_bottom $width 1 $fingers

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
        mpv 4 vlo
        mpdummy 1 vdd
    }
    set pbank_track {ped 105.4 vbnd 104.6 vlo 103.8 pfeed 103.0}
    set pbottom [expr {$ptop - 5.0}]
    set reach 0.0
    foreach {name fingers drain} $pbank {
        set half [expr {($fingers * 1.29 + 0.29) / 2}]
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
            pfet x${name}[expr {$side < 0 ? "l" : "r"}] sky130_fd_pr__pfet_01v8 $x $ptop 5 1 $fingers

            # strips: a single finger drains on its outer side, wider units alternate from sources at both ends
            if {$fingers == 1} {
                set drain_x [expr {$x + $side * 0.645}]
                set source_x [list [expr {$x - $side * 0.645}]]
            } else {
                set drain_x {}
                set source_x {}
                set index 0
                foreach xs [strips $x 1 $fingers] {
                    if {$index % 2 == 0} {
                        lappend source_x $xs
                    } else {
                        lappend drain_x $xs
                    }
                    incr index
                }
            }
            if {$drain eq "vdd"} {
                lappend source_x {*}$drain_x
            }
            foreach xs $source_x {
                rect metal1 [expr {$xs - 0.115}] $ptop [expr {$xs + 0.115}] [expr {$ntap_y + 0.4}]
            }
            if {[dict exists $pbank_track $drain]} {
                foreach xs $drain_x {
                    drop $xs [dict get $pbank_track $drain]
                    lappend pbank_drains($drain) $xs
                }
            }
            set strap_x [expr {$half - 0.31}]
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
    track 34.3 47.5 103.1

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
    track 32.1 [expr {$replica_drain + 0.2}] 102.5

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

    # vg mirror: xmpgd (D) and xmpgv (V) share one diffusion, drain strips V V V D D V V V
    set vg_x 71.0
    pfet xmpg sky130_fd_pr__pfet_01v8_lvt $vg_x $ptop 2 1 16
    set index 0
    foreach xs [strips $vg_x 1 16] {
        if {$index % 2 == 0} {
            rect metal1 [expr {$xs - 0.115}] $ptop [expr {$xs + 0.115}] [expr {$ntap_y + 0.4}]
        } elseif {$index in {7 9}} {
            drop $xs 105.5
            rect metal1 [expr {$xs - 0.115}] [expr {$ptop - 2.435}] [expr {$xs + 0.115}] [expr {$ptop - 1.9}]
        } else {
            drop $xs 104.5
        }
        incr index
    }
    rect metal1 [expr {$vg_x - 10.155}] [expr {$ptop - 2.435}] [expr {$vg_x + 10.155}] [expr {$ptop - 2.205}]
    foreach x [list [expr {$vg_x - 11.855}] [expr {$vg_x + 11.855}]] {
        pfet xmpgdummy[expr {$x > $vg_x}] sky130_fd_pr__pfet_01v8_lvt $x $ptop 2 1 1
        foreach xs [strips $x 1 1] {
            rect metal1 [expr {$xs - 0.115}] [expr {$ptop - 2.435}] [expr {$xs + 0.115}] [expr {$ntap_y + 0.4}]
        }
        rect metal1 [expr {$x - 0.76}] [expr {$ptop - 2.435}] [expr {$x + 0.76}] [expr {$ptop - 2.205}]
    }
    track 56.4 [expr {$vg_x + 1.49}] 105.5
    track [expr {$vg_x - 9.23}] [expr {$vg_x + 9.23}] 104.5
    riser 68.4 [dict get $bank_track vcp] 105.5
    riser 78.7 104.5 [dict get $low vg]

    # vbl replica diode over its source resistor, with a tap column to keep the long fingers near an n-tap
    set lr_x 119.0
    pfet xmplr sky130_fd_pr__pfet_01v8 $lr_x $ptop 15 1 8
    set index 0
    foreach xs [strips $lr_x 1 8] {
        if {$index % 2 == 0} {
            drop $xs 97.0
        } else {
            drop $xs 96.0
            rect metal1 [expr {$xs - 0.115}] [expr {$ptop - 15.435}] [expr {$xs + 0.115}] [expr {$ptop - 14.9}]
        }
        incr index
    }
    rect metal1 [expr {$lr_x - 5.285}] [expr {$ptop - 15.435}] [expr {$lr_x + 5.285}] [expr {$ptop - 15.205}]
    rect metal1 [expr {$lr_x - 0.15}] [expr {[dict get $high vbl] - 0.16}] [expr {$lr_x + 0.15}] [expr {$ptop - 15.205}]
    drop $lr_x [dict get $high vbl]
    track [expr {$lr_x - 5.36}] [expr {$lr_x + 5.36}] 97.0
    track [expr {$lr_x - 4.07}] [expr {$lr_x + 4.07}] 96.0
    set tap_x [expr {$lr_x - 6.8}]
    rect nsubdiff [expr {$tap_x - 0.3}] [expr {$ptop - 16.0}] [expr {$tap_x + 0.3}] $ntap_y
    rect nsubdiffcont [expr {$tap_x - 0.1}] [expr {$ptop - 15.8}] [expr {$tap_x + 0.1}] [expr {$ntap_y - 0.2}]
    rect locali [expr {$tap_x - 0.15}] [expr {$ptop - 15.85}] [expr {$tap_x + 0.15}] [expr {$ntap_y + 0.2}]

    # quad gate level replica, a diode over its poly drop
    set m3_x 115.5
    set m3_width 6.0
    set m3_fingers 4
    nfet xm3l sky130_fd_pr__nfet_01v8_lvt $m3_x $nbottom $m3_width 0.3 $m3_fingers
    set top [expr {$nbottom + $m3_width}]
    set vx_x {}
    set index 0
    foreach xs [strips $m3_x 0.3 $m3_fingers] {
        if {$index % 2 == 0} {
            drop $xs 9.0
            lappend vx_x $xs
        } else {
            rect metal1 [expr {$xs - 0.115}] [expr {$top - 0.1}] [expr {$xs + 0.115}] [expr {$top + 0.39}]
        }
        incr index
    }
    track [expr {[lindex $vx_x 0] - 0.2}] 117.2 9.0
    set strap_x [expr {($m3_fingers - 1) * 0.295 + 0.145}]
    rect metal1 [expr {$m3_x - $strap_x}] [expr {$top + 0.16}] [expr {$m3_x + $strap_x}] [expr {$top + 0.39}]
    rect metal1 [expr {$m3_x - 0.15}] [expr {$top + 0.16}] [expr {$m3_x + 0.15}] [expr {[dict get $low vlo] + 0.16}]
    drop $m3_x [dict get $low vlo]

    # M1 replica finger between its drain resistor and the Rs chain
    set m1_x 111.0
    nfet xm1r sky130_fd_pr__nfet_01v8 $m1_x $nbottom 4.35 0.18 1
    lassign [strips $m1_x 0.18 1] vrd_x vrs_x
    drop $vrd_x 9.0
    drop $vrs_x 10.0
    track 109.3 [expr {$vrd_x + 0.2}] 9.0
    track [expr {$vrs_x - 0.2}] 112.7 10.0
    set top [expr {$nbottom + 4.35}]
    rect metal1 [expr {$m1_x - 0.15}] [expr {$top + 0.16}] [expr {$m1_x + 0.15}] [expr {[dict get $low vg] + 0.16}]
    drop $m1_x [dict get $low vg]
    riser 109.5 9.0 [dict get $low vrd]
    riser 112.5 10.0 [dict get $low vrs]

    # resistor row, every body starting at rbottom
    # Bottom heads drop to the lower channel. The series resistors are drawn as equal segments whose
    # lengths hold each resistor's value, heads included, at the typical corner.
    set head_low [expr {$rbottom - 2.05}]

    # sense resistors xrsp (A) and xrsn (B), and divider halves xrrt (A) and xrrb (B)
    # Each is four segments, A B B A A B B A between dummies. The chains end at bottom heads: A1 and B2
    # on the outer nets, and the middle pair on sense or ref.
    set sense_length 20.55
    set divider_length 25.93
    foreach {group x0 length ends} [list \
            sense 5.0 $sense_length {outp outn sense} \
            divider 14.5 $divider_length {vdd ped ref}] {
        place xr$group sky130_fd_pr__res_high_po_0p35 [expr {$x0 + 4.5 * 0.83}] [expr {$rbottom + $length / 2}] \
            w 0.35 l $length nx 10 guard 0
        set head_high [expr {$rbottom + $length + 1.0}]
        for {set i 0} {$i < 10} {incr i} {
            set r($i) [expr {$x0 + 0.83 * $i}]
        }
        lassign $ends a_end b_end middle

        # top joints: A1-A4 and A5-A8 over metal2, B2-B3 and B6-B7 in metal1
        foreach {from to} {1 4 5 8} {
            drop $r($from) $head_high
            drop $r($to) $head_high
            track [expr {$r($from) - 0.2}] [expr {$r($to) + 0.2}] $head_high
        }
        foreach {from to} {2 3 6 7} {
            rect metal1 [expr {$r($from) - 0.125}] [expr {$head_high - 0.25}] [expr {$r($to) + 0.125}] [expr {$head_high + 0.25}]
        }

        # bottom joints: A4-A5 and the middle B7-A8 in metal1, B3-B6 over metal2
        foreach {from to} {4 5 7 8} {
            rect metal1 [expr {$r($from) - 0.125}] [expr {$head_low + 0.05}] [expr {$r($to) + 0.125}] [expr {$head_low + 0.55}]
        }
        drop $r(3) [expr {$rbottom - 0.7}]
        drop $r(6) [expr {$rbottom - 0.7}]
        track [expr {$r(3) - 0.2}] [expr {$r(6) + 0.2}] [expr {$rbottom - 0.7}]

        # ends and dummies down to the lower channel
        foreach {i net} [list 1 $a_end 2 $b_end 7 $middle 0 vss 9 vss] {
            set y [dict get $low $net]
            rect metal1 [expr {$r($i) - 0.13}] [expr {$y - 0.16}] [expr {$r($i) + 0.13}] [expr {$head_low + 0.1}]
            drop $r($i) $y
        }
        foreach i {0 9} {
            rect metal1 [expr {$r($i) - 0.125}] $head_low [expr {$r($i) + 0.125}] [expr {$rbottom + $length + 2.05}]
        }
        set first($group) $r(1)
        set second($group) $r(2)
        set middle_x($group) $r(7)
    }
    track 3.8 [expr {$first(sense) + 0.2}] [dict get $low outp]
    track [expr {$second(sense) - 0.2}] 26.2 [dict get $low outn]

    # pedestal resistor in two segments, joined at the top
    set ped_length 22.09
    place xrped sky130_fd_pr__res_high_po_0p69 24.585 [expr {$rbottom + $ped_length / 2}] w 0.69 l $ped_length nx 2 guard 0
    rect metal1 23.7 [expr {$rbottom + $ped_length + 0.5}] 25.47 [expr {$rbottom + $ped_length + 1.5}]
    foreach {x net} {24.0 ped 25.17 pedb} {
        set y [dict get $low $net]
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$head_low + 0.1}]
        drop $x $y
    }

    # error amplifier resistors, D xrla xrda xrdb xrlb D
    set ea_length 20.17
    set ea_top [expr {$rbottom + $ea_length + 1.0}]
    place xrea sky130_fd_pr__res_high_po_0p69 $pair_x [expr {$rbottom + $ea_length / 2}] w 0.69 l $ea_length nx 6 guard 0
    foreach {i net} {0 vss 1 vdd 2 dega 3 degb 4 vdd 5 vss} {
        set x [expr {$pair_x + 1.17 * ($i - 2.5)}]
        set y [dict get $low $net]
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$head_low + 0.1}]
        drop $x $y
        if {$i in {0 5}} {
            rect metal1 [expr {$x - 0.295}] $head_low [expr {$x + 0.295}] [expr {$rbottom + $ea_length + 2.05}]
        }
    }
    track 42.8 [expr {$pair_x - 0.585 + 0.2}] [dict get $low dega]
    track [expr {$pair_x + 0.585 - 0.2}] 45.2 [dict get $low degb]
    rect metal1 [expr {$pair_x - 0.88}] [expr {$ea_top - 0.3}] [expr {$pair_x + 0.88}] [expr {$ea_top + 0.3}]
    lift $pair_x $ea_top
    span metal3 [expr {$pair_x - 0.3}] [dict get $low tail] [expr {$pair_x + 0.3}] $ea_top
    via_m2m3 $pair_x [dict get $low tail]
    foreach {x y} {42.245 105.5 45.755 104.7} {
        lift $x $ea_top
        span metal3 [expr {$x - 0.3}] $ea_top [expr {$x + 0.3}] $y
        via_m2m3 $x $y
    }

    # vbp line resistors under their devices
    foreach {name x length net_y} [list xrxs 52.5 20.17 105.5 xrbr $replica_source 5.07 104.7] {
        place $name sky130_fd_pr__res_high_po_0p69 $x [expr {$rbottom + $length / 2}] w 0.69 l $length guard 0
        set y [dict get $low vdd]
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$head_low + 0.1}]
        drop $x $y
        set head [expr {$rbottom + $length + 1.0}]
        lift $x $head
        span metal3 [expr {$x - 0.3}] $head [expr {$x + 0.3}] $net_y
        via_m2m3 $x $net_y
    }

    # Rs replica chain, six units in series from vrs (right) to vss (left)
    set rs_x 80.0
    place xrs sky130_fd_pr__res_high_po_5p73 $rs_x [expr {$rbottom + 0.813}] w 5.73 l 1.626 nx 6 guard 0
    for {set i 0} {$i < 5} {incr i} {
        set x [expr {$rs_x + 6.21 * ($i - 2.0)}]
        if {$i % 2 == 0} {
            rect metal1 [expr {$x - 0.3}] [expr {$rbottom + 2.3}] [expr {$x + 0.3}] [expr {$rbottom + 2.9}]
        } else {
            rect metal1 [expr {$x - 0.3}] [expr {$head_low + 0.1}] [expr {$x + 0.3}] [expr {$head_low + 0.7}]
        }
    }
    foreach {x net} [list [expr {$rs_x - 6.21 * 2.5}] vss [expr {$rs_x + 6.21 * 2.5}] vrs] {
        set y [dict get $low $net]
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$head_low + 0.1}]
        drop $x $y
    }

    # vg drain resistor and the sink filter resistor beside the chain
    set rvd_length 11.75
    place xrvd sky130_fd_pr__res_high_po_0p69 101.3 [expr {$rbottom + $rvd_length / 2}] w 0.69 l $rvd_length guard 0
    place xrbn sky130_fd_pr__res_high_po_0p69 99.8 [expr {$rbottom + 0.505}] w 0.69 l 1.01 guard 0
    foreach {x net} {101.3 vg 99.8 vbn} {
        set y [dict get $low $net]
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$head_low + 0.1}]
        drop $x $y
    }
    set head [expr {$rbottom + $rvd_length + 1.0}]
    lift 101.3 $head
    span metal3 101.0 [dict get $low vrd] 101.6 $head
    via_m2m3 101.3 [dict get $low vrd]
    drop 99.8 [expr {$rbottom + 2.0}]
    track 98.3 100.0 [expr {$rbottom + 2.0}]
    via_m2m3 98.5 [expr {$rbottom + 2.0}]

    # quad gate and vbl replica resistors
    set rx_length 5.68
    place xrx sky130_fd_pr__res_high_po_0p69 117.0 [expr {$rbottom + $rx_length / 2}] w 0.69 l $rx_length guard 0
    set y [dict get $low vss]
    rect metal1 116.87 [expr {$y - 0.16}] 117.13 [expr {$head_low + 0.1}]
    drop 117.0 $y
    set head [expr {$rbottom + $rx_length + 1.0}]
    lift 117.0 $head
    riser 117.0 9.0 $head
    place xrlr sky130_fd_pr__res_high_po_2p85 120.5 [expr {$rbottom + 1.22}] w 2.85 l 2.44 guard 0
    set y [dict get $low vdd]
    rect metal1 120.37 [expr {$y - 0.16}] 120.63 [expr {$head_low + 0.1}]
    drop 120.5 $y
    set head [expr {$rbottom + 2.44 + 1.0}]
    lift 120.5 $head
    span metal3 120.2 $head 120.8 97.0
    via_m2m3 120.5 97.0

    # bank lines, between the banks and out to the channels
    foreach {net x} {pfeed 95.0 vbnd 98.5} {
        riser $x [dict get $bank_track $net] [dict get $pbank_track $net]
    }
    riser 63.5 [dict get $bank_track tail] [dict get $low tail]
    riser 74.5 [dict get $bank_track vbp] [dict get $high vbp]
    riser 89.0 [dict get $bank_track vbl] [dict get $high vbl]
    drop 100.3 [expr {$iref_bar + 0.2}]
    rect metal2 100.05 [expr {$iref_bar - 0.05}] 100.55 [expr {$iref_bar + 1.2}]
    riser 100.3 [expr {$iref_bar + 1.0}] [dict get $low iref]
    track 95.8 [expr {$pbank_x + 0.845}] 105.4
    riser 96.0 105.4 [dict get $low ped]
    riser 104.6 103.8 [dict get $low vlo]
    lift 30.5 0.35
    riser 30.5 0.35 [dict get $low vss]

    # channel tracks
    set last [expr {$block_right - 0.5}]
    foreach {net x1 x2} [list \
            vss 0.5 $last vdd 0.5 $last tail 43.8 63.7 vrd 101.1 109.7 \
            ref [expr {$middle_x(divider) - 0.2}] 37.7 iref 100.1 $last \
            sense [expr {$middle_x(sense) - 0.2}] 36.7 vg 78.5 $last \
            ped [expr {$second(divider) - 0.2}] 96.2 pedb 24.97 33.45 vlo 104.4 $last \
            en 32.3 $last enb 119.3 128.7 vbn 99.6 $last vrs 95.325 112.7] {
        track $x1 $x2 [dict get $low $net]
    }
    track 50.3 74.7 [dict get $high vbp]
    track 33.1 131.2 [dict get $high en]
    track 88.8 $last [dict get $high vbl]
    riser 131.0 [dict get $low en] [dict get $high en]

    # power-down pull-downs, sources on the tap rail and gates up to the lower channel
    # Each entry is the device, its x, its drain net, the x of the drain's metal3 line and its gate net.
    set pulldowns {
        xmcl 119.5 iref 118.5 enb
        xmsg 122.0 vg 121.0 enb
        xmsl 124.5 vlo 123.5 enb
        xmsn 127.0 vbn 126.0 enb
        xmie 129.5 enb 128.5 en
    }
    foreach {name x drain line gate} $pulldowns {
        lassign $switch_size($name) w l
        nfet $name sky130_fd_pr__nfet_01v8 $x $nbottom $w $l 1
        lassign [strips $x $l 1] drain_x source_x
        rect metal1 [expr {$source_x - 0.115}] 0.3 [expr {$source_x + 0.115}] $nbottom
        set y [expr {$nbottom + $w / 2.0}]
        drop $drain_x $y
        track [expr {$line - 0.2}] [expr {$drain_x + 0.2}] $y
        if {$drain eq "enb"} {
            riser $line $y [dict get $low enb]
            span metal3 [expr {$line - 0.3}] [dict get $low enb] [expr {$line + 0.3}] [expr {$ptop - 0.5}]
        } else {
            riser $line $y [dict get $low $drain]
        }
        set top [expr {$nbottom + $w}]
        rect metal1 [expr {$x - 0.15}] [expr {$top + 0.16}] [expr {$x + 0.15}] [expr {[dict get $low $gate] + 0.16}]
        drop $x [dict get $low $gate]
    }

    # divider switch, two fingers side by side with the drains inside
    lassign $switch_size(xmsd) w l
    set y [expr {$nbottom + $w / 2.0}]
    foreach {index x} {0 32.5 1 34.0} {
        nfet xmsd$index sky130_fd_pr__nfet_01v8 $x $nbottom $w $l 1
        lassign [strips $x $l 1] left right
        set drain_x [expr {$index == 0 ? $right : $left}]
        set source_x [expr {$index == 0 ? $left : $right}]
        rect metal1 [expr {$source_x - 0.115}] 0.3 [expr {$source_x + 0.115}] $nbottom
        drop $drain_x $y
        rect metal1 [expr {$x - 0.15}] [expr {$nbottom + $w + 0.16}] [expr {$x + 0.15}] [expr {[dict get $low en] + 0.16}]
        drop $x [dict get $low en]
    }
    track 32.3 34.2 $y
    riser 33.25 $y [dict get $low pedb]

    # power-down pull-ups, sources on the n-tap rail and gates down to the upper channel
    # Each entry is the device, its x, and the x and level where its drain joins its line (none: on the drain).
    track 100.5 125.7 [dict get $pbank_track pfeed]
    set pullups {
        xmub 33.3 vbp 32.3 102.5
        xmua 35.5 ctrl 34.5 103.1
        xmuc 57.0 vcp none 105.5
        xmuf 126.5 pfeed 125.5 103.0
        xmul 128.2 vbl 127.5 79.6
        xmpe 130.5 enb 128.5 105.5
    }
    foreach {name x drain line level} $pullups {
        lassign $switch_size($name) w l
        pfet $name sky130_fd_pr__pfet_01v8 $x $ptop $w $l 1
        lassign [strips $x $l 1] drain_x source_x
        rect metal1 [expr {$source_x - 0.115}] $ptop [expr {$source_x + 0.115}] [expr {$ntap_y + 0.4}]
        drop $drain_x [expr {$ptop - 0.5}]
        if {$line ne "none"} {
            track [expr {min($drain_x, $line) - 0.2}] [expr {max($drain_x, $line) + 0.2}] [expr {$ptop - 0.5}]
            via_m2m3 $line [expr {$ptop - 0.5}]
            if {$level != $ptop - 0.5} {
                riser $line $level [expr {$ptop - 0.5}]
            }
        }
        set bottom [expr {$ptop - $w}]
        rect metal1 [expr {$x - 0.15}] [expr {[dict get $high en] - 0.16}] [expr {$x + 0.15}] [expr {$bottom - 0.205}]
        drop $x [dict get $high en]
    }

    # substrate tap row under the nmos band
    tap_row psub 0.5 [expr {$block_right - 0.5}] 0.0

    # n-tap row over the pmos band
    tap_row nsub 0.5 [expr {$block_right - 0.5}] $ntap_y
    rect nwell 0.0 89.5 $block_right [expr {$ntap_y + 1.2}]

    # ports and probed nets
    foreach net {iref vg vlo en vbn} {
        set y [dict get $low $net]
        pin $net metal2 [expr {$last - 1.0}] [expr {$y - 0.2}] $last [expr {$y + 0.2}]
    }
    set y [dict get $high vbl]
    pin vbl metal2 [expr {$last - 1.0}] [expr {$y - 0.2}] $last [expr {$y + 0.2}]
    set y [dict get $high vbp]
    pin vbp metal2 50.3 [expr {$y - 0.2}] 51.3 [expr {$y + 0.2}]
    pin outp metal3 3.7 35.5 4.3 36.5
    pin outn metal3 25.7 35.5 26.3 36.5
    pin vdd metal1 0.6 [expr {$ntap_y + 0.1}] 1.6 [expr {$ntap_y + 0.6}]
    pin vss metal1 0.6 0.1 1.6 0.6
    foreach net {sense ref ped} {
        set y [dict get $low $net]
        tag $net metal2 33.0 [expr {$y - 0.2}] 34.0 [expr {$y + 0.2}]
    }
    tag ctrl metal2 [expr {$pair_x - 1.0}] 6.2 $pair_x 6.6
    tag pfeed metal2 [expr {$bank_x - 1.0}] [expr {[dict get $bank_track pfeed] - 0.2}] $bank_x [expr {[dict get $bank_track pfeed] + 0.2}]
    tag vcp metal2 [expr {$bank_x - 1.0}] [expr {[dict get $bank_track vcp] - 0.2}] $bank_x [expr {[dict get $bank_track vcp] + 0.2}]
}
