# caber_int1 layout: four device rows over channels of m3 tracks, the resistor strings and the MIM to the right

source layout/common.tcl

# Substrate or well tap, upright, centred on x
proc tap {well x y1 y2} {
    set plus [expr {$well eq "n" ? "nsd" : "psd"}]
    set contact [expr {$well eq "n" ? "nsc" : "psc"}]
    rect $plus [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect li [expr {$x - 0.085}] [expr {$y1 + 0.04}] [expr {$x + 0.085}] [expr {$y2 - 0.04}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    rect m1 [expr {$x - 0.145}] [expr {$y1 + 0.14}] [expr {$x + 0.145}] [expr {$y2 - 0.14}]
}

# Device cells
# Each unit is drawn once by the kit's generator, centred on its own origin, with S/D stripes that
# alternate from a drain stripe on the left and a gate contact on every finger above and below.
# Gates of 0.35 um and shorter get a lower contact only, because the m1 of an unused contact on them
# is under the m1 area rule, so they sit in rows whose gates are wired downwards.
# Each side of the mirror is two four-finger units, eight fingers of W = 16 um.
set devices {
    input   {sky130_fd_pr__pfet_01v8     10   2    11 {}}
    pdummy  {sky130_fd_pr__pfet_01v8     10   2    1  {}}
    tail    {sky130_fd_pr__pfet_01v8_lvt 15   4    1  {}}
    tailc   {sky130_fd_pr__pfet_01v8_lvt 15   1    1  {}}
    mirror  {sky130_fd_pr__pfet_01v8_lvt 16   1    4  {}}
    pcasc   {sky130_fd_pr__pfet_01v8_lvt 4    1    1  {}}
    feed    {sky130_fd_pr__pfet_01v8_lvt 13   4    1  {}}
    feedc   {sky130_fd_pr__pfet_01v8_lvt 13   1    1  {}}
    preset  {sky130_fd_pr__pfet_01v8_lvt 4    0.35 1  {topc 0}}
    pinv    {sky130_fd_pr__pfet_01v8     0.84 0.15 1  {topc 0}}
    sink    {sky130_fd_pr__nfet_01v8     16   4    1  {}}
    follow  {sky130_fd_pr__nfet_03v3_nvt 10   0.5  10 {}}
    fsink   {sky130_fd_pr__nfet_01v8     2    4    4  {}}
    fsinkc  {sky130_fd_pr__nfet_01v8     2    1    8  {}}
    ncasc   {sky130_fd_pr__nfet_01v8     6    0.5  1  {}}
    select  {sky130_fd_pr__nfet_01v8     1    0.15 1  {topc 0}}
    nreset  {sky130_fd_pr__nfet_01v8_lvt 2    0.15 1  {topc 0}}
    ninv    {sky130_fd_pr__nfet_01v8     0.42 0.15 1  {topc 0}}
}

foreach {name spec} $devices {
    lassign $spec model width length fingers extra
    load caber_int1_$name
    box values 0 0 0 0
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] \
        [list w $width l $length nf $fingers m 1 guard 0 topc 1 botc 1] $extra]
}

# Resistor cells, one segment a stripe
# The kit has no generator at W = 2 um, so the 2.85 um one draws it narrower, which Magic
# extracts as the plain res_high_po.
set resistors {
    long  {sky130_fd_pr__res_high_po_2p85 2    78.67}
    short {sky130_fd_pr__res_high_po_2p85 2    44.37}
    cas   {sky130_fd_pr__res_high_po_0p35 0.35 74.5}
    mres  {sky130_fd_pr__res_high_po_0p35 0.35 62.5}
}

foreach {name spec} $resistors {
    lassign $spec model width length
    load caber_int1_$name
    box values 0 0 0 0
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] \
        [list w $width l $length nx 1 guard 0]]
}

load caber_int1

# Strings: resistor cell, first and last node, segments
# A string turns at the top after each odd segment, so both ends of an even string are at the bottom.
set strings {
    dummy {long vss vss 1}
    srcn  {short tail srcn 2}
    srcp  {short tail srcp 2}
    ref   {long refsrc vss 8}
    sinka {long sinksa vss 8}
    sinkb {long sinksb vss 8}
    cas   {cas ngate ncas 1}
    mra   {mres vdd msrca 2}
    mrb   {mres vdd msrcb 2}
}

# The sink strings are common centroid (A B B A four times), flanked by the replica's string and
# the pair's source resistors, with a dummy stripe at each end.
set stripes [list dummy srcn srcn ref ref ref ref \
    {*}[lrepeat 4 sinka sinkb sinkb sinka] ref ref ref ref srcp srcp dummy cas mra mrb mrb mra]

proc node {string index} {
    global strings
    lassign [dict get $strings $string] cell first last count
    if {$index == 0} {
        return $first
    }
    if {$index == $count} {
        return $last
    }
    return ${string}_$index
}

# Channels
# Each channel holds a lower group of tracks, fed by stubs rising from the row below, and an upper group
# fed by stubs falling from the row above, so that no two stubs ever overlap. The resistors' lower
# ends share c0u and their upper ends c4l with the rows, beside them.
set channels {
    c0u 1.0   {vdd calb cal vss rst_int ncas tail srcn srcp sinksa sinksb refsrc ngate vbn vbnc msrca msrcb}
    c1l 28.4  {inp bl ref inn vss calb rstb v1 vrst mira folda foldb mgate fsinkc}
    c1u 39.6  {folda foldb sinksa sinksb ngate refsrc vss vdd mgate}
    c2l 62.0  {ngate vss mira}
    c2u 64.8  {folda foldb srcn srcp vdd}
    c3l 80.6  {inn inp vdd}
    c3u 83.4  {vbp vbpc vdd mgate rstb cal rst_int vbn vbnc}
    c4l 107.4 {v1 vss tailc vdd tail srca srcb mira refc ncas vrst calb rstb msrca msrcb}
}

# inner nodes of the strings
array set inner {c0u {} c4l {}}
foreach string {srcn srcp ref sinka sinkb mra mrb} {
    set count [lindex [dict get $strings $string] 3]
    for {set index 1} {$index < $count} {incr index} {
        lappend inner([expr {$index % 2 ? "c4l" : "c0u"}]) [node $string $index]
    }
}

set tracks {}
foreach {channel base nets} $channels {
    if {[info exists inner($channel)]} {
        lappend nets {*}$inner($channel)
    }
    set y $base
    foreach net $nets {
        dict set tracks $channel $net $y
        set y [expr {$y + 0.8}]
    }
}

# Rows: centre height, the channels that gates and S/D stripes reach, then units as cell and drain, gate, source.
# "tap NET" puts a substrate or well tap beside the last unit, tied to its source stripe where that
# is on NET, and "space" parts the n-wells or clears the native follower. The input pair (A B B A, 11 fingers each) sits in one well on vdd, and
# the sinks with the replica (R A B B A R), the mirror and its cascodes (A B B A) are common centroid,
# all between dummies. The tail and its cascode stay whole, because the kit's models give narrower
# fingers a different threshold.
set rows {
    n1 24.2 c0u c1l {
        select {inp calb bl}  select {inp cal ref}  select {inn vdd vss}  select {inn vss vss}  tap vss
        ninv {calb cal vss}  ninv {rstb rst_int vss}  tap vss  nreset {v1 rst_int vrst}  tap vss
        ncasc {mira ncas folda}  ncasc {v1 ncas foldb}  tap vss
        fsinkc {mgate vbnc fsinkc}  tap vss  fsink {fsinkc vbn vss}  tap vss  fsink {fsinkc vbn vss}  tap vss
    }
    n2 52.5 c2l c1u {
        sink {vss vss vss}  tap vss
        sink {ngate ngate refsrc}  sink {folda ngate sinksa}  sink {foldb ngate sinksb}  tap vss
        sink {foldb ngate sinksb}  sink {folda ngate sinksa}  sink {ngate ngate refsrc}
        sink {vss vss vss}  tap vss  space 2.0  follow {vdd mira mgate}  space 2.0  tap vss
    }
    p1 74.2 c3l c2u {
        pdummy {vdd vdd vdd}  tap vdd
        input {folda inn srcn}  tap vdd  input {foldb inp srcp}  tap vdd  input {foldb inp srcp}  tap vdd
        input {folda inn srcn}  tap vdd  pdummy {vdd vdd vdd}  tap vdd
    }
    p2 98.5 c3u c4l {
        tail {tailc vbp vdd}  tap vdd  tailc {tail vbpc tailc}
        mirror {vdd vdd vdd}  tap vdd  mirror {srca mgate msrca}  tap vdd  mirror {srcb mgate msrcb}  tap vdd
        mirror {srcb mgate msrcb}  tap vdd  mirror {srca mgate msrca}  tap vdd  mirror {vdd vdd vdd}  tap vdd
        pcasc {vdd vdd vdd}  pcasc {mira vbpc srca}  pcasc {v1 vbpc srcb}
        pcasc {v1 vbpc srcb}  pcasc {mira vbpc srca}  pcasc {vdd vdd vdd}
        feed {refc vbp vdd}  tap vdd  feedc {ncas vbpc refc}
        preset {v1 rstb vrst}  pinv {calb cal vdd}  pinv {rstb rst_int vdd}  tap vdd
    }
}

set left 13.4
set gap 0.8
array set reach {}

set right 0
set wells {}
foreach {row height gate_channel stripe_channel units} $rows {
    set x $left
    set pmos [string match p* $row]
    set well_start $x
    set gates_below [expr {[lindex [dict values [dict get $tracks $gate_channel]] 0] < $height}]
    set tallest 0
    foreach {cell nets} $units {
        if {[dict exists $devices $cell]} {
            set tallest [expr {max($tallest, [lindex [dict get $devices $cell] 1])}]
        }
    }
    foreach {cell nets} $units {
        if {$cell eq "space"} {
            lappend wells $well_start [expr {$x - $gap}]
            set x [expr {$x + $nets}]
            set well_start $x
            continue
        }
        if {$cell eq "tap"} {
            if {$x == $well_start} {
                set centre [expr {$x + 0.25}]
                set x [expr {$centre + 0.65}]
            } else {
                set centre [expr {$x - $gap + 0.65}]
                set x [expr {$centre + 0.25 + $gap}]
            }
            set half [expr {max($tallest, 1.0) / 2.0}]
            tap [expr {$pmos ? "n" : "p"}] $centre [expr {$height - $half}] [expr {$height + $half}]
            if {$nets eq $net} {
                set level [expr {$height + $shift}]
                rect m1 [expr {$stripe - 0.13}] [expr {$level - 0.13}] [expr {$centre + 0.145}] [expr {$level + 0.13}]
            } else {
                set level [expr {$height + ($gates_below ? 1 : -1) * ($half - 0.18)}]
                via1 $centre $level v
                stub $stripe_channel $nets $centre $level
            }
            continue
        }
        lassign [dict get $devices $cell] model width length fingers extra
        lassign $nets drain gate source
        set pitch [expr {$length + 0.29}]
        set centre [expr {$x + ($fingers * $pitch + 0.29) / 2.0}]
        set to_contact [expr {$pmos ? 0.32 : 0.275}]

        # The generator centres a unit on its bounding box, which a missing upper contact makes lopsided.
        set lift 0
        if {[dict exists $extra topc]} {
            set lift [expr {-($to_contact + 0.035) / 2.0}]
        }
        box values [grid $centre]um [grid [expr {$height + $lift}]]um [grid $centre]um [grid [expr {$height + $lift}]]um
        getcell caber_int1_$cell child 0 0

        # gate contacts on the side of the gate channel, S/D vias pushed to the far end of their stripes
        set pad [expr {$width / 2.0 + $to_contact}]
        set shift [expr {0.18 - $width / 2.0}]
        if {$gates_below} {
            set pad [expr {-$pad}]
            set shift [expr {-$shift}]
        }

        # S/D stripes, then one gate stub a finger
        for {set index 0} {$index <= $fingers} {incr index} {
            set stripe [expr {$centre + ($index - $fingers / 2.0) * $pitch}]
            set net [expr {$index % 2 ? $source : $drain}]
            via1 $stripe [expr {$height + $shift}] v
            stub $stripe_channel $net $stripe [expr {$height + $shift}]
        }
        for {set index 0} {$index < $fingers} {incr index} {
            set finger [expr {$centre + ($index - ($fingers - 1) / 2.0) * $pitch}]
            via1 $finger [expr {$height + $pad}] h
            stub $gate_channel $gate $finger [expr {$height + $pad}]
        }

        set x [expr {$x + $fingers * $pitch + 0.29 + $gap}]
    }
    set end($row) [expr {$x - $gap}]
    set right [expr {max($right, $end($row))}]
    if {$pmos} {
        lappend wells $well_start $end($row)
        foreach {x1 x2} $wells {
            rect nwell [expr {$x1 - 0.4}] [expr {$height - $tallest / 2.0 - 0.6}] \
                [expr {$x2 + 0.4}] [expr {$height + $tallest / 2.0 + 0.6}]
        }
        set wells {}
    }
}

# Trunks
# Nets that use more than one channel meet on m2 trunks in a column left of the rows. Those that
# also reach the resistors stand between the rows and the resistors instead.
set trunks {}
set x 0.5
foreach net {vss vdd folda foldb mira mgate vbn vbnc v1 vrst rstb rst_int cal calb inp inn} {
    dict set trunks $net $x
    set x [expr {$x + 0.8}]
}
set x [expr {$right + 1.0}]
foreach net {ncas ngate tail srcn srcp sinksa sinksb refsrc msrca msrcb} {
    dict set trunks $net $x
    set x [expr {$x + 0.8}]
}

# Resistor stripes, centred between c0u and c4l
set bottom [expr {[tcl::mathfunc::max {*}[dict values [dict get $tracks c0u]]] + 0.2}]
set top [expr {[dict get [dict get $tracks c4l] v1] - 0.2}]
set middle [expr {($bottom + $top) / 2.0}]
set x [expr {$x + 1.5}]
set last_width 0
array set segment {}
foreach string $stripes {
    lassign [dict get $strings $string] cell
    lassign [dict get $resistors $cell] model width length
    set x [expr {$x + ($last_width + $width) / 2.0 + 0.5}]
    set last_width $width
    box values [grid $x]um [grid $middle]um [grid $x]um [grid $middle]um
    getcell caber_int1_$cell child 0 0

    set index [expr {[incr segment($string)] - 1}]
    set count [lindex [dict get $strings $string] 3]
    set index [expr {$index % $count}]
    set ends [list [node $string $index] [node $string [expr {$index + 1}]]]
    if {$index % 2} {
        set ends [lreverse $ends]
    }
    set head [expr {($length - 0.16) / 2.0 + 1.08}]
    via1 $x [expr {$middle - $head}] v
    stub c0u [lindex $ends 0] $x [expr {$middle - $head}]
    via1 $x [expr {$middle + $head}] v
    stub c4l [lindex $ends 1] $x [expr {$middle + $head}]
}
set resistor_end [expr {$x + $last_width / 2.0}]

# MIM to the right, bottom plate on the vss track of c4l, top plate to the v1 track below it
set cap_x [expr {$resistor_end + 4.0 + 12.13}]
set cap_y [expr {[dict get [dict get $tracks c4l] vss] + 1.0 - 11.4}]
load caber_int1_cap
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    {w 22.4 l 22.4 nx 1 ny 1}]
load caber_int1
box values [grid $cap_x]um [grid $cap_y]um [grid $cap_x]um [grid $cap_y]um
getcell caber_int1_cap child 0 0

set plate [expr {$cap_x - 12.13}]
lappend reach(c4l,vss) [expr {$plate + 0.5}]
set strap [expr {$plate - 2.0}]
set level [dict get [dict get $tracks c4l] v1]
lappend reach(c4l,v1) $strap
via3 $strap $level
rect m4 [expr {$strap - 0.2}] [expr {$level - 0.2}] [expr {$cap_x - 10.0}] [expr {$level + 0.2}]

# Source capacitors in a column of their own, srcn's below srcp's, bottom plates on tail
# The tail reaches both bottom plates up their middle, and each top plate takes an m4
# strap from its track in c0u, run up the left of the column clear of the other capacitor.
set side 36.0
set column [expr {$cap_x + 11.2 + 8.0 + $side / 2.0}]
load caber_int1_source_cap
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [list w $side l $side nx 1 ny 1]]
load caber_int1
set lowest [expr {[tcl::mathfunc::max {*}[dict values [dict get $tracks c0u]]] + 2.5 + $side / 2.0}]
set tail_y [dict get [dict get $tracks c0u] tail]
set centres {}
foreach {net offset} {srcn 2.5 srcp 4.0} {
    set centre [expr {$lowest + [llength $centres] * ($side + 4.0)}]
    lappend centres $centre
    box values [grid $column]um [grid $centre]um [grid $column]um [grid $centre]um
    getcell caber_int1_source_cap child 0 0
    set strap [expr {$column - $side / 2.0 - $offset}]
    set level [dict get [dict get $tracks c0u] $net]
    lappend reach(c0u,$net) $strap
    via3 $strap $level
    rect m4 [expr {$strap - 0.2}] [expr {$level - 0.2}] [expr {$strap + 0.2}] [expr {$centre + 0.2}]
    rect m4 [expr {$strap - 0.2}] [expr {$centre - 0.2}] [expr {$column - $side / 2.0 + 2.0}] [expr {$centre + 0.2}]
}
# An m3 riser joins the tail's via below the column to both bottom plates, which must not see a via
# under the capacitor itself.
set foot [expr {$lowest - $side / 2.0 - 2.0}]
lappend reach(c0u,tail) $column
via2 $column $tail_y
rect m2 [expr {$column - 0.15}] [expr {$tail_y - 0.2}] [expr {$column + 0.15}] [expr {$foot + 0.2}]
via2 $column $foot
rect m3 [expr {$column - 1.0}] [expr {$foot - 0.2}] [expr {$column + 1.0}] [expr {[lindex $centres end] - $side / 2.0 + 0.5}]

# vbn and vbnc reach the rows only through their trunks, so each gets a short track for its label
foreach net {vbn vbnc} {
    lappend reach(c3u,$net) $left [expr {$left + 2.0}]
}

# Tracks and trunks
draw_tracks

# Ports, labelled on their m3 tracks
set ports {
    vdd c3u vss c0u bl c1l ref c1l cal c0u rst_int c0u vrst c1l v1 c4l
    vbp c3u vbpc c3u vbn c3u vbnc c3u
}
foreach {port channel} $ports {
    set y [dict get [dict get $tracks $channel] $port]
    set x [expr {[tcl::mathfunc::min {*}$reach($channel,$port)]}]
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $port c metal3
    port make
}

select top cell
puts "caber_int1: [magic::i2u [box width]] x [magic::i2u [box height]] um"
file mkdir build/layout
gds write build/layout/caber_int1.gds
quit -noprompt
