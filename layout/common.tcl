# Drawing helpers shared by the layout scripts

# We work in um throughout and keep every coordinate on the 5 nm grid.
proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Via stacks
# A stripe via grows its metal along the stripe, so that the m1 of two close S/D stripes keeps its spacing.
proc via1 {x y {along v}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    if {$along eq "v"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    } else {
        rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    }
}

proc via2 {x y} {
    box values [grid [expr {$x - 0.14}]]um [grid [expr {$y - 0.14}]]um [grid [expr {$x + 0.14}]]um [grid [expr {$y + 0.14}]]um
    sky130::via2_draw
}

proc via3 {x y} {
    box values [grid [expr {$x - 0.16}]]um [grid [expr {$y - 0.16}]]um [grid [expr {$x + 0.16}]]um [grid [expr {$y + 0.16}]]um
    sky130::via3_draw
}

# Stub from a device's contact to its net's track in a channel, on m2
proc stub {channel net x y} {
    global tracks reach
    set target [dict get [dict get $tracks $channel] $net]
    rect m2 [expr {$x - 0.14}] [expr {min($y, $target)}] [expr {$x + 0.14}] [expr {max($y, $target)}]
    via2 $x $target
    lappend reach($channel,$net) $x
}

# Tracks and trunks
# Each m3 track spans the stubs that reach it and its net's trunk, and each m2 trunk spans the
# tracks and taps of its net.
proc draw_tracks {} {
    global tracks trunks reach
    foreach channel [dict keys $tracks] {
        dict for {net y} [dict get $tracks $channel] {
            set xs $reach($channel,$net)
            if {[dict exists $trunks $net]} {
                set trunk [dict get $trunks $net]
                lappend xs $trunk
                via2 $trunk $y
                lappend reach(trunk,$net) $y
            }
            rect m3 [expr {min([tcl::mathfunc::min {*}$xs]) - 0.3}] [expr {$y - 0.2}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.2}]
        }
    }
    foreach {net x} $trunks {
        set ys $reach(trunk,$net)
        if {[info exists reach(tap,$net)]} {
            lappend ys {*}$reach(tap,$net)
        }
        rect m2 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
            [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }
}
