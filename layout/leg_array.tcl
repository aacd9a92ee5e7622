# leg_array layout

set out build/layout
file mkdir $out
snap internal

# Leg halves: finger width, finger count, cell width and the x of the
# source and drain risers from the centre of a half. The pitch is the
# kit cell's own width, so the wells and guard rings of neighbours abut.
set leg_w 50
set leg_nf 2
set pitch 10.87
set riser_x 2.145

# Geometry, in um
set half_top [expr {$leg_w / 2.0 + 1.485}]
set gate_y [expr {$leg_w / 2.0 + 0.32}]
set gate_x [expr {$leg_nf * 2.145 - 0.165}]
set leg_ring [expr {$pitch / 2.0 - 0.475}]
set strap_x [expr {$leg_nf * 2.145 + 0.31}]
set res_pitch 7.6
set switch_pitch 23.74
set row_y 0.0
set res_y [expr {$half_top + 64.015}]
set switch_y [expr {-$half_top - 55.515}]
set nmos_y [expr {$switch_y - 11.0}]
set mid_x [expr {13.5 * $pitch}]
set right_x [expr {27 * $pitch}]
set drain_end [expr {max($right_x, $mid_x + 6 * $switch_pitch + 6.5)}]

# The switch row can be wider than the leg row, and the side lanes clear both.
set left_x [expr {min(0.0, $mid_x - 6 * $switch_pitch)}]
set right_end [expr {max($right_x, $mid_x + 6 * $switch_pitch)}]

# Source nets carry the leg current, so their tracks and lanes are wide
# (1.6 um at a 2.4 um pitch); drain nets carry it only through one
# switch into a regulated node and keep 0.6 um at a 1.2 um pitch.
set source_width 1.6
proc top_d {j} {global half_top; return [expr {$half_top + 1.515 + 1.2 * $j}]}
proc top_s {j} {global half_top; return [expr {$half_top + 18.015 + 2.4 * $j}]}
proc bot_s {j} {global half_top; return [expr {-$half_top - 2.015 - 2.4 * $j}]}
proc bot_d {j} {global half_top; return [expr {-$half_top - 33.015 - 1.2 * $j}]}
proc left_s {j} {global left_x; return [expr {$left_x - 14.0 - 2.4 * $j}]}
proc right_s {j} {global right_end; return [expr {$right_end + 14.0 + 2.4 * $j}]}
proc left_d {j} {global left_x; return [expr {$left_x - 45.4 - 1.2 * $j}]}
set vdd_lane_x [expr {$left_x - 62.5}]
set vss_lane_x [expr {[right_s 12] + 3.0}]

# Bus tracks under the switches. NIN, NCAL and NOUT carry leg current to
# their regulators, and a drop along them would move the drains of the
# outer legs, so they are 2.4 um wide and their pins sit at the centre.
set y [expr {$nmos_y - 4.5}]
foreach {net width} {VDD 0.6 VSS 0.6 NIN 2.4 NCAL 2.4 NOUT 2.4 CALH 0.6 STDD 0.6} {
    set y [expr {$y - $width / 2.0}]
    set bus($net) $y
    set bus_width($net) $width
    set y [expr {$y - $width / 2.0 - 0.9}]
}

# Drawing helpers
proc um {value} {return [format "%.3fum" $value]}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc pad {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Via between two metals, with pads on both
proc via {kind x y} {
    switch $kind {
        mcon {pad locali $x $y 0.3; pad metal1 $x $y 0.4; pad mcon $x $y 0.2}
        via1 {pad metal1 $x $y 0.5; pad metal2 $x $y 0.5; pad via1 $x $y 0.26}
        via2 {pad metal2 $x $y 0.6; pad metal3 $x $y 0.6; pad via2 $x $y 0.3}
        via3 {pad metal3 $x $y 0.7; pad metal4 $x $y 0.7; pad via3 $x $y 0.34}
    }
}

# Via array over a w by h area, metals 0.1 um larger on every side
proc via_array {kind x y w h} {
    set lower [dict get {via1 metal1 via2 metal2 via3 metal3} $kind]
    set upper [dict get {via1 metal2 via2 metal3 via3 metal4} $kind]
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x - $w / 2.0 - 0.1}] [expr {$y - $h / 2.0 - 0.1}] \
            [expr {$x + $w / 2.0 + 0.1}] [expr {$y + $h / 2.0 + 0.1}]
    }
    rect $kind [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc wire {layer x1 y1 x2 y2 {width 0.6}} {
    set h [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] $y1 [expr {$x1 + $h}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $h}] $x2 [expr {$y1 + $h}]
    }
}

proc place {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

proc pin {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# Kit devices
set leg_half [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 w $leg_w l 4 nf $leg_nf guard 1]
set drain_switch [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 w 10 l 0.5 nf 2 guard 1]
set hold_switch [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 w 1 l 0.5 nf 1 guard 1]
set dummy_switch [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 w 0.5 l 0.5 nf 1 guard 1]
set resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 w 5.73 l 24 guard 1]

cellname create leg_array
load leg_array -silent
snap internal

# Order of the leg row. Each leg is split into halves that
# stand mirrored about the row centre, so every leg and the standard leg
# share one centroid and a linear gradient cancels. A dummy half closes
# each end. Halves left of the centre wire up to the upper channel, the
# others down to the lower one.
set order {D 0 1 2 3 4 5 S 6 7 8 9 10 11 11 10 9 8 7 6 S 5 4 3 2 1 0 D}
set first_leg 1
set last_leg 26

# Track index of a leg name, the standard leg last
proc index {name} {return [expr {$name eq "S" ? 12 : $name}]}
proc source_net {name} {return [expr {$name eq "S" ? "STDS" : "S$name"}]}

# Stripe x of a leg half, 0 to nf from the left
proc stripe {i} {global leg_nf; return [expr {($i - $leg_nf / 2.0) * 4.29}]}

# Leg row
puts "leg_array: leg row"
set risers {}
set low_drains {}
set y $row_y
for {set c 0} {$c < 28} {incr c} {
    set name [lindex $order $c]
    set x [expr {$c * $pitch}]
    set up [expr {$c < 14}]
    place $leg_half $x $y

    # tie the guard ring to its neighbour
    if {$c < 27} {
        rect locali [expr {$x + $leg_ring - 0.045}] [expr {$y - 0.5}] \
            [expr {$x + $pitch - $leg_ring + 0.045}] [expr {$y + 0.5}]
    }

    if {$name eq "D"} {
        # dummy half: every terminal on its own guard ring (VDD)
        rect metal2 [expr {$x - $strap_x}] [expr {$y + 2.6}] [expr {$x + $strap_x}] [expr {$y + 3.4}]
        for {set i 0} {$i <= $leg_nf} {incr i} {via via1 [expr {$x + [stripe $i]}] [expr {$y + 3.0}]}
        rect metal1 [expr {$x - $gate_x}] [expr {$y + $gate_y - 0.115}] [expr {$x + $gate_x}] [expr {$y + $gate_y + 0.115}]
        via via1 [expr {$x + $riser_x}] [expr {$y + $gate_y}]
        wire metal2 [expr {$x + $riser_x}] [expr {$y + 3.0}] [expr {$x + $riser_x}] [expr {$y + $gate_y}] 0.5
        via mcon [expr {$x - $leg_ring}] $y
        rect metal1 [expr {$x - $leg_ring - 0.155}] [expr {$y - 0.15}] [expr {$x + [stripe 0] + 0.115}] [expr {$y + 0.15}]
        continue
    }

    # join the gate contacts of all fingers (G)
    foreach side {1 -1} {
        set gy [expr {$y + $side * $gate_y}]
        set x1 [expr {$c == $first_leg ? $x - $gate_x : $x - $pitch / 2.0}]
        set x2 [expr {$c == $last_leg ? $x + $gate_x : $x + $pitch / 2.0}]
        rect metal1 $x1 [expr {$gy - 0.115}] $x2 [expr {$gy + 0.115}]
    }

    # source strap on even stripes, drain strap on odd stripes
    rect metal2 [expr {$x - $strap_x}] [expr {$y + 2.6}] [expr {$x + $strap_x}] [expr {$y + 3.4}]
    rect metal2 [expr {$x - $strap_x}] [expr {$y - 3.4}] [expr {$x + $strap_x}] [expr {$y - 2.6}]
    for {set i 0} {$i <= $leg_nf} {incr i} {
        via via1 [expr {$x + [stripe $i]}] [expr {$y + ($i % 2 == 0 ? 3.0 : -3.0)}]
    }
    set sx [expr {$x - $riser_x}]
    set dx [expr {$x + $riser_x}]
    via_array via2 $sx [expr {$y + 3.0}] 1.0 0.6
    via via2 $dx [expr {$y - 3.0}]

    # risers to the channel: left halves upward, right halves downward
    set j [index $name]
    set s_track [expr {$up ? [top_s $j] : [bot_s $j]}]
    set d_track [expr {$up ? [top_d $j] : [bot_d $j]}]
    wire metal3 $sx [expr {$y + 3.0}] $sx $s_track 1.2
    wire metal3 $dx [expr {$y - 3.0}] $dx $d_track
    via_array via3 $sx $s_track 1.0 1.0
    via via3 $dx $d_track
    if {$up} {lappend risers $sx} else {lappend low_drains [list $dx $j]}
}

# Gate port on the upper gate rail
pin G metal1 $pitch [expr {$row_y + $gate_y}]

# Degeneration resistors: one tight row with the standard resistor in the
# centre and a dummy at each end, so every active resistor has the same
# neighbours on both sides.
set order_r {D 0 1 2 3 4 5 S 6 7 8 9 10 11 D}
puts "leg_array: resistors"
for {set p 0} {$p < 15} {incr p} {
    set name [lindex $order_r $p]
    set x [expr {$mid_x + ($p - 7) * $res_pitch}]
    place $resistor $x $res_y
    if {$p < 14} {
        rect locali [expr {$x + 3.4}] [expr {$res_y - 0.5}] [expr {$x + $res_pitch - 3.4}] [expr {$res_y + 0.5}]
    }
    set bottom [expr {$res_y - 13.0}]
    set top [expr {$res_y + 13.0}]
    foreach kind {via1 via2 via3} {via_array $kind $x $top 4.4 1.2}
    if {$name eq "D"} {
        # dummy: lower end up to the VDD rail over its own body
        via via1 $x $bottom
        via via2 $x $bottom
        wire metal3 $x $bottom $x $top
        continue
    }

    # Move the drop clear of the row A source risers below.
    set j [index $name]
    set drop ""
    foreach shift {0 2.0 -2.0 2.2 -2.2} {
        set clear 1
        foreach r $risers {
            if {abs($x + $shift - $r) < 1.8} {set clear 0}
        }
        if {$clear} {set drop [expr {$x + $shift}]; break}
    }
    if {$drop eq ""} {error "no clear drop for resistor $name"}
    via_array via1 $x $bottom 4.4 1.2
    via_array via2 $x $bottom 4.4 1.2
    wire metal3 $drop $bottom $drop [top_s $j] 1.2
    via_array via3 $drop [top_s $j] 1.0 1.0
}

# VDD rail over the upper resistor ends
set res_left [expr {$mid_x - 7 * $res_pitch - 3.0}]
set res_right [expr {$mid_x + 7 * $res_pitch + 3.0}]
rect metal1 $vdd_lane_x [expr {$res_y + 12.5}] $res_right [expr {$res_y + 13.5}]
via via1 $vdd_lane_x [expr {$res_y + 13.0}]
via via2 $vdd_lane_x [expr {$res_y + 13.0}]

# The legs' supply current runs along this rail, and any drop along it
# shifts the outer legs against the standard, so the rail is wide on
# three metals and the VDD pin sits at its centre.
foreach layer {metal2 metal3 metal4} {
    rect $layer $res_left [expr {$res_y + 12.2}] $res_right [expr {$res_y + 20.0}]
}
pin VDD metal4 $mid_x [expr {$res_y + 17.0}]

# Resistor guard rings to the VSS lane on the right
set ring_x [expr {$res_right - 3.0 + 3.395}]
via mcon $ring_x $res_y
rect metal1 [expr {$ring_x - 0.2}] [expr {$res_y - 0.3}] [expr {$ring_x + 1.2}] [expr {$res_y + 0.3}]
via via1 [expr {$ring_x + 1.0}] $res_y
via via2 [expr {$ring_x + 1.0}] $res_y
wire metal3 [expr {$ring_x + 1.0}] $res_y $vss_lane_x $res_y
wire metal3 $vss_lane_x [expr {$res_y + 0.3}] $vss_lane_x $bus(VSS)
via via3 $vss_lane_x $bus(VSS)

# Leg guard ring to the VDD lane, at both ends of its left side
foreach y [list [expr {$row_y - 20.0}] [expr {$row_y + 20.0}]] {
    set gx [expr {-$leg_ring}]
    via mcon $gx $y
    rect metal1 [expr {$gx - 1.0}] [expr {$y - 0.3}] [expr {$gx + 0.15}] [expr {$y + 0.3}]
    via via1 [expr {$gx - 0.8}] $y
    wire metal2 $vdd_lane_x $y [expr {$gx - 0.8}] $y
    via via2 $vdd_lane_x $y
}
wire metal3 $vdd_lane_x [expr {$res_y + 13.3}] $vdd_lane_x $bus(VDD)
via via3 $vdd_lane_x $bus(VDD)

puts "leg_array: channels"

# Channel tracks and the side lanes that join channel T to channel B.
# Source lanes stand on both sides, so the far half of every leg is fed
# from both ends of its track and the source wiring of the legs differs
# little.
for {set j 0} {$j < 13} {incr j} {
    set w $source_width
    foreach y [list [top_s $j] [bot_s $j]] {
        wire metal4 [expr {[left_s $j] - $w / 2}] $y [expr {[right_s $j] + $w / 2}] $y $w
    }
    foreach lane [list [left_s $j] [right_s $j]] {
        wire metal3 $lane [expr {[top_s $j] + $w / 2}] $lane [expr {[bot_s $j] - $w / 2}] $w
        via_array via3 $lane [top_s $j] 1.2 1.2
        via_array via3 $lane [bot_s $j] 1.2 1.2
    }
    set lane [left_d $j]
    wire metal4 [expr {$lane - 0.35}] [top_d $j] $drain_end [top_d $j]
    wire metal4 [expr {$lane - 0.35}] [bot_d $j] $drain_end [bot_d $j]
    wire metal3 $lane [top_d $j] $lane [bot_d $j]
    via via3 $lane [top_d $j]
    via via3 $lane [bot_d $j]
    set name [expr {$j == 12 ? "S" : $j}]
    pin [source_net $name] metal4 [expr {$left_x - 13.0}] [top_s $j]
}

# Bus tracks
foreach net {VDD VSS NIN NCAL NOUT CALH} {
    wire metal4 [expr {$vdd_lane_x - 0.35}] $bus($net) [expr {$vss_lane_x + 0.35}] $bus($net) $bus_width($net)
}
foreach net {VSS CALH} {
    pin $net metal4 [expr {$vdd_lane_x + 2.0}] $bus($net)
}
foreach net {NIN NCAL NOUT} {
    pin $net metal4 [expr {$mid_x + 4.0}] $bus($net)
}

# Drain riser of a switch group: the first x from right to left in its
# strap that keeps clear of the drain risers of other legs coming down
# from the leg row.
proc drain_riser {left right j} {
    global low_drains
    for {set x $right} {$x >= $left} {set x [expr {$x - 0.1}]} {
        set clear 1
        foreach entry $low_drains {
            lassign $entry rx leg
            if {$leg != $j && abs($x - $rx) < 1.3} {set clear 0}
        }
        if {$clear} {return $x}
    }
    error "no clear drain riser for leg $j"
}

# Switches, in a row of their own under the leg row
puts "leg_array: switches"
set switch_order {11 10 9 8 7 6 S 5 4 3 2 1 0}
for {set c 0} {$c < 13} {incr c} {
    set name [lindex $switch_order $c]
    set x [expr {$mid_x + ($c - 6) * $switch_pitch}]
    set j [index $name]
    set y $switch_y

    if {$name eq "S"} {
        # standard leg: one switch, always on, gate on VSS
        place $drain_switch $x $y
        rect metal2 [expr {$x - 1.0}] [expr {$y + 1.6}] [expr {$x + 6.3}] [expr {$y + 2.4}]
        via via1 [expr {$x - 0.79}] [expr {$y + 2.0}]
        via via1 [expr {$x + 0.79}] [expr {$y + 2.0}]
        set rx [drain_riser [expr {$x - 0.5}] [expr {$x + 6.0}] $j]
        via via2 $rx [expr {$y + 2.0}]
        wire metal3 $rx [expr {$y + 2.0}] $rx [bot_d $j]
        via via3 $rx [bot_d $j]
        rect metal1 [expr {$x - 0.625}] [expr {$y + 5.205}] [expr {$x + 0.625}] [expr {$y + 5.435}]
        rect metal1 [expr {$x - 0.25}] [expr {$y + 5.205}] [expr {$x + 0.25}] [expr {$y + 5.7}]
        via via1 $x [expr {$y + 5.45}]
        rect metal2 [expr {$x - 2.3}] [expr {$y + 5.15}] $x [expr {$y + 5.75}]
        via via2 [expr {$x - 2.0}] [expr {$y + 5.45}]
        wire metal3 [expr {$x - 2.0}] [expr {$y + 5.45}] [expr {$x - 2.0}] $bus(VSS)
        via via3 [expr {$x - 2.0}] $bus(VSS)
        via via1 $x [expr {$y - 2.0}]
        via via2 $x [expr {$y - 2.0}]
        wire metal3 $x [expr {$y - 2.0}] $x $bus(STDD)
        pin STDD metal3 $x $bus(STDD)
        set ring_x [expr {$x - 1.46}]
        via mcon $ring_x $y
        rect metal1 [expr {$x - 3.2}] [expr {$y - 0.3}] [expr {$ring_x + 0.15}] [expr {$y + 0.3}]
        via via1 [expr {$x - 3.0}] $y
        via via2 [expr {$x - 3.6}] $y
        rect metal2 [expr {$x - 3.9}] [expr {$y - 0.3}] [expr {$x - 3.0}] [expr {$y + 0.3}]
        wire metal3 [expr {$x - 3.6}] $y [expr {$x - 3.6}] $bus(VDD)
        via via3 [expr {$x - 3.6}] $bus(VDD)
        continue
    }

    # S_in, S_cal, S_out side by side, wells abutted
    set slots [list [list GIN NIN -3.87] [list GCAL NCAL 0.0] [list GOUT NOUT 3.87]]
    rect metal2 [expr {$x - 4.9}] [expr {$y + 1.6}] [expr {$x + 6.3}] [expr {$y + 2.4}]
    foreach slot $slots {
        lassign $slot gate node offset
        set sx [expr {$x + $offset}]
        place $drain_switch $sx $y
        via via1 [expr {$sx - 0.79}] [expr {$y + 2.0}]
        via via1 [expr {$sx + 0.79}] [expr {$y + 2.0}]
        via via1 $sx [expr {$y - 2.0}]
        via via2 $sx [expr {$y - 2.0}]
        wire metal3 $sx [expr {$y - 2.0}] $sx $bus($node)
        via via3 $sx $bus($node)
        rect metal1 [expr {$sx - 0.625}] [expr {$y + 5.205}] [expr {$sx + 0.625}] [expr {$y + 5.435}]
        pin $gate$name metal1 $sx [expr {$y + 5.32}]
        if {$offset < 3.0} {
            rect locali [expr {$sx + 1.45}] [expr {$y - 3.5}] [expr {$sx + 2.42}] [expr {$y - 3.0}]
        }
    }
    set rx [drain_riser [expr {$x - 4.5}] [expr {$x + 6.0}] $j]
    via via2 $rx [expr {$y + 2.0}]
    wire metal3 $rx [expr {$y + 2.0}] $rx [bot_d $j]
    via via3 $rx [bot_d $j]

    # switch wells to VDD
    set ring_x [expr {$x - 3.87 - 1.46}]
    via mcon $ring_x $y
    rect metal1 [expr {$x - 7.0}] [expr {$y - 0.3}] [expr {$ring_x + 0.15}] [expr {$y + 0.3}]
    via via1 [expr {$x - 6.8}] $y
    rect metal2 [expr {$x - 7.4}] [expr {$y - 0.3}] [expr {$x - 6.6}] [expr {$y + 0.3}]
    via via2 [expr {$x - 7.4}] $y
    wire metal3 [expr {$x - 7.4}] $y [expr {$x - 7.4}] $bus(VDD)
    via via3 [expr {$x - 7.4}] $bus(VDD)

    # S_hold and its half-size dummy
    set hx [expr {$x + 7.0}]
    set mx [expr {$x + 10.0}]
    set y $nmos_y
    place $hold_switch $hx $y
    place $dummy_switch $mx $y
    rect locali [expr {$hx + 1.0}] [expr {$y - 0.8}] [expr {$mx - 1.0}] [expr {$y - 0.5}]
    rect metal1 [expr {$hx + 0.28}] [expr {$y - 0.125}] [expr {$mx + 0.51}] [expr {$y + 0.125}]
    pin H$name metal1 [expr {$hx + 1.5}] $y
    rect metal1 [expr {$hx - 0.23}] [expr {$y + 0.66}] [expr {$hx + 0.23}] [expr {$y + 0.89}]
    pin GHOLD$name metal1 $hx [expr {$y + 0.775}]
    rect metal1 [expr {$mx - 0.23}] [expr {$y + 0.41}] [expr {$mx + 0.23}] [expr {$y + 0.64}]
    pin GDUM$name metal1 $mx [expr {$y + 0.525}]

    # CALH from the hold switch
    via via1 [expr {$hx - 0.395}] $y
    rect metal2 [expr {$hx - 0.645}] [expr {$y - 2.0}] [expr {$hx - 0.145}] $y
    via via2 [expr {$hx - 0.395}] [expr {$y - 2.0}]
    wire metal3 [expr {$hx - 0.395}] [expr {$y - 2.0}] [expr {$hx - 0.395}] $bus(CALH)
    via via3 [expr {$hx - 0.395}] $bus(CALH)

    # NMOS rings to VSS
    set ring_x [expr {$mx + 1.065}]
    via mcon $ring_x $y
    rect metal1 [expr {$ring_x - 0.15}] [expr {$y - 0.3}] [expr {$mx + 2.3}] [expr {$y + 0.3}]
    via via1 [expr {$mx + 2.1}] $y
    rect metal2 [expr {$mx + 2.1}] [expr {$y - 0.3}] [expr {$mx + 2.9}] [expr {$y + 0.3}]
    via via2 [expr {$mx + 2.7}] $y
    wire metal3 [expr {$mx + 2.7}] $y [expr {$mx + 2.7}] $bus(VSS)
    via via3 [expr {$mx + 2.7}] $bus(VSS)
}

# Write
gds write $out/leg_array.gds
puts "leg_array: wrote $out/leg_array.gds"
quit -noprompt
