# caber_feedback layout: the unit array at the bottom, device rows over channels of m3 tracks above it

source layout/common.tcl

# Substrate or well tap, an m1 strip from x1 to x2
proc tap {net y x1 x2} {
    set plus [expr {$net eq "vss" ? "psd" : "nsd"}]
    set contact [expr {$net eq "vss" ? "psc" : "nsc"}]
    rect $plus $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.14}] [expr {$y - 0.145}] [expr {$x2 - 0.14}] [expr {$y + 0.145}]
}

# Device cells
# Each device is drawn once by the kit's generator, centred on its own origin, with its drain stripe
# on the left, its source stripe on the right and a gate contact above and below. Gates shorter than
# 0.4 um get their upper contact only, since a lone lower one is below the m1 area rule, so they sit
# in rows whose gates face up. The last column is the number of devices in series.
set devices {
    unit        {sky130_fd_pr__nfet_01v8     0.5  20   5}
    reference   {sky130_fd_pr__nfet_01v8     0.5  4    5}
    replica     {sky130_fd_pr__nfet_01v8     0.5  13.5   5}
    sink        {sky130_fd_pr__nfet_01v8     0.5  20   1}
    ncasc       {sky130_fd_pr__nfet_01v8     0.5  5    1}
    pull        {sky130_fd_pr__nfet_01v8     2    4    1}
    pullc       {sky130_fd_pr__nfet_01v8     2    1    1}
    level       {sky130_fd_pr__nfet_01v8_lvt 8    2    1}
    follower    {sky130_fd_pr__nfet_01v8_lvt 24   2    1}
    native      {sky130_fd_pr__nfet_03v3_nvt 8    0.9  1}
    ninv        {sky130_fd_pr__nfet_01v8     0.42 0.15 1}
    steer       {sky130_fd_pr__nfet_01v8     0.42 1    1}
    nswitch     {sky130_fd_pr__nfet_01v8_lvt 0.42 0.15 1}
    copy        {sky130_fd_pr__pfet_01v8_lvt 0.5  6.67 1}
    second      {sky130_fd_pr__pfet_01v8_lvt 3.2  6.67 1}
    tenth       {sky130_fd_pr__pfet_01v8_lvt 0.42 7.85 1}
    prefc       {sky130_fd_pr__pfet_01v8_lvt 3    1.25 1}
    spanc       {sky130_fd_pr__pfet_01v8_lvt 2.6  1.25 1}
    secondc     {sky130_fd_pr__pfet_01v8_lvt 2.55 1.25 1}
    tenthc      {sky130_fd_pr__pfet_01v8_lvt 0.42 2.14 1}
    refp        {sky130_fd_pr__pfet_01v8_lvt 12   9.5  1}
    refpb       {sky130_fd_pr__pfet_01v8_lvt 12   2    1}
    boost       {sky130_fd_pr__pfet_01v8_lvt 12   4    1}
    boostswitch {sky130_fd_pr__pfet_01v8     0.42 0.5  1}
    startload   {sky130_fd_pr__pfet_01v8_lvt 0.42 20   3}
    pinv        {sky130_fd_pr__pfet_01v8     0.42 0.15 1}
    pswitch     {sky130_fd_pr__pfet_01v8_lvt 0.42 0.35 1}
}

foreach {name spec} $devices {
    lassign $spec model width length
    load caber_feedback_$name
    box values 0 0 0 0
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] \
        [list w $width l $length nf 1 m 1 guard 0 topc 1 botc [expr {$length >= 0.4}]]]
}

load caber_feedback

# Stacks
# Devices in series stand gap um apart, their facing stripes joined on m1 and their gate bars joined
# on the side given. Returns the outer stripes, the gate bar's height and the stack's right end.
proc stack {name x y side {gap 0.4}} {
    global devices
    lassign [dict get $devices $name] model width length count
    set to_contact [expr {[string match *pfet* $model] ? 0.32 : 0.275}]
    set pitch [expr {$length + 0.58 + $gap}]

    # The generator centres a unit on its bounding box, which a missing lower contact makes lopsided.
    set lift [expr {$length < 0.4 ? ($to_contact + 0.035) / 2.0 : 0}]
    for {set i 0} {$i < $count} {incr i} {
        set centre [expr {$x + 0.29 + $length / 2.0 + $i * $pitch}]
        box values [grid $centre]um [grid [expr {$y + $lift}]]um [grid $centre]um [grid [expr {$y + $lift}]]um
        getcell caber_feedback_$name child 0 0
        if {$i > 0} {
            rect m1 [expr {$centre - $pitch + $length / 2.0 + 0.03}] [expr {$y - $width / 2.0}] \
                [expr {$centre - $length / 2.0 - 0.03}] [expr {$y + $width / 2.0}]
        }
    }
    set bar [expr {$y + $side * ($width / 2.0 + $to_contact)}]
    set end [expr {$centre + $length / 2.0 + 0.29}]
    rect m1 [expr {$x + 0.31}] [expr {$bar - 0.115}] [expr {$end - 0.31}] [expr {$bar + 0.115}]
    return [list [expr {$x + 0.145}] [expr {$end - 0.145}] $bar $end]
}

# Unit array
# One column of stacks, drains to the left, sources to the right. Every bit's units, and the
# reference and diode rows, are mirrored about the centre row, which holds trim0. The lower half is
# the upper half mirrored with the reference (r) and diode (g) rows exchanged: 3 + 5 + 6 = 1 + 2 + 4 + 7
# puts both centroids on the centre row. A row is a unit stack (f for the fixed part, 0 to 4 for a
# trim bit, d a dummy), three reference stacks (r, g), the start replica (s) or a substrate tap (t).
set upper {
    g g r g r r g t
    f 4 f 3 f 4 f 2 f t
    f 4 f 3 f 4 f 1 f t
    4 f 3 f 4 f f 2 t
    f 4 f 3 f 4 f d t
}
set lower {}
foreach row [lreverse $upper] {
    lappend lower [string map {r g g r} $row]
}
set array [concat $lower 0 $upper s t]
set array_nets {
    f dac 0 trim0_drain 1 trim1_drain 2 trim2_drain 3 trim3_drain 4 trim4_drain
    r reference g unit_gate s start
}

# Rows: gate side (1 up, -1 down), then units as cell and drain, gate, source.
# The copy units are interdigitated over two rows facing each other, in common centroid: P for the
# reference diode and S for Ispan. The I2 copy takes the centre of one row, and the Ispan/10 copy
# and a dummy stand either side of the other's centre.
set dummy {copy {vdd vdd vdd}}
set P {copy {pref_cascode dac vdd}}
set S {copy {span_cascode dac vdd}}
set rows [list \
    n1 -1 {
        ncasc {tenth_gate vbnc tenth_diode}  sink {tenth_diode tenth_gate vss}
        sink {sink_cascode tenth_gate vss}  ncasc {v1 vbnc sink_cascode}
        pull {pull_cascode0 vbn vss}  pullc {unit_gate vbnc pull_cascode0}
        pullc {unit_gate vbnc pull_cascode1}  pull {pull_cascode1 vbn vss}
        level {reference_gate reference_gate reference}  follower {follower_drain reference_gate unit_gate}
        native {vdd reference_gate follower_drain}
    } \
    n2 1 {
        ninv {trim0_b trim0 vss}  ninv {trim0_on trim0_b vss}  steer {dac trim0_on trim0_drain}  steer {vdd trim0_b trim0_drain}
        ninv {trim1_b trim1 vss}  ninv {trim1_on trim1_b vss}  steer {dac trim1_on trim1_drain}  steer {vdd trim1_b trim1_drain}
        ninv {trim2_b trim2 vss}  ninv {trim2_on trim2_b vss}  steer {dac trim2_on trim2_drain}  steer {vdd trim2_b trim2_drain}
        ninv {trim3_b trim3 vss}  ninv {trim3_on trim3_b vss}  steer {dac trim3_on trim3_drain}  steer {vdd trim3_b trim3_drain}
        ninv {trim4_b trim4 vss}  ninv {trim4_on trim4_b vss}  steer {dac trim4_on trim4_drain}  steer {vdd trim4_b trim4_drain}
        ninv {start_b start vss}
        nswitch {v1 q span}  nswitch {vdump qb span}  nswitch {v2 q second}  nswitch {vdump qb second}
    } \
    p1 -1 {
        prefc {dac vbpc pref_cascode}  spanc {span vbpc span_cascode}  secondc {second vbpc second_cascode}
        tenthc {tenth_gate vbpc tenth_cascode}  refp {refp_top vbp vdd}  boost {boost vbp vdd}
        boostswitch {reference_gate start_b boost}
        refpb {reference_gate vbp refp_top}  refpb {reference_gate vbp refp_top}  refpb {reference_gate vbp refp_top}
        refpb {reference_gate vbp refp_top}  refpb {reference_gate vbp refp_top}  refpb {reference_gate vbp refp_top}
        refpb {reference_gate vbp refp_top}  refpb {reference_gate vbp refp_top}
    } \
    p2 1 [concat $dummy $S $P $S $P {second {second_cascode dac vdd}} $P $S $P $S $dummy] \
    p3 -1 [concat $dummy $P $S $P {tenth {tenth_cascode dac vdd}} $S $dummy $P $S $P $dummy] \
    p4 1 {
        pinv {trim0_b trim0 vdd}  pinv {trim0_on trim0_b vdd}  pinv {trim1_b trim1 vdd}  pinv {trim1_on trim1_b vdd}
        pinv {trim2_b trim2 vdd}  pinv {trim2_on trim2_b vdd}  pinv {trim3_b trim3 vdd}  pinv {trim3_on trim3_b vdd}
        pinv {trim4_b trim4 vdd}  pinv {trim4_on trim4_b vdd}  pinv {start_b start vdd}
        pswitch {v1 qb span}  pswitch {vdump q span}  pswitch {v2 qb second}  pswitch {vdump q second}
        startload {start vbp vdd}
    } \
]

# Channels
# Channel k lies under row k. Its lower tracks take the stubs rising from the row below and its upper
# tracks the stubs falling from row k, so that no two stubs ever overlap.
set count [expr {[llength $rows] / 3}]
set k 0
foreach {row side units} $rows {
    set half($k) 0
    set gates {}
    set stripes {}
    foreach {cell nets} $units {
        set half($k) [expr {max($half($k), [lindex [dict get $devices $cell] 1] / 2.0 + 0.8)}]
        lassign $nets drain gate source
        lappend gates $gate
        lappend stripes $drain $source
    }
    if {$side > 0} {
        set falling($k) [lsort -unique $stripes]
        set rising([expr {$k + 1}]) [lsort -unique $gates]
    } else {
        set falling($k) [lsort -unique $gates]
        set rising([expr {$k + 1}]) [lsort -unique $stripes]
    }
    incr k
}
set rising(0) {}
set falling($count) {}

# Array rows from the bottom, 1.7 um apart, a tap taking 0.5 um more
set pitch 1.7
set y 0.5
foreach row $array {
    if {$row eq "t"} {
        lappend array_rows [list t [expr {$y + 0.25}]]
        set y [expr {$y + 0.5}]
    } else {
        lappend array_rows [list $row [expr {$y + $pitch / 2.0}]]
        set y [expr {$y + $pitch}]
    }
}

set tracks {}
for {set k 0} {$k <= $count} {incr k} {
    set lowest($k) [expr {$y + 0.8}]
    dict set tracks $k:l {}
    dict set tracks $k:u {}
    foreach group {l u} nets [list $rising($k) $falling($k)] {
        foreach net $nets {
            set y [expr {$y + 0.8}]
            dict set tracks $k:$group $net $y
        }
    }
    set highest($k) $y
    if {$k < $count} {
        set centre($k) [expr {$y + 0.8 + $half($k)}]
        set y [expr {$centre($k) + $half($k)}]
    }
}
set top [expr {$y + 0.8}]

# Trunks
# Nets of the array, nets with more than one track and the supplies meet on m2 trunks in a column
# left of everything.
set trunk_nets {vss vdd dac trim0_drain trim1_drain trim2_drain trim3_drain trim4_drain reference unit_gate start}
foreach channel [dict keys $tracks] {
    foreach net [dict keys [dict get $tracks $channel]] {
        incr uses($net)
        if {$uses($net) > 1 && $net ni $trunk_nets} {
            lappend trunk_nets $net
        }
    }
}
set trunks {}
set x 0.5
foreach net $trunk_nets {
    dict set trunks $net $x
    set x [expr {$x + 0.7}]
}
set left [expr {$x + 1.0}]
array set reach {}

# Junction centres of a stack, left to right
proc junctions {name x gap} {
    global devices
    lassign [dict get $devices $name] model width length count
    set pitch [expr {$length + 0.58 + $gap}]
    set centres {}
    for {set i 1} {$i < $count} {incr i} {
        lappend centres [expr {$x + 0.29 + $i * $pitch - ($pitch - $length) / 2.0}]
    }
    return $centres
}

# Array stacks
# Drains and gates run left on m1 to their trunks, sources right on m2 to a vss trunk of their own.
# Reference stacks are diodes, drain tied to gate, with one gate line along the row.
set unit_gap 1.42
set unit_pitch [expr {[lindex [dict get $devices unit] 2] + 0.58 + $unit_gap}]
set array_end [expr {$left + 5 * $unit_pitch - $unit_gap}]
set array_vss [expr {$array_end + 1.0}]

# Straps
# The stacks of a group are joined at every junction by an m2 strap of their own, so that they are
# parallel device by device and the extraction merges them. A unit junction holds one strap for the
# fixed part and one for each trim bit but trim0, a reference junction one each for r and g.
# The three stacks of a reference row stand where the unit straps pass over one of their gates, clear
# of their own straps and source vias. Their straps are joined by m3 links between the rows.
set strap_pitch 0.4
set link_pitch 0.42
set unit_slots {f 1 2 3 4}
set reference_slots {r g}
set reference_offsets {0 36 65}
set straps {}
set links {}

proc strap_via {group x y} {
    global straps
    dict lappend straps [list $group [grid $x]] $y
}

foreach item $array_rows {
    lassign $item row y
    if {$row eq "t"} {
        tap vss $y [expr {[dict get $trunks vss] - 0.4}] [expr {$array_vss + 0.4}]
        via1 [dict get $trunks vss] $y h
        via1 $array_vss $y h
        lappend reach(trunk,vss) $y
        lappend reach(array,vss) $y
        continue
    }
    if {$row in {r g}} {
        set net [dict get $array_nets $row]
        set slot [expr {([lsearch $reference_slots $row] - 0.5) * $link_pitch}]
        foreach offset $reference_offsets {
            set x [expr {$left + $offset}]
            lassign [stack reference $x $y 1] drain source bar end
            rect m1 [expr {$drain - 0.115}] $y [expr {$drain + 0.2}] [expr {$bar + 0.115}]
            via1 $source $y
            via2 $source $y
            set k 0
            foreach junction [junctions reference $x 0.4] {
                strap_via $row [expr {$junction + $slot}] $y
                dict set links [list $row $k] $offset [grid [expr {$junction + $slot}]]
                incr k
            }
            if {$offset == 0} {
                set first $source
            }
        }
        set gate_x [dict get $trunks $net]
        rect m1 [expr {$gate_x - 0.2}] [expr {$bar - 0.115}] [expr {$end - 0.31}] [expr {$bar + 0.115}]
        via1 $gate_x $bar h
        lappend reach(trunk,$net) $bar

        # Sources on m3, because the straps cross this row on m2
        rect m3 [expr {$first - 0.19}] [expr {$y - 0.15}] [expr {$array_vss + 0.19}] [expr {$y + 0.15}]
        via2 $array_vss $y
        lappend reach(array,vss) $y
        continue
    }
    if {$row eq "s"} {
        lassign [stack replica $left $y 1] drain source bar end
    } else {
        lassign [stack unit $left $y 1 $unit_gap] drain source bar end
    }
    if {$row in $unit_slots} {
        set slot [expr {([lsearch $unit_slots $row] - ([llength $unit_slots] - 1) / 2.0) * $strap_pitch}]
        foreach junction [junctions unit $left $unit_gap] {
            strap_via $row [expr {$junction + $slot}] $y
        }
    }
    if {$row eq "d"} {
        for {set i 0} {$i < 5} {incr i} {
            set stripe [expr {$drain + $unit_pitch * $i}]
            rect m1 [expr {$stripe - 0.115}] $y [expr {$stripe + 0.2}] [expr {$bar + 0.115}]
        }
        rect m1 [expr {$end - 0.4}] [expr {$bar - 0.115}] [expr {$array_vss + 0.2}] [expr {$bar + 0.115}]
        via1 $array_vss $bar h
        lappend reach(array,vss) $bar
    } else {
        set drain_x [dict get $trunks [dict get $array_nets $row]]
        set gate_x [dict get $trunks unit_gate]
        rect m1 [expr {$drain_x - 0.2}] [expr {$y - 0.15}] [expr {$drain + 0.115}] [expr {$y + 0.15}]
        via1 $drain_x $y h
        rect m1 [expr {$gate_x - 0.2}] [expr {$bar - 0.115}] [expr {$left + 0.4}] [expr {$bar + 0.115}]
        via1 $gate_x $bar h
        lappend reach(trunk,[dict get $array_nets $row]) $y
        lappend reach(trunk,unit_gate) $bar
    }
    via1 $source $y
    rect m2 [expr {$source - 0.13}] [expr {$y - 0.14}] [expr {$array_vss + 0.15}] [expr {$y + 0.14}]
    lappend reach(array,vss) $y
}

# Reference links, one to a gap between the rows around the centre
set reference_ys {}
foreach item $array_rows {
    lassign $item row y
    if {$row in $reference_slots} {
        lappend reference_ys $y
    }
}
set block {}
foreach item $array_rows {
    set y [lindex $item 1]
    if {$y >= [tcl::mathfunc::min {*}$reference_ys] && $y <= [tcl::mathfunc::max {*}$reference_ys]} {
        lappend block $y
    }
}
set first_gap [expr {([llength $block] - 1 - [dict size $links]) / 2}]
set link_ys {}
set index $first_gap
dict for {key columns} $links {
    set y [expr {([lindex $block $index] + [lindex $block [expr {$index + 1}]]) / 2.0}]
    set xs [dict values $columns]
    foreach x $xs {
        via2 $x $y
        dict lappend link_ys [list [lindex $key 0] $x] $y
    }
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] [expr {$y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.19}] [expr {$y + 0.15}]
    incr index
}

# Strap columns
dict for {key ys} $straps {
    set x [lindex $key 1]
    foreach y $ys {
        via1 $x $y
    }
    if {[dict exists $link_ys $key]} {
        lappend ys {*}[dict get $link_ys $key]
    }
    rect m2 [expr {$x - 0.13}] [expr {[tcl::mathfunc::min {*}$ys] - 0.19}] \
        [expr {$x + 0.13}] [expr {[tcl::mathfunc::max {*}$ys] + 0.19}]
}
set ys $reach(array,vss)
rect m2 [expr {$array_vss - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
    [expr {$array_vss + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]

# Periphery rows
set gap 0.8
set right $array_end
set k 0
foreach {row side units} $rows {
    set x $left
    set below $k
    set above [expr {$k + 1}]
    foreach {cell nets} $units {
        lassign [dict get $devices $cell] model width length
        lassign $nets drain gate source

        # Devices line up on the gate side, so that the narrow ones stay close to the taps there.
        set height [expr {$centre($k) + $side * ($half($k) - $width / 2.0 - 0.8)}]
        lassign [stack $cell $x $height $side] drain_x source_x bar end

        # gate stub from the middle of the bar, S/D vias pushed to the far end of their stripes
        set shift [expr {$side * (0.18 - $width / 2.0)}]
        set gate_channel [expr {$side > 0 ? "$above:l" : "$below:u"}]
        set stripe_channel [expr {$side > 0 ? "$below:u" : "$above:l"}]
        foreach net [list $drain $source] stripe [list $drain_x $source_x] {
            via1 $stripe [expr {$height + $shift}] v
            stub $stripe_channel $net $stripe [expr {$height + $shift}]
        }
        set middle_x [expr {($drain_x + $source_x) / 2.0}]
        via1 $middle_x $bar h
        stub $gate_channel $gate $middle_x $bar

        set x [expr {$end + $gap}]
    }
    set right [expr {max($right, $x - $gap)}]
    incr k
}

# Taps in the channels, at a fraction of the way up through the tracks, so that no diffusion
# of the tall rows lies more than 15 um from one
set taps {vss 0 0.5 vss 1 0 vss 1 1 vdd 2 1 vdd 3 0.5 vdd 4 0.5 vdd 5 0.5 vdd 6 0.5}
foreach {net k fraction} $taps {
    set y [expr {$lowest($k) + $fraction * ($highest($k) - $lowest($k))}]
    tap $net $y [expr {[dict get $trunks $net] - 0.4}] $right
    via1 [dict get $trunks $net] $y h
    lappend reach(trunk,$net) $y
}

# N-well over the PMOS rows and their taps
rect nwell [expr {[dict get $trunks vdd] - 1.0}] [expr {$highest(2) - 1.0}] [expr {$right + 1.0}] [expr {$top + 0.5}]

# Tracks and trunks
draw_tracks

# Ports, labelled on their first m3 track
set ports {vdd vss v1 v2 vdump q qb trim0 trim1 trim2 trim3 trim4 vbp vbpc vbn vbnc}
foreach port $ports {
    foreach channel [dict keys $tracks] {
        if {[dict exists [dict get $tracks $channel] $port]} {
            break
        }
    }
    set y [dict get [dict get $tracks $channel] $port]
    set x [tcl::mathfunc::min {*}$reach($channel,$port)]
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $port c metal3
    port make
}

select top cell
puts "caber_feedback: [magic::i2u [box width]] x [magic::i2u [box height]] um"
file mkdir build/layout
gds write build/layout/caber_feedback.gds
quit -noprompt
