# ============================================================================
# nasbiquad_ota.tcl  OTA layout from the kit's device generators
# ============================================================================

file mkdir build/layout
cd build/layout
file delete -force nasbiquad_ota.gds nasbiquad_ota.mag
drc off
load nasbiquad_ota -silent

# ----------------------------------------------------------------------------
# Drawing helpers, all in um
# ----------------------------------------------------------------------------

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
                [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
                [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Cut sizes with the metal pads that enclose them
array set cut {1 {via1 0.26 0.38} 2 {via2 0.28 0.40} 3 {via3 0.32 0.48}}

proc via {level x y} {
    global cut
    lassign $cut($level) layer size pad
    foreach metal [list metal$level metal[expr {$level + 1}]] {
        rect $metal [expr {$x - $pad / 2}] [expr {$y - $pad / 2}] \
                    [expr {$x + $pad / 2}] [expr {$y + $pad / 2}]
    }
    rect $layer [expr {$x - $size / 2}] [expr {$y - $size / 2}] \
                [expr {$x + $size / 2}] [expr {$y + $size / 2}]
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

# ----------------------------------------------------------------------------
# Devices and their terminals
# ----------------------------------------------------------------------------
# The generator puts the lower left corner of the guard ring's centre line at
# the box, so the box is set from the ring size to centre the device at x y.
# Fingers have a pitch of l + 0.29 um, the source and drain strips are
# 0.23 um wide, and the ring's metal is 0.23 um wide. The ring's contacts
# cover 90 % of each side, because full cover puts clashing cuts in the
# corners of the multi-finger rings.

array set gate_offset {n 0.275 p 0.32}
array set ring_offset {n 0.785 p 0.83}

# centre to the outer edge of the ring's metal, across the fingers
proc reach {type w} {
    global ring_offset
    expr {$w / 2.0 + $ring_offset($type) + 0.115}
}

proc device {name type w l nf x y} {
    global geometry gate_offset ring_offset
    set pitch  [expr {$l + 0.29}]
    set gate   $gate_offset($type)
    set half_x [expr {$nf * $pitch / 2.0 + 0.57}]
    set half_y [expr {$w / 2.0 + $ring_offset($type)}]
    box [um [expr {$x - $half_x}]] [um [expr {$y - $half_y}]] \
        [um [expr {$x - $half_x}]] [um [expr {$y - $half_y}]]
    magic::gencell sky130::sky130_fd_pr__${type}fet_01v8 $name \
        w $w l $l nf $nf guard 1 viagb 90 viagt 90 viagl 90 viagr 90

    # Stop on a generator whose ring differs from the sizes assumed here
    set fixed [cellname list property [instance list celldef $name] FIXED_BBOX]
    if {[lindex $fixed 2] != round($half_x * 200) || [lindex $fixed 3] != round($half_y * 200)} {
        error "$name: guard ring $fixed differs from the expected size"
    }
    set geometry($name) [dict create x $x y $y w $w l $l nf $nf pitch $pitch \
                             gate $gate half_x $half_x half_y $half_y]
}

proc get {name key} {
    global geometry
    return [dict get $geometry($name) $key]
}

proc strip {name index} {
    expr {[get $name x] + ($index - [get $name nf] / 2.0) * [get $name pitch]}
}

proc finger {name index} {
    expr {[get $name x] + ($index + 0.5 - [get $name nf] / 2.0) * [get $name pitch]}
}

proc gate_y {name side} {
    expr {[get $name y] + $side * ([get $name w] / 2.0 + [get $name gate])}
}

proc ring_x {name side} {
    expr {[get $name x] + $side * [get $name half_x]}
}

proc ring_y {name side} {
    expr {[get $name y] + $side * [get $name half_y]}
}

# outer edges of the ring's metal
proc edge_x {name side} {
    expr {[ring_x $name $side] + $side * 0.115}
}

proc edge_y {name side} {
    expr {[ring_y $name $side] + $side * 0.115}
}

# first or last strip to the ring beside it
proc tie {name index} {
    set side [expr {$index == 0 ? -1 : 1}]
    set y [get $name y]
    rect metal1 [edge_x $name $side] [expr {$y - 0.5}] \
                [expr {[strip $name $index] - $side * 0.115}] [expr {$y + 0.5}]
}

# top gate contact to a strip
proc diode {name index} {
    set x [strip $name $index]
    set top [gate_y $name 1]
    rect metal1 [expr {$x - 0.24}] [expr {[get $name y] + [get $name w] / 2.0 - 0.2}] \
                [expr {$x + 0.115}] [expr {$top + 0.115}]
}

# all gate contacts of one side in one bar
proc gate_bar {name side} {
    set half_l [expr {[get $name l] / 2.0 - 0.02}]
    set y [gate_y $name $side]
    rect metal1 [expr {[finger $name 0] - $half_l}] [expr {$y - 0.115}] \
                [expr {[finger $name [expr {[get $name nf] - 1}]] + $half_l}] [expr {$y + 0.115}]
}

# metal1 between the rings of two devices stacked one above the other,
# as wide as the narrower ring
proc ring_fill {upper lower} {
    set narrow [expr {[get $upper half_x] < [get $lower half_x] ? $upper : $lower}]
    rect metal1 [edge_x $narrow -1] [edge_y $lower 1] [edge_x $narrow 1] [edge_y $upper -1]
}

# metal2 from a strip of one device, along a track, to a strip of another
proc link {from from_strip from_dy to to_strip to_dy track} {
    set x1 [strip $from $from_strip]
    set y1 [expr {[get $from y] + $from_dy}]
    set x2 [strip $to $to_strip]
    set y2 [expr {[get $to y] + $to_dy}]
    via 1 $x1 $y1
    via 1 $x2 $y2
    if {$x1 == $x2} {
        vwire metal2 $x1 $y1 $y2
    } else {
        hwire metal2 $y1 $x1 $track
        vwire metal2 $track $y1 $y2
        hwire metal2 $y2 $track $x2
    }
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Two columns of NMOS units on the left with the cascodes on top, the input
# quad on the right, the output mirror above the quad.

set ring_gap  0.4
set unit_w    4
set unit_l    10
set unit_step [expr {2 * [reach n $unit_w] + $ring_gap}]
set column_a  0.0
set column_b  14.0
set bottom    10.0
set bus       2.6

set quad_x    44.9
set quad_y    33.2
set quad_dx   10.2
set quad_dy   10.6

set mirror_a  33.6
set mirror_b  56.3

# channels beside the quad: VSS, INP, INN on the left, INP, INN on the right
set left_vss  23.5
set left_inp  24.7
set left_inn  25.9
set right_inp 63.9
set right_inn 65.1

set strap_dp  10.5
set strap_dn  12.0
set strap_inp 13.0
set strap_inn 53.4
set strap_out 55.0
set tail_end  8.0

# ----------------------------------------------------------------------------
# Division mirror units
# ----------------------------------------------------------------------------
# INP and INN units alternate along each column, with a dummy at each end.
# Column a holds the parallel units, column b the series strings.

set order_a {xdum1 xna1 xnc1 xna2 xnc2 xna3 xnc3 xna4 xnc4 xna5 xnc5 xna6 xnc6 xna7 xnc7 xdum2}
set order_b {xdum3 xnd1 xnb1 xnd2 xnb2 xnd3 xnb3 xnd4 xnb4 xnd5 xnb5 xnd6 xnb6 xnd7 xnb7 xdum4}
set top_y [expr {$bottom + 15 * $unit_step}]

foreach column [list $column_a $column_b] order [list $order_a $order_b] {
    set position 0
    foreach name $order {
        device $name n $unit_w $unit_l 1 $column [expr {$top_y - $position * $unit_step}]
        if {$position > 0} {
            ring_fill [lindex $order [expr {$position - 1}]] $name
        }
        incr position
    }
}

# parallel units: sources to the ring, gates and drains to the buses
foreach name $order_a {
    tie $name 0
    diode $name 1
    switch -glob $name {
        xna* { stack [expr {$column_a - $bus}] [gate_y $name 1] 1 3 }
        xnc* { stack [expr {$column_a + $bus}] [gate_y $name 1] 1 3 }
        xdum* { tie $name 1 }
    }
}

# Series strings: an INP unit takes its upper node on the left strip and
# hands the lower one to the track right of the column, and the INN string
# is the mirror image, so the links never cross. Cascodes sit on top.
set cascode_y [expr {[edge_y xdum3 1] + $ring_gap + [reach n 16]}]
device xnd0 n 16 4 1 [expr {$column_b - 4}] $cascode_y
device xnb0 n 16 4 1 [expr {$column_b + 4}] $cascode_y
ring_fill xnd0 xdum3
ring_fill xnb0 xdum3

foreach name {xdum3 xdum4} {
    tie $name 0
    tie $name 1
    diode $name 1
}

set track_left  [expr {$column_b - 6.6}]
set track_right [expr {$column_b + 6.6}]
for {set k 1} {$k <= 7} {incr k} {
    stack [expr {$column_b + $bus}] [gate_y xnb$k 1] 1 3
    stack [expr {$column_b - $bus}] [gate_y xnd$k 1] 1 3
    if {$k < 7} {
        set next [expr {$k + 1}]
        link xnb$k 1 -1.2 xnb$next 0 1.2 $track_right
        link xnd$k 0 -1.2 xnd$next 1 1.2 $track_left
    }
}
tie xnb7 1
tie xnd7 0

link xnb0 1 -6 xnb1 0 1.2 $track_right
link xnd0 0 -6 xnd1 1 1.2 $track_left
stack [expr {$column_b + $bus}] [gate_y xnb0 1] 1 3
stack [expr {$column_b - $bus}] [gate_y xnd0 1] 1 3

# gate buses of both columns
vwire metal3 [expr {$column_a - $bus}] $strap_dp [gate_y xna1 1]
vwire metal3 [expr {$column_a + $bus}] $strap_dn [gate_y xnc1 1]
vwire metal3 [expr {$column_b + $bus}] $strap_dp [gate_y xnb0 1]
vwire metal3 [expr {$column_b - $bus}] $strap_dn [gate_y xnd0 1]

# ----------------------------------------------------------------------------
# Input quad
# ----------------------------------------------------------------------------
# INP devices on one diagonal, INN on the other, each in its own n-well with
# its ring as the input. Sources on TAIL, gates on VSS.

set row_top    [expr {$quad_y + $quad_dy}]
set row_bottom [expr {$quad_y - $quad_dy}]
device xp1 p 15 2 6 [expr {$quad_x - $quad_dx}] $row_top
device xp3 p 15 2 6 [expr {$quad_x + $quad_dx}] $row_top
device xp4 p 15 2 6 [expr {$quad_x - $quad_dx}] $row_bottom
device xp2 p 15 2 6 [expr {$quad_x + $quad_dx}] $row_bottom

# strips: sources on the even ones, drains on the odd ones
foreach name {xp1 xp2 xp3 xp4} drain_dy {3 3 -3 -3} {
    set y [get $name y]
    for {set index 0} {$index <= 6} {incr index 2} {
        via 1 [strip $name $index] $y
    }
    for {set index 1} {$index <= 5} {incr index 2} {
        via 1 [strip $name $index] [expr {$y + $drain_dy}]
    }
}

# TAIL, dp and dn bars across each row, joined in the middle channel
foreach row [list $row_top $row_bottom] left [list xp1 xp4] right [list xp3 xp2] {
    foreach dy {0 3 -3} {
        hwire metal2 [expr {$row + $dy}] [strip $left 0] [strip $right 6]
    }
    via 2 [expr {$quad_x - 1.2}] $row
    via 2 $quad_x [expr {$row + 3}]
    via 2 [expr {$quad_x + 1.2}] [expr {$row - 3}]
}
vwire metal3 [expr {$quad_x - 1.2}] $tail_end $row_top
vwire metal3 $quad_x $strap_dp [expr {$row_top + 3}]
vwire metal3 [expr {$quad_x + 1.2}] $strap_dn [expr {$row_top - 3}]

# gates to the VSS rail between the rows
foreach name {xp1 xp3 xp4 xp2} side {-1 -1 1 1} {
    gate_bar $name $side
    set x [finger $name 2]
    via 1 $x [gate_y $name $side]
    vwire metal2 $x [gate_y $name $side] $quad_y
}
hwire metal2 $quad_y $left_vss [finger xp2 2] 0.8
via 2 $left_vss $quad_y
vwire metal3 $left_vss [expr {[edge_y xdum2 -1] - 0.8}] $quad_y

# rings to the inputs
foreach name {xp1 xp4 xp3 xp2} side {-1 -1 1 1} track [list $left_inp $left_inn $right_inn $right_inp] {
    set x [ring_x $name $side]
    set y [expr {[get $name y] + 5.5}]
    via 1 $x $y
    hwire metal2 $y $x $track
    via 2 $track $y
}
vwire metal3 $left_inp  $strap_inp [expr {$row_top + 5.5}]
vwire metal3 $right_inp $strap_inp [expr {$row_bottom + 5.5}]
vwire metal3 $left_inn  $strap_inn [expr {$row_bottom + 5.5}]
vwire metal3 $right_inn $strap_inn [expr {$row_top + 5.5}]
foreach x [list $left_inp $right_inp] { via 2 $x $strap_inp }
foreach x [list $left_inn $right_inn] { via 2 $x $strap_inn }
hwire metal2 $strap_inp $left_inp $right_inp
hwire metal2 $strap_inn $left_inn $right_inn

# ----------------------------------------------------------------------------
# Output mirror
# ----------------------------------------------------------------------------
# The diode side (a) and the OUT side (b) sit side by side, row by row, in
# one n-well on VDD.

set row_3 [expr {$strap_inn + 3.0 + [reach p 12]}]
set row_2 [expr {$row_3 + [reach p 12] + $ring_gap + [reach p 6]}]
set row_1 [expr {$row_2 + 2 * [reach p 6] + $ring_gap}]
foreach side {a b} x [list $mirror_a $mirror_b] {
    device xp${side}1 p 6 20 1 $x $row_1
    device xp${side}2 p 6 20 1 $x $row_2
    device xp${side}3 p 12 2 1 $x $row_3
    ring_fill xp${side}1 xp${side}2
    ring_fill xp${side}2 xp${side}3
    foreach level {1 2 3} {
        stack $x [gate_y xp${side}$level 1] 1 3
    }
}
rect nwell [expr {[edge_x xpa1 -1] - 0.15}] [expr {[edge_y xpa3 -1] - 0.15}] \
           [expr {[edge_x xpb1 1] + 0.15}] [expr {[edge_y xpa1 1] + 0.15}]

# VDD rail, and metal1 between the two sides
set vdd_rail [expr {[edge_y xpa1 1] + 1.6}]
rect metal1 [edge_x xpa1 1] [edge_y xpa2 -1] [edge_x xpb1 -1] [edge_y xpa1 1]
rect metal1 [edge_x xpa1 -1] [edge_y xpa1 1] [edge_x xpb1 1] $vdd_rail

# a side: VDD, pm, pc, pg; b side: VDD, po, oc, OUT
tie xpa1 0
link xpa1 1 -1.5 xpa2 1 1.5 0
link xpa2 0 -1.5 xpa3 0 4 [strip xpa2 0]
diode xpa3 1
tie xpb1 1
link xpb1 0 -1.5 xpb2 0 1.5 0
link xpb2 1 -1.5 xpb3 1 4 [strip xpb2 1]

# ----------------------------------------------------------------------------
# pg and OUT from the cascodes
# ----------------------------------------------------------------------------

set pg_y [expr {$row_3 + 2}]
foreach x [list $mirror_a $mirror_b] {
    vwire metal3 $x $pg_y [gate_y xpa1 1]
    via 3 $x $pg_y
}
set cascode_pg [strip xnd0 1]
stack $cascode_pg [expr {$cascode_y + 6}] 1 3
vwire metal3 $cascode_pg $pg_y [expr {$cascode_y + 6}]
via 3 $cascode_pg $pg_y
hwire metal4 $pg_y $cascode_pg $mirror_b 0.5

set cascode_out [strip xnb0 0]
set mirror_out  [strip xpb3 0]
stack $cascode_out [expr {$cascode_y + 6}] 1 3
vwire metal3 $cascode_out $strap_out [expr {$cascode_y + 6}]
stack $mirror_out [expr {$row_3 - 3}] 1 3
vwire metal3 $mirror_out $strap_out [expr {$row_3 - 3}]
foreach x [list $cascode_out $mirror_out] { via 3 $x $strap_out }
hwire metal4 $strap_out $cascode_out $mirror_out 0.5

# ----------------------------------------------------------------------------
# dp and dn straps, VSS rail
# ----------------------------------------------------------------------------

foreach x [list [expr {$column_a - $bus}] [expr {$column_b + $bus}] $quad_x] { via 3 $x $strap_dp }
foreach x [list [expr {$column_a + $bus}] [expr {$column_b - $bus}] [expr {$quad_x + 1.2}]] { via 3 $x $strap_dn }
hwire metal4 $strap_dp [expr {$column_a - $bus}] $quad_x 0.5
hwire metal4 $strap_dn [expr {$column_a + $bus}] [expr {$quad_x + 1.2}] 0.5

set vss_rail [edge_y xdum2 -1]
rect metal1 [edge_x xdum2 -1] [expr {$vss_rail - 1.6}] [expr {$left_vss + 0.3}] $vss_rail
stack $left_vss [expr {$vss_rail - 0.8}] 1 3

# ----------------------------------------------------------------------------
# Ports, in the order of the schematic
# ----------------------------------------------------------------------------

set ports [list \
    VDD  metal1 $mirror_a [expr {$vdd_rail - 0.8}] \
    VSS  metal1 $column_b [expr {$vss_rail - 0.8}] \
    INP  metal2 [expr {$left_inp + 2}] $strap_inp \
    INN  metal2 [expr {$left_inn + 2}] $strap_inn \
    OUT  metal4 [expr {$cascode_out + 2}] $strap_out \
    TAIL metal3 [expr {$quad_x - 1.2}] [expr {$tail_end + 0.5}]]
set index 1
foreach {port layer x y} $ports {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $port center $layer
    port make $index
    incr index
}

# ----------------------------------------------------------------------------
# Check and write
# ----------------------------------------------------------------------------

select top cell
drc style drc(full)
drc on
drc check
drc catchup
drc count total
gds write nasbiquad_ota.gds
quit -noprompt
