# Drawing steps shared by the layout scripts

# paint a rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# label a port on a drawn shape
proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# label an inner net so that benches can probe it after extraction
proc tag {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# place a kit device with its origin at x y
# The generator puts the lower-left corner of the instance at the box, and the device origin is
# the centre of that instance box, so the instance is moved once it exists.
proc place {name device x y args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set bounds [box values]
    set dx [expr {$x - ([lindex $bounds 0] + [lindex $bounds 2]) * 0.0025}]
    set dy [expr {$y - ([lindex $bounds 1] + [lindex $bounds 3]) * 0.0025}]
    if {$dx >= 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
    if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
    select clear
}

# place a kit nfet by the bottom edge of its diffusion, gate contacts on top
proc nfet {name device x bottom w l nf} {
    place $name $device $x [expr {$bottom + $w / 2.0 + 0.155}] w $w l $l nf $nf guard 0 full_metal 1 topc 1 botc 0
}

# place a kit pfet by the top edge of its diffusion, gate contacts below
proc pfet {name device x top w l nf} {
    place $name $device $x [expr {$top - $w / 2.0 - 0.095}] w $w l $l nf $nf guard 0 full_metal 1 topc 0 botc 1
}

# x of the source and drain strips of a device placed at x, left to right
# Fingers shorter than 0.19 um alternate their gate contacts, which spreads the strips to 0.48 um.
proc strips {x l nf} {
    set pitch [expr {$l + 0.29}]
    if {$nf > 1 && $pitch < 0.48} {
        set pitch 0.48
    }
    set list {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend list [expr {$x + ($i - $nf / 2.0) * $pitch}]
    }
    return $list
}

# drop a metal1 stripe at x to metal2 at y through one via1
proc drop {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# paint a rectangle given by any two opposite corners
proc span {layer x1 y1 x2 y2} {
    rect $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

# paint one via area centred on x y
proc cut {via x y width height} {
    set half_width [expr {$width / 2.0}]
    set half_height [expr {$height / 2.0}]
    rect $via [expr {$x - $half_width}] [expr {$y - $half_height}] [expr {$x + $half_width}] [expr {$y + $half_height}]
}

# metal2 to metal3 at x y
proc via_m2m3 {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# metal3 to metal4 at x y
proc via_m3m4 {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# metal1 to metal3 at x y
proc lift {x y} {
    drop $x $y
    via_m2m3 $x $y
}

# metal3 line at x between two metal2 levels, with a via at each end
proc riser {x y1 y2} {
    via_m2m3 $x $y1
    via_m2m3 $x $y2
    span metal3 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
}

# stack vias over one spot, from level to level (0 li, 1 metal1 ... 4 metal4)
proc via_stack {x y from to} {
    set cuts {viali via1 via2 via3}
    set sizes {{0.17 0.17} {0.26 0.32} {0.32 0.4} {0.32 0.4}}
    for {set level $from} {$level < $to} {incr level} {
        lassign [lindex $sizes $level] w h
        rect [lindex $cuts $level] [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
    }

    # Give metal1 its area and via1 its enclosure where the stack starts on li.
    if {$from == 0 && $to > 1} {
        drop $x $y
    }

    # Give metal3 its own pad where the stack passes through.
    if {$from <= 2 && $to > 3} {
        rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

# horizontal metal2 track centred on y
proc track {x1 x2 y} {
    rect metal2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# substrate or well tap row from x1 to x2, bottom edge at y, with its metal1 rail inset from the diffusion
proc tap_row {kind x1 x2 y {rail_inset 0.1}} {
    rect ${kind}diff $x1 $y $x2 [expr {$y + 0.7}]
    rect ${kind}diffcont [expr {$x1 + 0.2}] [expr {$y + 0.2}] [expr {$x2 - 0.2}] [expr {$y + 0.5}]
    rect locali [expr {$x1 + 0.1}] [expr {$y + 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.55}]
    rect viali [expr {$x1 + 0.2}] [expr {$y + 0.2}] [expr {$x2 - 0.2}] [expr {$y + 0.5}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y + $rail_inset}] [expr {$x2 - 0.1}] [expr {$y + 0.7 - $rail_inset}]
}

# substrate or well tap column from y1 to y2, left edge at x, with its metal1 rail inset from the diffusion
proc tap_column {kind x y1 y2 {rail_inset 0.1}} {
    rect ${kind}diff $x $y1 [expr {$x + 0.7}] $y2
    rect ${kind}diffcont [expr {$x + 0.2}] [expr {$y1 + 0.2}] [expr {$x + 0.5}] [expr {$y2 - 0.2}]
    rect locali [expr {$x + 0.15}] [expr {$y1 + 0.1}] [expr {$x + 0.55}] [expr {$y2 - 0.1}]
    rect viali [expr {$x + 0.2}] [expr {$y1 + 0.2}] [expr {$x + 0.5}] [expr {$y2 - 0.2}]
    rect metal1 [expr {$x + $rail_inset}] [expr {$y1 + 0.1}] [expr {$x + 0.7 - $rail_inset}] [expr {$y2 - 0.1}]
}

# write the GDS of the top cell, or stop magic with an error
proc finish {cell} {
    select top cell
    gds write ../../gds/$cell.gds
    quit -noprompt
}

# run a block's drawing steps and fail loudly on any Tcl error
proc draw {cell body} {
    load $cell -silent
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "layout of $cell failed: $message"
        exit 1
    }
    finish $cell
}
