# caber_int2 layout: three device rows over channels of m3 tracks, the MIM to the right

source layout/common.tcl

# Device cells
# Each unit is drawn once by the kit's generator, centred on its own origin, with its drain stripe
# on the left, its source stripe on the right and a gate contact above and below.
# The inverter's short gates get their upper contact only, since a lone lower one is below the m1 area rule.
set devices {
    tail    {sky130_fd_pr__nfet_01v8     3    4    {}}
    input   {sky130_fd_pr__nfet_01v8_lvt 4    2    {}}
    sink    {sky130_fd_pr__nfet_01v8     0.5  2    {}}
    ncasc   {sky130_fd_pr__nfet_01v8     1    2    {}}
    nreset  {sky130_fd_pr__nfet_01v8_lvt 2    0.5  {}}
    ninv    {sky130_fd_pr__nfet_01v8     0.42 0.15 {botc 0}}
    source  {sky130_fd_pr__pfet_01v8_lvt 5    4    {}}
    pcasc   {sky130_fd_pr__pfet_01v8_lvt 4    2    {}}
    preset  {sky130_fd_pr__pfet_01v8_lvt 4    0.5  {}}
    pinv    {sky130_fd_pr__pfet_01v8     0.84 0.15 {botc 0}}
}

foreach {name spec} $devices {
    lassign $spec model width length extra
    load caber_int2_$name
    box values 0 0 0 0
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] \
        [list w $width l $length nf 1 m 1 guard 0 topc 1 botc 1] $extra]
}

load caber_int2

# Channels
# Each channel holds a lower group of tracks, fed by stubs rising from the row below, and an upper group
# fed by stubs falling from the row above, so that no two stubs ever overlap.
set tracks {
    c0u {v1 1.6 vcm 2.4 vbn 3.2 vss 4.0}
    c1l {fold1 10.4 tail 11.2 fold2 12.0 vss 12.8}
    c1u {vss 15.2 sink1 16.0 mirror 16.8 sink2 17.6 vrst 18.4 v2 19.2 rst_b 20.0}
    c2l {mirror 24.4 vbnc 25.2 rst_int 26.0}
    c2u {fold2 27.6 vdd 28.4 fold1 29.2 mirror 30.0 vrst 30.8 v2 31.6 rst_b 32.4}
    c3l {vbp 38.8 vbpc 39.6 rst_b 40.4 rst_int 41.2}
}

# Rows: centre height, the channels that gates and S/D stripes reach, then units as cell and drain, gate, source.
# The input pair is common centroid (A B B A A B B A) between dummies, and the mirror and PMOS cascode
# pairs are A B B A. The tail and the folding sources stay whole, because the kit's models give
# narrower fingers a different threshold: halving the sources raised their current by 7 % and cost
# 2.8 dB of gain, halving the tail cost 7 % of unity-gain frequency.
set rows {
    n1 7.2 c0u c1l {
        tail {tail vbn vss}  input {vss vss vss}
        input {fold1 v1 tail}  input {fold2 vcm tail}  input {fold2 vcm tail}  input {fold1 v1 tail}
        input {fold1 v1 tail}  input {fold2 vcm tail}  input {fold2 vcm tail}  input {fold1 v1 tail}
        input {vss vss vss}
    }
    n2 22.2 c2l c1u {
        sink {sink1 mirror vss}  sink {sink2 mirror vss}  sink {sink2 mirror vss}  sink {sink1 mirror vss}
        ncasc {mirror vbnc sink1}  ncasc {v2 vbnc sink2}  ncasc {v2 vbnc sink2}  ncasc {mirror vbnc sink1}
        nreset {v2 rst_int vrst}  ninv {rst_b rst_int vss}
    }
    p 35.6 c3l c2u {
        source {fold1 vbp vdd}  source {fold2 vbp vdd}
        pcasc {mirror vbpc fold1}  pcasc {v2 vbpc fold2}  pcasc {v2 vbpc fold2}  pcasc {mirror vbpc fold1}
        preset {v2 rst_b vrst}  pinv {rst_b rst_int vdd}
    }
}

set left 4.5
set gap 0.8
array set reach {}

set right 0
foreach {row height gate_channel stripe_channel units} $rows {
    set x $left
    foreach {cell nets} $units {
        lassign [dict get $devices $cell] model width length
        lassign $nets drain gate source
        set centre [expr {$x + $length / 2.0 + 0.29}]
        set to_contact [expr {[string match p* $row] ? 0.32 : 0.275}]

        # The generator centres a unit on its bounding box, which a missing lower contact makes lopsided.
        set lift 0
        if {[dict exists [lindex [dict get $devices $cell] 3] botc]} {
            set lift [expr {($to_contact + 0.035) / 2.0}]
        }
        box values [grid $centre]um [grid [expr {$height + $lift}]]um [grid $centre]um [grid [expr {$height + $lift}]]um
        getcell caber_int2_$cell child 0 0

        # gate contact on the side of the gate channel, S/D vias pushed to the far end of their stripes
        set pad [expr {$width / 2.0 + $to_contact}]
        set shift [expr {0.18 - $width / 2.0}]
        set gates_below [expr {[lindex [dict values [dict get $tracks $gate_channel]] 0] < $height}]
        if {$gates_below} {
            set pad [expr {-$pad}]
            set shift [expr {-$shift}]
        }

        # S/D stripes
        set offset [expr {$length / 2.0 + 0.145}]
        foreach net [list $drain $source] side {-1 1} {
            set stripe [expr {$centre + $side * $offset}]
            via1 $stripe [expr {$height + $shift}] v
            stub $stripe_channel $net $stripe [expr {$height + $shift}]
        }
        via1 $centre [expr {$height + $pad}] h
        stub $gate_channel $gate $centre [expr {$height + $pad}]

        set x [expr {$x + $length + 0.58 + $gap}]
    }
    set end($row) [expr {$x - $gap}]
    set right [expr {max($right, $end($row))}]
}

# Trunks
# Nets that use more than one channel meet on m2 trunks in a column left of the rows. The trunks of
# v2 and the reset nets stand between the rows and the MIM instead, beside their devices, to keep
# v2's wiring short.
set trunks {vss 0.5 vdd 1.3 fold1 2.1 fold2 2.9 mirror 3.7}
set x [expr {$right + 1.0}]
foreach net {v2 vrst rst_b rst_int} {
    dict set trunks $net $x
    set x [expr {$x + 0.8}]
}

# Substrate and well taps, m1 strips that reach their trunk
set taps [list vss 0.6 $right vss 14.0 $right vdd 42.4 $end(p)]
foreach {net y x2} $taps {
    set plus [expr {$net eq "vss" ? "psd" : "nsd"}]
    set contact [expr {$net eq "vss" ? "psc" : "nsc"}]
    set x1 [expr {[dict get $trunks $net] - 0.4}]
    rect $plus $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.14}] [expr {$y - 0.145}] [expr {$x2 - 0.14}] [expr {$y + 0.145}]
    via1 [dict get $trunks $net] $y h
    lappend reach(tap,$net) $y
}

# MIM to the right, bottom plate on the vss track of c1u, top plate to the v2 track beside it
set cap_x [expr {$right + 6.0 + 8.83}]
set cap_y 21.0
box values [grid $cap_x]um [grid $cap_y]um [grid $cap_x]um [grid $cap_y]um
load caber_int2_cap
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    {w 15.8 l 15.8 nx 1 ny 1}]
load caber_int2
box values [grid $cap_x]um [grid $cap_y]um [grid $cap_x]um [grid $cap_y]um
getcell caber_int2_cap child 0 0

set plate [expr {$cap_x - 8.83}]
lappend reach(c1u,vss) [expr {$plate + 0.5}]
set strap [expr {$plate - 2.0}]
set level [dict get [dict get $tracks c1u] v2]
lappend reach(c1u,v2) $strap
via3 $strap $level
rect m4 [expr {$strap - 0.2}] [expr {$level - 0.2}] [expr {$cap_x - 7.0}] [expr {$level + 0.2}]

# Tracks and trunks
draw_tracks

# N-well over the PMOS row and its tap
rect nwell 0 27.0 [expr {$end(p) + 0.5}] 43.0

# Ports, labelled on their m3 tracks
set ports {
    vdd c2u vss c0u v1 c0u vcm c0u vrst c1u rst_int c3l v2 c1u
    vbp c3l vbpc c3l vbn c0u vbnc c2l
}
foreach {port channel} $ports {
    set y [dict get [dict get $tracks $channel] $port]
    set x [expr {[tcl::mathfunc::min {*}$reach($channel,$port)]}]
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $port c metal3
    port make
}

select top cell
puts "caber_int2: [magic::i2u [box width]] x [magic::i2u [box height]] um"
file mkdir build/layout
gds write build/layout/caber_int2.gds
quit -noprompt
