# lovage-lna amplifier core layout

# passive sizes, um
set cb_size 50
set ccas_size 70
set c1_size 16.5
set c1_lp_size 7.0
set c2_size 16.5
set res_width 0.35
set rc_length 2.21
set rc_lp_length 3.04
set rfeed_length 10.8
set c1_hold_length 20
set r2_width 22
set r2_length 1.2

# transistor fingers
set finger_w 2
set finger_l 0.15
set m1_fingers 136
set mb_fingers 2
set bar_step 8

# Each replica half is one diffusion with this many dummy fingers either side of its two fingers, so that
# their mean 1/(sa + L/2) and 1/(sb + L/2) is within 1% of M1's over its 136 fingers (BSIM4 length of
# diffusion). Bare islands left the two fingers 0.31 um from the diffusion ends, and by the kit's model M1
# then carried about 1.5 times 34 Iref.
set replica_dummies 22
set half_fingers [expr {2 * $replica_dummies + $mb_fingers}]

# Rc switch fingers
set switch_finger_w 5
set switch_fingers 8

# C1 switch fingers
set c1_switch_finger_w 5
set c1_switch_fingers 4

# generator geometry of an nfet_01v8 finger row at w = 2, l = 0.15
set pitch 0.48
set strip_x 0.145
proc fet_width {fingers} { expr {0.29 + 0.48 * $fingers} }

# generator geometry of a pfet_01v8 row in its own n-well, and of a res_high_po_0p35
set pfet_strip_x 0.325
proc pfet_width {fingers} { expr {0.65 + 0.48 * $fingers} }
set res_heads 4.16

# row origins and gaps
set gap 0.6
set row1 0
set row2 6.0

cellname create lna_core
load lna_core

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc vias {x1 y1 x2 y2 cuts} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    foreach cut $cuts { paint $cut }
}

# Cuts with their metals grown past the cut area, which Magic's rules ask
# for. Pass gx 0 where a neighbour leaves no room across the stack.
proc stack {x1 y1 x2 y2 cuts {gx 0.05}} {
    set gy 0.05
    set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}}
    foreach cut $cuts {
        foreach metal [dict get $metals $cut] {
            rect $metal [expr {$x1 - $gx}] [expr {$y1 - $gy}] [expr {$x2 + $gx}] [expr {$y2 + $gy}]
        }
    }
    vias $x1 $y1 $x2 $y2 $cuts
}

proc tag {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

proc place {x y} {
    box values ${x}um ${y}um ${x}um ${y}um
}

# Join one generated row: both gate straps, a met2 stub on every strip (even
# strips down to y_down, odd strips up to y_up), a met3 bus over the bottom
# strap, and met3 bars from that bus to the top strap.
proc strap_fet {x0 y0 fingers y_down y_up {step ""}} {
    global pitch strip_x bar_step
    set width [fet_width $fingers]
    if {$step eq ""} {
        set step $bar_step
    }

    # gate straps over the poly contact rows
    rect m1 [expr {$x0 + 0.1}] [expr {$y0 - 0.45}] [expr {$x0 + $width - 0.1}] [expr {$y0 + 0.28}]
    rect m1 [expr {$x0 + 0.1}] [expr {$y0 + 2.6}] [expr {$x0 + $width - 0.1}] [expr {$y0 + 3.5}]

    # source and drain stubs
    for {set j 0} {$j <= $fingers} {incr j} {
        set cx [expr {$x0 + $strip_x + $pitch * $j}]
        if {$j % 2 == 0} {
            rect m2 [expr {$cx - 0.13}] $y_down [expr {$cx + 0.13}] [expr {$y0 + 2.44}]
        } else {
            rect m2 [expr {$cx - 0.13}] [expr {$y0 + 0.44}] [expr {$cx + 0.13}] $y_up
        }
        rect m1 [expr {$cx - 0.13}] [expr {$y0 + 0.44}] [expr {$cx + 0.13}] [expr {$y0 + 2.44}]
        vias [expr {$cx - 0.13}] [expr {$y0 + 0.5}] [expr {$cx + 0.13}] [expr {$y0 + 2.38}] via1
    }

    # bottom strap up to its bus, through every odd strip
    rect m3 [expr {$x0 + 0.1}] [expr {$y0 - 0.45}] [expr {$x0 + $width - 0.1}] [expr {$y0 + 0.2}]
    for {set j 1} {$j < $fingers} {incr j 2} {
        set cx [expr {$x0 + $strip_x + $pitch * $j}]
        stack [expr {$cx - 0.185}] [expr {$y0 - 0.26}] [expr {$cx + 0.185}] [expr {$y0 + 0.11}] {via1 via2} 0
    }

    # Keep the gate bars few, with two cuts in each top stack. Every bar over
    # the row adds about 0.3 fF from the gate to the drain stubs beside it.
    for {set i 0} {2 * $i + 2 <= $fingers} {incr i $step} {
        set cx [expr {$x0 + $strip_x + $pitch * (2 * $i + 2)}]
        rect m3 [expr {$cx - 0.25}] [expr {$y0 + 0.1}] [expr {$cx + 0.25}] [expr {$y0 + 3.47}]
        stack [expr {$cx - 0.185}] [expr {$y0 + 2.72}] [expr {$cx + 0.185}] [expr {$y0 + 3.4}] {via1 via2} 0
    }
}

# x of strip j of a row placed at x0
proc strip_at {x0 j} {
    global pitch strip_x
    expr {$x0 + $strip_x + $pitch * $j}
}

# Join one replica half: its two fingers in the middle of a row of dummies, all in one diffusion. The
# middle strip is the drain, up to y_up. The half's two source strips, every dummy strip and the dummy
# gates go down to y_tie, which is the half's source net. The gate contacts of the two fingers, one at
# each end, are joined by a met3 bar and reach met3 at the top.
proc strap_half {x0 y0 fingers y_tie y_up} {
    global pitch strip_x replica_dummies
    set width [fet_width $fingers]
    set first $replica_dummies
    set drain [expr {$first + 1}]
    set last [expr {$first + 2}]

    # dummy gate straps, split round the two gate contacts
    foreach {x1 x2 y1 y2} [list \
            [expr {$x0 + 0.1}] [expr {[strip_at $x0 $first] - 0.52}] [expr {$y0 - 0.45}] [expr {$y0 + 0.28}] \
            [expr {[strip_at $x0 $last] + 0.04}] [expr {$x0 + $width - 0.1}] [expr {$y0 - 0.45}] [expr {$y0 + 0.28}] \
            [expr {$x0 + 0.1}] [expr {[strip_at $x0 $first] - 0.04}] [expr {$y0 + 2.6}] [expr {$y0 + 3.5}] \
            [expr {[strip_at $x0 [expr {$last + 1}]] + 0.04}] [expr {$x0 + $width - 0.1}] [expr {$y0 + 2.6}] [expr {$y0 + 3.5}]] {
        if {$x2 - $x1 >= 0.3} {
            rect m1 $x1 $y1 $x2 $y2
        }
    }

    # gate pieces of the two fingers, each with a stack up to met3
    set bottom_stack [strip_at $x0 $drain]
    set top_stack [strip_at $x0 $last]
    rect m1 [expr {[strip_at $x0 $first] - 0.06}] [expr {$y0 - 0.45}] [expr {$bottom_stack + 0.185}] [expr {$y0 + 0.28}]
    rect m1 [expr {$bottom_stack - 0.06}] [expr {$y0 + 2.6}] [expr {$top_stack + 0.185}] [expr {$y0 + 3.5}]
    stack [expr {$bottom_stack - 0.185}] [expr {$y0 - 0.26}] [expr {$bottom_stack + 0.185}] [expr {$y0 + 0.11}] {via1 via2} 0
    stack [expr {$top_stack - 0.185}] [expr {$y0 + 2.72}] [expr {$top_stack + 0.185}] [expr {$y0 + 3.4}] {via1 via2} 0

    # gate bar from the bottom stack over to the top one
    rect m3 [expr {$bottom_stack - 0.185}] [expr {$y0 - 0.31}] [expr {$top_stack + 0.25}] [expr {$y0 + 0.16}]
    rect m3 [expr {$top_stack - 0.25}] [expr {$y0 - 0.26}] [expr {$top_stack + 0.25}] [expr {$y0 + 3.47}]

    # Strips: the drain up, the sources and every other dummy strip down, so that the stubs that meet the
    # wide bus below stand 0.7 um apart. Every dummy strip is tied to the dummy gate straps.
    for {set j 0} {$j <= $fingers} {incr j} {
        set cx [strip_at $x0 $j]
        rect m1 [expr {$cx - 0.13}] [expr {$y0 + 0.44}] [expr {$cx + 0.13}] [expr {$y0 + 2.44}]
        vias [expr {$cx - 0.13}] [expr {$y0 + 0.5}] [expr {$cx + 0.13}] [expr {$y0 + 2.38}] via1
        if {$j == $drain} {
            rect m2 [expr {$cx - 0.13}] [expr {$y0 + 0.44}] [expr {$cx + 0.13}] $y_up
        } elseif {$j == $first || $j == $last} {
            rect m2 [expr {$cx - 0.13}] $y_tie [expr {$cx + 0.13}] [expr {$y0 + 2.44}]
        } else {
            set low [expr {$j % 2 == 0 ? $y_tie : $y0 - 0.35}]
            rect m2 [expr {$cx - 0.13}] $low [expr {$cx + 0.13}] [expr {$y0 + 3.3}]
            vias [expr {$cx - 0.13}] [expr {$y0 - 0.35}] [expr {$cx + 0.13}] [expr {$y0 + 0.18}] via1
            vias [expr {$cx - 0.13}] [expr {$y0 + 2.7}] [expr {$cx + 0.13}] [expr {$y0 + 3.25}] via1
        }
    }
}

# Draw a deep n-well with its n-well ring, and the isolated p-well inside the ring.
proc isolated_well {left bottom right top} {
    global well_outside well_inside
    rect dnwell $left $bottom $right $top
    set sides [list \
            [expr {$left - $well_outside}] [expr {$bottom - $well_outside}] \
            [expr {$right + $well_outside}] [expr {$bottom + $well_inside}] \
            [expr {$left - $well_outside}] [expr {$top - $well_inside}] \
            [expr {$right + $well_outside}] [expr {$top + $well_outside}] \
            [expr {$left - $well_outside}] [expr {$bottom - $well_outside}] \
            [expr {$left + $well_inside}] [expr {$top + $well_outside}] \
            [expr {$right - $well_inside}] [expr {$bottom - $well_outside}] \
            [expr {$right + $well_outside}] [expr {$top + $well_outside}]]
    foreach {x1 y1 x2 y2} $sides {
        rect nwell $x1 $y1 $x2 $y2
    }
    rect pwell [expr {$left + $well_inside}] [expr {$bottom + $well_inside}] \
            [expr {$right - $well_inside}] [expr {$top - $well_inside}]
}

# x positions along both rows
set w1 [fet_width $m1_fingers]
set wh [fet_width $half_fingers]
set x_half_left 0
set x_m1 [expr {$x_half_left + $wh + $gap}]
set x_half_right [expr {$x_m1 + $w1 + $gap}]
set x_right_end [expr {$x_half_right + $wh}]
set xc [expr {$x_m1 + $w1 / 2.0}]
set halves [list $x_half_left $x_half_right]

# horizontal bands, um
set src_bottom -4.5
set src_top -1.0
set mid_bottom 3.6
set mid_top 5.5
set tank_bottom 9.6
set tank_top 11.5
set vbias_bottom 12.0
set vbias_top 12.6
set ring_bottom -6.0
set ring_top 14.0
set ring_left -3.5
set ring_right [expr {$x_right_end + 3.5}]

# isolated well of the M2 row, um
set dnw_bottom 3.25
set dnw_top 11.73
set dnw_left -1.43
set dnw_right [expr {$x_right_end + 1.43}]
set well_outside 0.4
set well_inside 1.03
set tap_bottom_low 4.65
set tap_bottom_high 5.35
set tap_top_low 9.7
set tap_top_high 10.4

# place the transistors
puts "lna_core: placing [expr {2 * ($m1_fingers + 2 * $half_fingers)}] fingers"
foreach {name x fingers} [list \
        xm1 $x_m1 $m1_fingers \
        xmb_left $x_half_left $half_fingers \
        xmb_right $x_half_right $half_fingers] {
    place $x $row1
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $finger_w l $finger_l nf $fingers guard 0
}
foreach {name x fingers} [list \
        xm2 $x_m1 $m1_fingers \
        xmbc_left $x_half_left $half_fingers \
        xmbc_right $x_half_right $half_fingers] {
    place $x $row2
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $finger_w l $finger_l nf $fingers guard 0
}

# strap M1 and M2
puts "lna_core: strapping the rows"
strap_fet $x_m1 $row1 $m1_fingers $src_bottom $mid_top
strap_fet $x_m1 $row2 $m1_fingers $mid_bottom $tank_top

# strap the replica halves, Mb's dummies down to vss and Mbc's to xb
foreach x $halves {
    strap_half $x $row1 $half_fingers $src_bottom $mid_top
    strap_half $x $row2 $half_fingers $mid_bottom $vbias_top
}

# isolated well under the M2 row
# The drain junction of M2 is the tank's largest path into the substrate. On the core's ring it would drive
# rfgnd, whose bondwires then close a loop through the rfin pad shield, so the M2 row sits in its own p-well
# on vss. The deep n-well is tied to ibias, which Ccas holds still. With the bias off, in bypass too, the
# bias block holds ibias at vss, so the well's junction is then at zero bias and never forward.
isolated_well $dnw_left $dnw_bottom $dnw_right $dnw_top

# well taps above and below the M2 row, to vss
foreach {y1 y2} [list $tap_bottom_low $tap_bottom_high $tap_top_low $tap_top_high] {
    rect psd $x_half_left $y1 $x_right_end $y2
    rect li [expr {$x_half_left + 0.15}] [expr {$y1 + 0.15}] [expr {$x_right_end - 0.15}] [expr {$y2 - 0.15}]
    rect m1 $x_half_left $y1 [expr {$x_right_end + 1.2}] $y2
    vias [expr {$x_half_left + 0.23}] [expr {$y1 + 0.23}] [expr {$x_right_end - 0.23}] [expr {$y2 - 0.23}] {psc mcon}
    vias [expr {$x_right_end + 0.4}] [expr {$y1 + 0.1}] [expr {$x_right_end + 1.1}] [expr {$y2 - 0.1}] via1
}

# Tie both tap rows to vss by a met2 column at the right end, and the lower one at the left end too.
# The M2 row's dummies sit on xb, so the taps no longer reach vss through them.
rect m2 [expr {$x_right_end + 0.35}] $tap_bottom_low [expr {$x_right_end + 1.15}] 13.8
rect m1 [expr {$x_half_left - 1.2}] $tap_bottom_low $x_half_left $tap_bottom_high
vias [expr {$x_half_left - 1.1}] [expr {$tap_bottom_low + 0.1}] [expr {$x_half_left - 0.4}] [expr {$tap_bottom_high - 0.1}] via1

# n-well tap on the left side, up to the ibias bus
set x_ntap_left [expr {$dnw_left - 0.15}]
set x_ntap_right [expr {$dnw_left + 0.75}]
rect nsd $x_ntap_left 8.3 $x_ntap_right 9.8
rect li [expr {$x_ntap_left + 0.15}] 8.45 [expr {$x_ntap_right - 0.15}] 9.65
rect m1 $x_ntap_left 8.3 $x_ntap_right 9.8
vias [expr {$x_ntap_left + 0.23}] 8.53 [expr {$x_ntap_right - 0.23}] 9.57 {nsc mcon}
stack [expr {$x_ntap_left + 0.2}] 8.75 [expr {$x_ntap_right - 0.2}] 9.35 {via1 via2}

# substrate tap ring, the sub port
set ring_sides [list \
        $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.8}] \
        $ring_left [expr {$ring_top - 0.8}] $ring_right $ring_top \
        $ring_left $ring_bottom [expr {$ring_left + 0.8}] $ring_top \
        [expr {$ring_right - 0.8}] $ring_bottom $ring_right $ring_top]
foreach {x1 y1 x2 y2} $ring_sides {
    rect psd $x1 $y1 $x2 $y2
    rect li [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect m1 $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} $ring_sides {
    vias [expr {$x1 + 0.23}] [expr {$y1 + 0.23}] [expr {$x2 - 0.23}] [expr {$y2 - 0.23}] {psc mcon}
}

# src bus under M1, met3 split where the gate leaves and deepened over the ring
# Keep the split: met3 under the gate line adds to the gate-source capacitance.
set x_src_left [expr {$x_m1 + 0.1}]
set x_src_right [expr {$x_m1 + $w1 - 0.1}]
set src_plate_bottom -6.3
rect m2 $x_src_left $src_bottom $x_src_right $src_top
rect m3 $x_src_left $src_plate_bottom [expr {$xc - 3.0}] -1.75
rect m3 [expr {$xc + 3.0}] $src_plate_bottom $x_src_right -1.75
vias [expr {$x_src_left + 0.1}] [expr {$src_bottom + 0.1}] [expr {$xc - 3.1}] -1.85 via2
vias [expr {$xc + 3.1}] [expr {$src_bottom + 0.1}] [expr {$x_src_right - 0.1}] -1.85 via2

# gate bus of M1, met3 and met4 over its bottom strap
rect m3 $x_src_left -1.25 $x_src_right 0.1
rect m4 $x_src_left -1.25 $x_src_right 0.1
vias [expr {$x_src_left + 0.1}] -1.15 [expr {$x_src_right - 0.1}] 0.0 via3

# mid bus between M1 and M2, tank bus above M2
rect m2 $x_src_left $mid_bottom $x_src_right $mid_top
rect m2 $x_src_left $tank_bottom $x_src_right $tank_top

# vss under each Mb half, down to a met2 bus below the ring
# Mb's source stays off the substrate ring, so vss reaches the core only through its own metal.
set vss_low_bottom -8.0
set vss_low_top -6.6
foreach x $halves {
    rect m2 [expr {$x + 0.1}] $src_bottom [expr {$x + $wh - 0.1}] -3.0
    rect m2 [expr {$x + 0.1}] $vss_low_bottom [expr {$x + $wh - 0.1}] $src_bottom
}
rect m2 [expr {$x_half_left - 1.1}] $vss_low_bottom [expr {$x_half_left - 0.4}] $tap_bottom_high

# xb between Mb and Mbc, one met4 line joining the halves over their drains
set xb_left [strip_at $x_half_left [expr {$replica_dummies + 1}]]
set xb_right [strip_at $x_half_right [expr {$replica_dummies + 1}]]
foreach x $halves {
    rect m2 [expr {$x + 0.1}] $mid_bottom [expr {$x + $wh - 0.1}] $mid_top
}
foreach cx [list $xb_left $xb_right] {
    stack [expr {$cx - 0.35}] 4.0 [expr {$cx + 0.35}] 5.0 {via2 via3}
}
rect m4 [expr {$xb_left - 0.35}] 4.0 [expr {$xb_right + 0.35}] 5.0

# vbias line above the tank, fed by the Mbc drains and reaching both risers
set riser_left [expr {[strip_at $x_half_left [expr {$replica_dummies - 4}]] - 0.3}]
set riser_right [expr {[strip_at $x_half_right [expr {$replica_dummies + 6}]] - 0.3}]
rect m3 [expr {min($x_half_left + 0.3, $riser_left)}] $vbias_bottom [expr {max($x_right_end - 0.3, $riser_right + 0.65)}] $vbias_top
foreach x $halves {
    set cx [strip_at $x [expr {$replica_dummies + 1}]]
    stack [expr {$cx - 0.185}] [expr {$vbias_bottom + 0.1}] [expr {$cx + 0.185}] [expr {$vbias_top - 0.1}] via2 0
}

# Mb gates to vbias, through met4 risers over the outer dummies
set bar_left [expr {[strip_at $x_half_left [expr {$replica_dummies + 2}]] + 0.25}]
set bar_right [expr {[strip_at $x_half_right [expr {$replica_dummies + 2}]] - 0.25}]
rect m3 $riser_left 1.2 $bar_left 1.8
rect m3 $bar_right 1.2 [expr {$riser_right + 0.65}] 1.8
foreach x [list $riser_left $riser_right] {
    rect m4 $x 1.2 [expr {$x + 0.65}] $vbias_top
    stack $x 1.25 [expr {$x + 0.65}] 1.75 via3
    stack $x [expr {$vbias_bottom + 0.05}] [expr {$x + 0.65}] [expr {$vbias_top - 0.05}] via3
}

# ibias bus over the top gate straps of M2 and Mbc, out to Rc and Ccas
set x_ibias_left -13.5
set ibias_m4_left [expr {$riser_left + 0.95}]
set ibias_m4_right [expr {$riser_right - 0.3}]
rect m3 $x_ibias_left 8.6 [expr {$x_right_end - 0.1}] 9.5
rect m4 $ibias_m4_left 8.3 $ibias_m4_right 9.5
vias [expr {$ibias_m4_left + 0.1}] 8.65 [expr {$ibias_m4_right - 0.1}] 9.45 via3

# Feed ibias along the row in met5, because the met3 bus alone put about 1.7 ohm between the pin and
# M2's gates, and the vbias risers leave no room for a continuous met4 line. Keep it off the tank bus.
rect m5 [expr {$x_ibias_left - 2.0}] 6.0 $ibias_m4_right 9.62
for {set x [expr {$ibias_m4_left + 0.2}]} {$x + 1.2 <= $ibias_m4_right - 0.1} {set x [expr {$x + 3.0}]} {
    vias $x 8.3 [expr {$x + 1.2}] 9.5 via4
}

# gate leaves downward in met4, clear of the src met3
set gate_bottom -9.5
rect m4 [expr {$xc - 2.0}] $gate_bottom [expr {$xc + 2.0}] 0.0

# src leaves downward beside it
rect m3 [expr {$xc + 4.0}] $gate_bottom [expr {$xc + 14.0}] $src_plate_bottom

# tank riser to the C1 top plate
set cap_bottom 16.0
rect m4 [expr {$xc - 1.0}] 9.9 [expr {$xc + 1.0}] [expr {$cap_bottom + 0.6}]
stack [expr {$xc - 0.9}] 9.95 [expr {$xc + 0.9}] 11.4 {via2 via3}

# Rfeed, Rc and Rc_lp, left of the ring
puts "lna_core: placing the passives"
set x_rfeed -5.5
set y_rfeed -9.8
set x_rc -8.5
set y_rc 2.6
set x_rc_lp -10.5

# Hang Rc_lp from the ibias bus, so that its top stays under the bus when its length changes.
set y_rc_lp [expr {9.16 - $rc_lp_length - $res_heads}]
place $x_rfeed $y_rfeed
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrfeed w $res_width l $rfeed_length guard 0
place $x_rc $y_rc
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrc w $res_width l $rc_length guard 0
place $x_rc_lp $y_rc_lp
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrc_lp w $res_width l $rc_lp_length guard 0

# Rc switch left of Rc_lp, its source strips up to the ibias bus
set switch_w [pfet_width $switch_fingers]
set switch_half [expr {$switch_finger_w / 2.0}]
set x_switch [expr {$x_ibias_left - 2.0 - $switch_w}]
set y_switch_center [expr {8.6 - 1.1 - $switch_half}]
place $x_switch [expr {$y_switch_center - $switch_half - 0.5}]
magic::gencell sky130::sky130_fd_pr__pfet_01v8 xrc_switch w $switch_finger_w l $finger_l nf $switch_fingers guard 0

# gate to the bottom of Rfeed
rect m4 [expr {$x_rfeed - 0.2}] $gate_bottom $xc [expr {$gate_bottom + 0.8}]
stack [expr {$x_rfeed - 0.025}] [expr {$gate_bottom + 0.1}] [expr {$x_rfeed + 0.375}] [expr {$gate_bottom + 0.7}] {via1 via2 via3}

# vbias from the left riser to the top of Rfeed and the bottom of Rc
set y_vbias_branch 3.9
rect m4 [expr {$x_rc - 0.2}] $y_vbias_branch [expr {$riser_left + 0.65}] [expr {$y_vbias_branch + 0.8}]
stack [expr {$x_rfeed - 0.025}] [expr {$y_vbias_branch + 0.1}] [expr {$x_rfeed + 0.375}] [expr {$y_vbias_branch + 0.7}] {via1 via2 via3}
stack [expr {$x_rc - 0.025}] [expr {$y_vbias_branch + 0.1}] [expr {$x_rc + 0.375}] [expr {$y_vbias_branch + 0.7}] {via1 via2 via3}

# ibias to the top of Rc_lp
stack [expr {$x_rc_lp - 0.025}] 8.6 [expr {$x_rc_lp + 0.375}] 9.1 {via1 via2}

# switch well, its ibias tap under the bus
# The well is tied to ibias, the switch's source, and never to a supply. Keep it 4.5 um from the deep n-well (nwell.7).
set x_switch_right [expr {$x_switch + $switch_w}]
set y_switch_low [expr {$y_switch_center - $switch_half}]
set y_switch_high [expr {$y_switch_center + $switch_half}]
rect nwell [expr {$x_switch - 0.4}] [expr {$y_switch_low - 0.5}] [expr {$x_switch_right + 0.4}] 9.9
rect nsd [expr {$x_switch + 0.1}] 8.6 [expr {$x_switch_right - 0.1}] 9.5
rect li [expr {$x_switch + 0.25}] 8.75 [expr {$x_switch_right - 0.25}] 9.35
rect m1 [expr {$x_switch + 0.1}] 8.6 [expr {$x_switch_right - 0.1}] 9.5
vias [expr {$x_switch + 0.33}] 8.83 [expr {$x_switch_right - 0.33}] 9.27 {nsc mcon}
rect m3 $x_switch 8.6 $x_ibias_left 9.5

# switch strips, sources up to the tap and drains down to the rc_lp bus
set y_rc_lp_bus [expr {$y_switch_low - 1.3}]
for {set j 0} {$j <= $switch_fingers} {incr j} {
    set cx [expr {$x_switch + $pfet_strip_x + $pitch * $j}]
    rect m1 [expr {$cx - 0.13}] $y_switch_low [expr {$cx + 0.13}] $y_switch_high
    vias [expr {$cx - 0.13}] [expr {$y_switch_low + 0.06}] [expr {$cx + 0.13}] [expr {$y_switch_high - 0.06}] via1
    if {$j % 2 == 0} {
        rect m2 [expr {$cx - 0.13}] $y_switch_low [expr {$cx + 0.13}] 9.45
        stack [expr {$cx - 0.185}] 8.7 [expr {$cx + 0.185}] 9.4 {via1 via2} 0
    } else {
        rect m2 [expr {$cx - 0.13}] $y_rc_lp_bus [expr {$cx + 0.13}] $y_switch_high
    }
}

# switch gate straps, joined round the left end
set x_gate_bar [expr {$x_switch - 0.6}]
rect m1 $x_gate_bar [expr {$y_switch_high + 0.15}] [expr {$x_switch_right - 0.15}] [expr {$y_switch_high + 0.65}]
rect m1 $x_gate_bar [expr {$y_switch_low - 0.65}] [expr {$x_switch_right - 0.15}] [expr {$y_switch_low - 0.15}]
rect m1 $x_gate_bar [expr {$y_switch_low - 0.65}] [expr {$x_switch + 0.05}] [expr {$y_switch_high + 0.65}]

# rc_lp from the switch drains to the bottom of Rc_lp and the top of Rc
set x_rc_lp_riser [expr {$x_rc - 1.0}]
set y_rc_top [expr {$y_rc + $rc_length + $res_heads}]
rect m2 $x_switch $y_rc_lp_bus [expr {$x_rc_lp_riser + 0.4}] [expr {$y_rc_lp_bus + 0.6}]
stack [expr {$x_rc_lp - 0.025}] [expr {$y_rc_lp + 0.3}] [expr {$x_rc_lp + 0.375}] [expr {$y_rc_lp + 0.8}] via1
rect m2 [expr {$x_rc_lp - 0.075}] $y_rc_lp_bus [expr {$x_rc_lp + 0.425}] [expr {$y_rc_lp + 0.85}]
rect m2 $x_rc_lp_riser $y_rc_lp_bus [expr {$x_rc_lp_riser + 0.4}] [expr {$y_rc_top - 0.45}]
rect m2 $x_rc_lp_riser [expr {$y_rc_top - 1.05}] [expr {$x_rc + 0.425}] [expr {$y_rc_top - 0.45}]
stack [expr {$x_rc - 0.025}] [expr {$y_rc_top - 1.0}] [expr {$x_rc + 0.375}] [expr {$y_rc_top - 0.5}] via1

# bypass and divider capacitors above the ring
# Ccas and Cb keep their places about M1's centre, so Ccas overhangs the left replica half and the core
# keeps its area with the wider halves.
set x_ccas [expr {$xc - 112.7}]
set x_c1 [expr {$xc - ($c1_size + 1.86) / 2.0}]
set x_cb [expr {$xc + 16.3}]
place $x_ccas $cap_bottom
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xccas w $ccas_size l $ccas_size wmax $ccas_size lmax $ccas_size
place $x_c1 $cap_bottom
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xc1 w $c1_size l $c1_size
place $x_cb $cap_bottom
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcb w $cb_size l $cb_size wmax $cb_size lmax $cb_size

# Mirror Cb and C2 so that their bottom-plate strips face the ring and stay
# clear of the C1 top plate.
select cell xcb
sideways
set y_c2 [expr {$cap_bottom + $c1_size + 3.0}]
set x_c2 [expr {$x_c1 - 1.5}]
place $x_c2 $y_c2
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xc2 w $c2_size l $c2_size
select cell xc2
sideways
select clear

# R2 above C2
# Its contact heads are 2.15 um of poly at each end, about 320 ohm um together, so R2 is drawn wide and short.
# At 2.2 um wide the heads alone added 146 ohm to the damping.
set x_r2 [expr {$x_c2 - 4.5}]
set y_r2 [expr {$y_c2 + $c2_size + 3.5}]
place $x_r2 $y_r2
magic::gencell sky130::sky130_fd_pr__res_generic_po xr2 w $r2_width l $r2_length lmin $r2_length guard 0
set r2_height [expr {$r2_length + 4.3}]

# vss bus above the ring, joined to the low bus by a wide riser round the right side
set vss_high_bottom 13.0
set vss_high_top 13.8
set x_ccas_strip [expr {$x_ccas + $ccas_size + 1.36}]
set x_vss_riser [expr {$ring_right + 1.0}]
set vss_riser_width 2.5
set x_vss_riser_right [expr {$x_vss_riser + $vss_riser_width}]
rect m2 [expr {$x_half_left - 1.1}] $vss_low_bottom $x_vss_riser_right $vss_low_top
rect m2 $x_vss_riser $vss_low_bottom $x_vss_riser_right $vss_high_top
rect m2 [expr {$x_ccas_strip - 0.2}] $vss_high_bottom $x_vss_riser_right $vss_high_top
rect m3 $x_vss_riser $vss_low_bottom $x_vss_riser_right 14.8
rect m4 $x_vss_riser $vss_low_bottom $x_vss_riser_right 14.8
vias [expr {$x_vss_riser + 0.1}] [expr {$vss_low_bottom + 0.1}] [expr {$x_vss_riser_right - 0.1}] [expr {$vss_high_top - 0.1}] via2
vias [expr {$x_vss_riser + 0.1}] [expr {$vss_low_bottom + 0.1}] [expr {$x_vss_riser_right - 0.1}] 14.7 via3

# Return the plates through a met5 band over the top of the ring. The met2 bus alone put 12 to 16 ohm
# between the plates and the vss pin.
set band_bottom 13.0
set band_top 15.9
set x_ccas_tab [expr {max($x_ccas_strip - 20.0, $x_ibias_left + 2.0)}]
set x_cb_feed [expr {min($x_cb + 21.0, $x_right_end - 2.0)}]
set x_cb_strip [expr {$x_cb + 0.02}]
set x_cb_tab [expr {min($x_cb_strip + 20.0, $x_cb_feed - 0.5)}]
rect m5 [expr {$x_ccas_tab - 0.5}] $band_bottom $x_vss_riser_right $band_top
vias [expr {$x_vss_riser + 0.3}] 13.3 [expr {$x_vss_riser_right - 0.3}] 14.6 via4

# bottom plates of Ccas and Cb, each through a met3 tab under its strip end, down to the band
# The tabs join the plates, so they may stand closer to the capacitors than unrelated met3.
foreach {x1 x2} [list $x_ccas_tab [expr {$x_ccas_strip + 0.48}] $x_cb_strip $x_cb_tab] {
    rect m3 $x1 14.6 $x2 $cap_bottom
    rect m4 $x1 14.6 $x2 15.95
    vias [expr {$x1 + 0.1}] 14.7 [expr {$x2 - 0.1}] 15.85 via3
    for {set x [expr {$x1 + 0.2}]} {$x + 1.2 <= $x2 - 0.1} {set x [expr {$x + 2.0}]} {
        vias $x 14.6 [expr {$x + 1.2}] 15.78 via4
    }
}
foreach x [list $x_ccas_strip $x_cb_strip] {
    rect m4 $x 15.9 [expr {$x + 0.48}] [expr {$cap_bottom + 0.2}]
}

# Ccas strip also down to the met2 bus
rect m4 $x_ccas_strip $vss_high_bottom [expr {$x_ccas_strip + 0.48}] [expr {$cap_bottom + 1.0}]
stack [expr {$x_ccas_strip - 0.1}] [expr {$vss_high_bottom + 0.1}] [expr {$x_ccas_strip + 0.58}] [expr {$vss_high_top - 0.1}] {via2 via3}

# C2 bottom plate, its strip down to the met2 bus and a met5 riser down to the band
set x_c2_strip [expr {$x_c2 + 0.02}]
rect m4 $x_c2_strip $vss_high_bottom [expr {$x_c2_strip + 0.48}] [expr {$y_c2 + 1.0}]
stack [expr {$x_c2_strip - 0.1}] [expr {$vss_high_bottom + 0.1}] [expr {$x_c2_strip + 0.58}] [expr {$vss_high_top - 0.1}] {via2 via3}
rect m4 [expr {$x_c2_strip - 1.3}] [expr {$y_c2 + 0.5}] [expr {$x_c2_strip + 0.48}] [expr {$y_c2 + 2.0}]
vias [expr {$x_c2_strip - 1.25}] [expr {$y_c2 + 0.65}] [expr {$x_c2_strip - 0.05}] [expr {$y_c2 + 1.85}] via4
rect m5 [expr {$x_c2_strip - 1.37}] [expr {$band_top - 0.1}] [expr {$x_c2_strip + 0.48}] [expr {$y_c2 + 2.0}]

# ibias up to the Ccas top plate, and a pad under the pin down from the met5 feed
rect m4 $x_ibias_left 8.6 [expr {$x_ibias_left + 1.5}] [expr {$cap_bottom + 0.6}]
rect m4 [expr {$x_ibias_left - 1.9}] 8.3 [expr {$x_ibias_left + 2.9}] 10.9
vias [expr {$x_ibias_left - 1.8}] 8.65 [expr {$x_ibias_left + 2.8}] 9.45 via3
foreach step {0 1 2} {
    set x [expr {$x_ibias_left - 1.85 + 1.62 * $step}]
    vias $x 8.3 [expr {$x + 1.2}] 9.5 via4
}

# vbias up to the Cb top plate, clear of the Cb tab
rect m4 $x_cb_feed $vbias_bottom [expr {$x_cb_feed + 1.5}] [expr {$cap_bottom + 0.6}]
stack [expr {$x_cb_feed + 0.1}] [expr {$vbias_bottom + 0.05}] [expr {$x_cb_feed + 1.4}] [expr {$vbias_top - 0.05}] via3

# c2_mid from the C2 top plate up to the bottom of R2, out from the C1 bottom plate to its top
set x_c1_strip [expr {$x_c1 + $c1_size + 1.36}]
set y_out [expr {$y_r2 + $r2_height - 1.4}]
set y_c2_mid [expr {$y_r2 + 0.6}]
rect m4 [expr {$x_c2 + 4.0}] [expr {$y_c2 + $c2_size - 2.0}] [expr {$x_c2 + 14.0}] [expr {$y_c2_mid + 0.8}]
stack [expr {$x_r2 + 0.3}] [expr {$y_c2_mid + 0.1}] [expr {$x_r2 + $r2_width - 0.3}] [expr {$y_c2_mid + 0.7}] {via1 via2 via3}
rect m4 $x_c1_strip [expr {$cap_bottom + $c1_size}] [expr {$x_c1_strip + 2.0}] [expr {$y_out + 2.0}]
rect m4 [expr {$x_r2 + 0.25}] $y_out [expr {$x_c1_strip + 2.0}] [expr {$y_out + 2.0}]
stack [expr {$x_r2 + 0.3}] [expr {$y_out + 0.1}] [expr {$x_r2 + $r2_width - 0.3}] [expr {$y_out + 0.7}] {via1 via2 via3}

# place C1_lp, its hold resistor and its switch, left of C1
# The hold resistor stands between C1_lp and the C2 strip with its top end on out, which keeps out short.
# The switch sits above C1_lp and drops its drains straight onto that plate.
puts "lna_core: placing the C1 switch"
set c1_lp_footprint [expr {$c1_lp_size + 1.86}]
set x_c1_hold [expr {$x_c1 - 3.0}]
set y_c1_hold $cap_bottom
set x_c1_lp [expr {$x_c1_hold - 1.0 - $c1_lp_footprint}]
set y_c1_lp_top [expr {$cap_bottom + $c1_lp_size + 0.4}]
set c1_switch_w [fet_width $c1_switch_fingers]
set x_c1_switch [expr {$x_c1_hold - 5.5}]
set y_c1_switch [expr {$y_c1_lp_top + 3.25}]
set x_c1_switch_right [expr {$x_c1_switch + $c1_switch_w}]
place $x_c1_lp $cap_bottom
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xc1_lp w $c1_lp_size l $c1_lp_size
place $x_c1_hold $y_c1_hold
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xc1_hold w $res_width l $c1_hold_length guard 0
place $x_c1_switch $y_c1_switch
magic::gencell sky130::sky130_fd_pr__nfet_01v8 xc1_switch w $c1_switch_finger_w l $finger_l nf $c1_switch_fingers guard 0

# branch the tank from the C1 riser to the C1_lp top plate, in met3 under the C2 strip
# Met3 that is not a bottom plate must stay 1.34 um from every MiM cap (capm.11), so this branch and the
# ibias one below run low, just clear of the vss vias at 13.75 um.
set y_branch_bottom 14.05
set y_branch_top 14.75
set x_c1_lp_riser [expr {$x_c1_lp + $c1_lp_size - 1.995}]
stack [expr {$xc - 0.9}] [expr {$y_branch_bottom + 0.05}] [expr {$xc + 0.9}] [expr {$y_branch_top - 0.05}] via3
rect m3 $x_c1_lp_riser $y_branch_bottom [expr {$xc + 0.95}] $y_branch_top
stack [expr {$x_c1_lp_riser + 0.1}] [expr {$y_branch_bottom + 0.05}] [expr {$x_c1_lp_riser + 1.9}] [expr {$y_branch_top - 0.05}] via3
rect m4 $x_c1_lp_riser $y_branch_bottom [expr {$x_c1_lp_riser + 2.0}] [expr {$cap_bottom + 0.6}]

# isolate the C1 switch in its own well
# The switch's body is vss and must stay off the ring, so it gets a well like the M2 row's, tied to ibias
# in the same way. Keep its deep n-well 6.3 um from the M2 row's (dnwell.3).
set c1_dnw_left [expr {$x_c1_switch - 1.43}]
set c1_dnw_right [expr {$x_c1_switch_right + 1.43}]
set c1_dnw_bottom [expr {$y_c1_switch - 2.75}]
set c1_dnw_top [expr {$y_c1_switch + $c1_switch_finger_w + 2.03}]
isolated_well $c1_dnw_left $c1_dnw_bottom $c1_dnw_right $c1_dnw_top

# tap the well below the switch, down to the vss bus in met2 beside the hold resistor
# The C2 strip next to it can't take the vias, because their met3 would sit within 1.34 um of C1.
set y_c1_tap [expr {$y_c1_switch - 1.35}]
set x_c1_vss [expr {$x_c1_hold + 1.1}]
rect psd $x_c1_switch $y_c1_tap $x_c1_switch_right [expr {$y_c1_tap + 0.7}]
rect li [expr {$x_c1_switch + 0.15}] [expr {$y_c1_tap + 0.15}] [expr {$x_c1_switch_right - 0.15}] [expr {$y_c1_tap + 0.55}]
rect m1 $x_c1_switch $y_c1_tap [expr {$x_c1_vss + 0.5}] [expr {$y_c1_tap + 0.7}]
vias [expr {$x_c1_switch + 0.23}] [expr {$y_c1_tap + 0.23}] [expr {$x_c1_switch_right - 0.23}] [expr {$y_c1_tap + 0.47}] {psc mcon}
stack [expr {$x_c1_vss + 0.05}] [expr {$y_c1_tap + 0.1}] [expr {$x_c1_vss + 0.45}] [expr {$y_c1_tap + 0.6}] via1
rect m2 $x_c1_vss $vss_high_bottom [expr {$x_c1_vss + 0.5}] [expr {$y_c1_tap + 0.65}]

# tap the n-well on the left side of the ring
set x_c1_ntap [expr {$c1_dnw_left - 0.15}]
set y_c1_ntap [expr {$y_c1_switch - 2.7}]
rect nsd $x_c1_ntap $y_c1_ntap [expr {$x_c1_ntap + 0.9}] [expr {$y_c1_ntap + 1.5}]
rect li [expr {$x_c1_ntap + 0.15}] [expr {$y_c1_ntap + 0.15}] [expr {$x_c1_ntap + 0.75}] [expr {$y_c1_ntap + 1.35}]
rect m1 $x_c1_ntap $y_c1_ntap [expr {$x_c1_ntap + 0.9}] [expr {$y_c1_ntap + 1.5}]
vias [expr {$x_c1_ntap + 0.23}] [expr {$y_c1_ntap + 0.23}] [expr {$x_c1_ntap + 0.67}] [expr {$y_c1_ntap + 1.27}] {nsc mcon}
stack [expr {$x_c1_ntap + 0.2}] [expr {$y_c1_ntap + 0.3}] [expr {$x_c1_ntap + 0.7}] [expr {$y_c1_ntap + 1.2}] via1

# bring ibias from the Ccas riser along the top of the ring to that tap
set x_c1_ibias [expr {$x_c1_lp - 1.2}]
stack [expr {$x_ibias_left + 0.1}] [expr {$y_branch_bottom + 0.05}] [expr {$x_ibias_left + 1.4}] [expr {$y_branch_top - 0.05}] {via2 via3}
rect m2 $x_ibias_left $y_branch_bottom [expr {$x_c1_ibias + 0.6}] $y_branch_top
rect m2 $x_c1_ibias $y_branch_bottom [expr {$x_c1_ibias + 0.6}] [expr {$y_c1_ntap + 1.25}]
rect m2 $x_c1_ibias [expr {$y_c1_ntap + 0.25}] [expr {$x_c1_ntap + 0.75}] [expr {$y_c1_ntap + 1.25}]

# strap the switch, sources up to the out bus and drains down to the C1_lp bottom plate
set y_c1_out_bus [expr {$y_c1_switch + $c1_switch_finger_w + 1.2}]
for {set j 0} {$j <= $c1_switch_fingers} {incr j} {
    set cx [expr {$x_c1_switch + $strip_x + $pitch * $j}]
    rect m1 [expr {$cx - 0.13}] [expr {$y_c1_switch + 0.44}] [expr {$cx + 0.13}] [expr {$y_c1_switch + $c1_switch_finger_w + 0.44}]
    vias [expr {$cx - 0.13}] [expr {$y_c1_switch + 0.5}] [expr {$cx + 0.13}] [expr {$y_c1_switch + $c1_switch_finger_w + 0.38}] via1
    if {$j % 2 == 0} {
        rect m2 [expr {$cx - 0.13}] [expr {$y_c1_switch + 0.44}] [expr {$cx + 0.13}] [expr {$y_c1_out_bus + 0.6}]
    } else {
        rect m2 [expr {$cx - 0.13}] $y_c1_lp_top [expr {$cx + 0.13}] [expr {$y_c1_switch + $c1_switch_finger_w + 0.44}]
        stack [expr {$cx - 0.185}] [expr {$y_c1_lp_top + 0.05}] [expr {$cx + 0.185}] [expr {$y_c1_lp_top + 0.42}] via2 0
    }
}
set x_drain_first [expr {$x_c1_switch + $strip_x + $pitch}]
set x_drain_last [expr {$x_c1_switch + $strip_x + $pitch * ($c1_switch_fingers - 1)}]
rect m3 [expr {$x_drain_first - 0.185}] [expr {$y_c1_lp_top - 0.1}] [expr {$x_drain_last + 0.185}] [expr {$y_c1_lp_top + 0.47}]

# tie the bottom of the hold resistor to the C1_lp bottom plate
stack [expr {$x_c1_hold - 0.025}] [expr {$y_c1_hold + 0.3}] [expr {$x_c1_hold + 0.375}] [expr {$y_c1_hold + 1.8}] {via1 via2}
rect m3 [expr {$x_c1_lp + $c1_lp_footprint - 0.1}] [expr {$y_c1_hold + 0.25}] [expr {$x_c1_hold + 0.425}] [expr {$y_c1_hold + 1.85}]

# join out from the switch sources and the top of the hold resistor to the C1 bottom plate
set y_hold_top [expr {$y_c1_hold + $c1_hold_length + $res_heads}]
set y_out_low [expr {$cap_bottom + $c1_size - 1.1}]
rect m2 [expr {$x_c1_switch + 0.015}] $y_c1_out_bus [expr {$x_c1_switch_right - 0.015}] [expr {$y_c1_out_bus + 0.6}]
stack [expr {$x_c1_switch + 1.0}] [expr {$y_c1_out_bus + 0.05}] [expr {$x_c1_switch_right - 0.1}] [expr {$y_c1_out_bus + 0.55}] via2
rect m3 [expr {$x_c1_switch + 0.95}] $y_c1_out_bus [expr {$x_c1_hold + 0.425}] [expr {$y_c1_out_bus + 0.6}]
stack [expr {$x_c1_hold - 0.025}] [expr {$y_hold_top - 1.8}] [expr {$x_c1_hold + 0.375}] [expr {$y_hold_top - 0.3}] {via1 via2}
rect m3 [expr {$x_c1_hold - 0.075}] $y_out_low [expr {$x_c1_hold + 0.425}] [expr {$y_hold_top - 0.25}]
rect m3 [expr {$x_c1_hold - 0.075}] $y_out_low [expr {$x_c1 + 0.1}] [expr {$y_out_low + 0.7}]

# join the switch gate straps round the left end
set x_c1_gate_bar [expr {$x_c1_switch - 0.75}]
set y_c1_gate_top [expr {$y_c1_switch + $c1_switch_finger_w + 0.6}]
rect m1 $x_c1_gate_bar [expr {$y_c1_switch - 0.45}] [expr {$x_c1_switch_right - 0.1}] [expr {$y_c1_switch + 0.28}]
rect m1 $x_c1_gate_bar $y_c1_gate_top [expr {$x_c1_switch_right - 0.1}] [expr {$y_c1_gate_top + 0.9}]
rect m1 $x_c1_gate_bar [expr {$y_c1_switch - 0.45}] [expr {$x_c1_switch - 0.15}] [expr {$y_c1_gate_top + 0.9}]

# take lp_n from the gate bar straight up to the top edge of the block
# It climbs through the open space beside Ccas, well away from the gate feed and the tank wiring.
set y_top_edge [expr {$cap_bottom + $ccas_size + 0.4}]
stack [expr {$x_c1_gate_bar + 0.05}] [expr {$y_c1_switch + 3.0}] [expr {$x_c1_switch - 0.2}] [expr {$y_c1_switch + 4.3}] {via1 via2}
rect m3 $x_c1_gate_bar [expr {$y_c1_switch + 2.95}] [expr {$x_c1_switch - 0.15}] $y_top_edge

# lp from the switch gate out to the left edge of the block
# Keep lp on the far side from the ring, away from the gate and tank wiring.
set x_lp_edge $x_ccas
stack [expr {$x_switch - 0.5}] [expr {$y_switch_center - 0.3}] [expr {$x_switch - 0.1}] [expr {$y_switch_center + 0.3}] {via1 via2}
rect m3 $x_lp_edge [expr {$y_switch_center - 0.4}] [expr {$x_switch - 0.05}] [expr {$y_switch_center + 0.4}]

# port labels
tag gate m4 [expr {$xc - 2.0}] $gate_bottom [expr {$xc + 2.0}] [expr {$gate_bottom + 1.0}]
tag src m3 [expr {$xc + 4.0}] $gate_bottom [expr {$xc + 14.0}] [expr {$gate_bottom + 1.0}]
tag tank m2 [expr {$xc - 1.0}] $tank_bottom [expr {$xc + 1.0}] $tank_top
tag out m4 $x_c1_strip [expr {$cap_bottom + 1.0}] [expr {$x_c1_strip + 0.48}] [expr {$cap_bottom + 2.0}]
tag ibias m3 $x_ibias_left 8.6 [expr {$x_ibias_left + 1.5}] 9.5
tag vss m5 $x_vss_riser 13.3 $x_vss_riser_right 14.6
tag sub m1 $ring_left $ring_bottom [expr {$ring_left + 0.8}] [expr {$ring_bottom + 0.8}]
tag lp m3 $x_lp_edge [expr {$y_switch_center - 0.4}] [expr {$x_lp_edge + 1.0}] [expr {$y_switch_center + 0.4}]
tag lp_n m3 $x_c1_gate_bar [expr {$y_top_edge - 1.0}] [expr {$x_c1_switch - 0.15}] $y_top_edge

# Name the inner nets that benches probe, since the extracted netlist keeps only labelled names.
tag rc_lp m2 $x_rc_lp_riser [expr {$y_rc_top - 1.05}] [expr {$x_rc_lp_riser + 0.4}] [expr {$y_rc_top - 0.45}]
tag vbias m3 [expr {$x_right_end - 1.3}] $vbias_bottom [expr {$x_right_end - 0.3}] $vbias_top
tag xb m4 [expr {$xb_left - 0.35}] 4.0 [expr {$xb_left + 0.65}] 5.0
tag mid m2 $x_src_left $mid_bottom [expr {$x_src_left + 1.0}] $mid_top
tag c2_mid m4 [expr {$x_c2 + 4.0}] [expr {$y_c2 + $c2_size - 2.0}] [expr {$x_c2 + 5.0}] [expr {$y_c2 + $c2_size - 1.0}]

# write the GDS
select top cell
units microns
lassign [box values] x1 y1 x2 y2
puts [format "lna_core: %.1f x %.1f um, %d generated cells" [expr {$x2 - $x1}] [expr {$y2 - $y1}] [llength [cellname list children]]]
gds write build/layout/lna_core.gds
puts "lna_core: wrote build/layout/lna_core.gds"
quit -noprompt
