# lovage-lna bypass gain step layout

# device sizes, um
set switch_w 8
set switch_fingers 4
set shunt_w 3
set shunt_fingers 2
set rpar_w 5
set rpar_fingers 4
set lp_switch_w 5
set lp_switch_fingers 1
set lp_res_width 2.85
set lp_res_length 11.5
set res_width 0.35
set gate_res_length 21.5
set block_res_segment 27
set block_size 40
set finger_l 0.15

# generator geometry at l = 0.15
set pitch 0.48
proc strip_x {xc fingers j} { expr {$xc + 0.48 * ($j - $fingers / 2.0)} }
proc pad_gap {type} { expr {$type eq "p" ? 0.205 : 0.16} }

cellname create lna_bypass
load lna_bypass
units microns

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

# via stack of 0.37 um cuts centred on a point
proc drop {x y cuts {gx 0}} {
    stack [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}] $cuts $gx
}

proc tag {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

proc place {x y} {
    box values ${x}um ${y}um ${x}um ${y}um
}

# Generate a device centred on (xc, yc). Every generated transistor here
# is symmetric about its own origin, so its bounding box gives the centre.
proc device {generator name xc yc args} {
    place $xc $yc
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move w [expr {($x2 - $x1) / 2.0}]um
    move s [expr {($y2 - $y1) / 2.0}]um
    select clear
}

# Generate a device turned a quarter turn and centred on (xc, yc).
proc device_turned {generator name xc yc args} {
    place $xc $yc
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    clockwise 90
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$xc - ($x1 + $x2) / 2.0}]
    set dy [expr {$yc - ($y1 + $y2) / 2.0}]
    if {$dx >= 0} { move e ${dx}um } else { move w [expr {-$dx}]um }
    if {$dy >= 0} { move n ${dy}um } else { move s [expr {-$dy}]um }
    select clear
}

# Join a multi-finger row: top and bottom gate straps closed by a metal1
# bar on one side, and a metal2 stub on every strip, odd strips to y_odd
# and even strips to y_even.
proc strap_switch {type xc yc w fingers side y_odd y_even} {
    set gap [pad_gap $type]
    set inner [expr {$w / 2.0 + $gap}]
    set outer [expr {$inner + 0.45}]
    set half [expr {0.48 * $fingers / 2.0}]
    if {$side eq "left"} {
        set bar_left [expr {$xc - $half - 0.7}]
        set bar_right [expr {$bar_left + 0.4}]
        set strap_left $bar_left
        set strap_right [expr {$xc + $half - 0.05}]
    } else {
        set bar_right [expr {$xc + $half + 0.7}]
        set bar_left [expr {$bar_right - 0.4}]
        set strap_left [expr {$xc - $half + 0.05}]
        set strap_right $bar_right
    }
    rect m1 $strap_left [expr {$yc + $inner}] $strap_right [expr {$yc + $outer}]
    rect m1 $strap_left [expr {$yc - $outer}] $strap_right [expr {$yc - $inner}]
    rect m1 $bar_left [expr {$yc - $outer}] $bar_right [expr {$yc + $outer}]

    set bottom [expr {$yc - $w / 2.0}]
    set top [expr {$yc + $w / 2.0}]
    for {set j 0} {$j <= $fingers} {incr j} {
        set cx [strip_x $xc $fingers $j]
        set target [expr {$j % 2 ? $y_odd : $y_even}]
        rect m1 [expr {$cx - 0.13}] $bottom [expr {$cx + 0.13}] $top
        vias [expr {$cx - 0.13}] [expr {$bottom + 0.1}] [expr {$cx + 0.13}] [expr {$top - 0.1}] via1
        set y1 [expr {min($target, $bottom + 0.1)}]
        set y2 [expr {max($target, $top - 0.1)}]
        rect m2 [expr {$cx - 0.13}] $y1 [expr {$cx + 0.13}] $y2
    }
    return [list $bar_left $bar_right [expr {$yc - $outer}] [expr {$yc + $outer}]]
}

# Widen a single-finger strip for its via and run a metal2 stub to y_to.
proc strip_stub {cx yc w y_to} {
    set bottom [expr {$yc - $w / 2.0}]
    set top [expr {$yc + $w / 2.0}]
    rect m1 [expr {$cx - 0.13}] $bottom [expr {$cx + 0.13}] $top
    vias [expr {$cx - 0.13}] [expr {$bottom + 0.1}] [expr {$cx + 0.13}] [expr {$top - 0.1}] via1
    rect m2 [expr {$cx - 0.13}] [expr {min($y_to, $bottom + 0.1)}] [expr {$cx + 0.13}] [expr {max($y_to, $top - 0.1)}]
}

# ring and outline, um
set width 56.5
set height 55.4
set ring 0.8

# T switch row
set x_series_gate 3.2
set x_shunt 5.7
set x_series_tank 8.2
set y_switch 7.6
set bus_bottom 1.6
set bus_top 2.6
set middle_bottom [expr {$y_switch + 5.0}]
set middle_top [expr {$y_switch + 6.0}]

# resistors
set y_res [expr {$middle_top + 0.6}]
set x_block_res_1 10.9
set x_block_res_2 12.1

# dc block
set x_block 13.2
set y_block $bus_bottom
set block_width 41.86
set block_height 40.4

# logic rows and routing levels
set y_vss_bottom 42.4
set y_vss_top 42.9
set y_nfet 44.8
set y_pfet 51.1
set level_1 46.8
set level_2 47.6
set level_3 48.4
set level_4 49.2
set y_vdd_bottom 53.0
set y_vdd_top 53.8
set logic_x0 2.6
set logic_step 1.6
set through_low 40.3
set through_n_low 41.1
set x_rpar 50.5
set y_rpar 48.8
set rpar_bottom 43.8
set rpar_top 44.6

# The low-power switch stands just left of the Rpar switch, and its resistor
# runs left from the switch's source along x below the row, clear of the
# rpar_return bar, so a longer resistor only reaches further to the left.
set res_head 2.08
set y_lp_res 43.9
set x_lp_switch [expr {$x_rpar - 2.4}]
set x_lp_res [expr {$x_lp_switch - 1.3 - $lp_res_length / 2.0 - $res_head / 2.0}]

# T switch
puts "lna_bypass: placing the T switch"
device sky130_fd_pr__nfet_01v8 xseries_gate $x_series_gate $y_switch w $switch_w l $finger_l nf $switch_fingers guard 0
device sky130_fd_pr__nfet_01v8 xshunt $x_shunt $y_switch w $shunt_w l $finger_l nf $shunt_fingers guard 0
device sky130_fd_pr__nfet_01v8 xseries_tank $x_series_tank $y_switch w $switch_w l $finger_l nf $switch_fingers guard 0

# Drains of the gate-side switch go down to the gate bus and those of the
# tank-side switch down to the block bus, so the two meet only end to end
# across the shunt's grounded source stubs.
set middle_y [expr {($middle_bottom + $middle_top) / 2.0}]
set bus_y [expr {($bus_bottom + $bus_top) / 2.0}]
strap_switch n $x_series_gate $y_switch $switch_w $switch_fingers left $bus_y $middle_y
strap_switch n $x_series_tank $y_switch $switch_w $switch_fingers right $bus_y $middle_y
strap_switch n $x_shunt $y_switch $shunt_w $shunt_fingers left $middle_y [expr {$ring / 2.0}]

# shunt sources to the ring
foreach j {0 2} {
    set cx [strip_x $x_shunt $shunt_fingers $j]
    vias [expr {$cx - 0.13}] 0.15 [expr {$cx + 0.13}] 0.65 via1
}

# middle bus
rect m2 [expr {$x_series_gate - 1.1}] $middle_bottom [expr {$x_series_tank + 1.1}] $middle_top

# gate bus, out through the left side
set gate_bus_right [expr {[strip_x $x_series_gate $switch_fingers 3] + 0.13}]
rect m2 0 $bus_bottom $gate_bus_right $bus_top

# block bus, across to the bottom plate
set block_bus_left [expr {[strip_x $x_series_tank $switch_fingers 1] - 0.13}]
rect m2 $block_bus_left $bus_bottom [expr {$x_block - 0.2}] $bus_top
rect m3 [expr {$x_block - 1.2}] $bus_bottom [expr {$x_block + 0.4}] $bus_top
vias [expr {$x_block - 1.1}] [expr {$bus_bottom + 0.1}] [expr {$x_block - 0.3}] [expr {$bus_top - 0.1}] via2

# gate resistors straight above their switches
puts "lna_bypass: placing the resistors"
foreach {name x} [list xseries_gate_r $x_series_gate xshunt_r $x_shunt xseries_tank_r $x_series_tank] {
    place [expr {$x - $res_width / 2.0}] $y_res
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w $res_width l $gate_res_length guard 0
}

# gate straps up to the resistors' bottom ends
foreach {x w} [list $x_series_gate $switch_w $x_shunt $shunt_w $x_series_tank $switch_w] {
    rect m1 [expr {$x - 0.15}] [expr {$y_switch + $w / 2.0 + 0.2}] [expr {$x + 0.15}] [expr {$y_res + 1.0}]
}
select cell xseries_gate_r
lassign [box values] x1 y1 x2 y2
set res_top $y2

# The 50 kOhm block resistor is drawn as two 27 um segments joined at the
# bottom, both beside the tank-side switch.
set block_res_bottom [expr {$res_top - $block_res_segment - 4.16}]
foreach {name x} [list xblock_r_a $x_block_res_1 xblock_r_b $x_block_res_2] {
    place [expr {$x - $res_width / 2.0}] $block_res_bottom
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w $res_width l $block_res_segment guard 0
}
select cell xblock_r_a
lassign [box values] x1 y1 x2 y2
rect m1 [expr {$x_block_res_1 - 0.125}] [expr {$y1 + 0.4}] [expr {$x_block_res_2 + 0.125}] [expr {$y1 + 1.0}]

# dc block, mirrored so that its bottom-plate strip faces the switches
puts "lna_bypass: placing the dc block"
place $x_block $y_block
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xblock w $block_size l $block_size wmax $block_size lmax $block_size
select cell xblock
sideways
select clear
set block_center_x [expr {$x_block + $block_width / 2.0}]
set block_center_y [expr {$y_block + $block_height / 2.0}]
set tank_left [expr {$block_center_x + 20.535 - 2.0}]

# block resistor into the bottom plate
set y_block_tap [expr {$res_top - 0.95}]
drop $x_block_res_2 $y_block_tap {via1 via2} 0.05
rect m3 [expr {$x_block_res_2 - 0.2}] [expr {$y_block_tap - 0.35}] [expr {$x_block + 0.4}] [expr {$y_block_tap + 0.35}]

# tank, out through the right side
rect m4 $tank_left [expr {$block_center_y - 2.0}] $width [expr {$block_center_y + 2.0}]

# logic, one column for each inverter or NAND input
puts "lna_bypass: placing the mode decode"
set columns {
    xbypass_inv_n xbypass_inv_p 1
    xcore_nand_nb xcore_nand_pb 2
    xcore_nand_na xcore_nand_pa 2
    xcore_inv_n xcore_inv_p 1
    xthrough_nand_nb xthrough_nand_pb 2
    xthrough_nand_na xthrough_nand_pa 2
    xthrough_inv_n xthrough_inv_p 1
    xlp_nand_nb xlp_nand_pb 2
    xlp_nand_na xlp_nand_pa 2
    xlp_inv_n xlp_inv_p 1
    xfull_nand_nb xfull_nand_pb 2
    xfull_nand_na xfull_nand_pa 2
}
set column 0
foreach {nfet_name pfet_name nfet_w} $columns {
    set x [expr {$logic_x0 + $logic_step * $column}]
    device sky130_fd_pr__nfet_01v8 $nfet_name $x $y_nfet w $nfet_w l $finger_l nf 1 guard 0
    device sky130_fd_pr__pfet_01v8 $pfet_name $x $y_pfet w 2 l $finger_l nf 1 guard 0
    lappend xs $x
    lappend nfet_ws $nfet_w

    # gate from the nfet's top pad to the pfet's bottom pad
    set nfet_pad [expr {$y_nfet + $nfet_w / 2.0 + 0.16}]
    set pfet_pad [expr {$y_pfet - 1.0 - 0.205}]
    rect m1 [expr {$x - 0.145}] $nfet_pad [expr {$x + 0.145}] $pfet_pad

    # cover the unused pads
    rect m1 [expr {$x - 0.3}] [expr {$y_nfet - $nfet_w / 2.0 - 0.39}] [expr {$x + 0.3}] [expr {$y_nfet - $nfet_w / 2.0 - 0.16}]
    rect m1 [expr {$x - 0.3}] [expr {$y_pfet + 1.205}] [expr {$x + 0.3}] [expr {$y_pfet + 1.435}]

    # pfet source up to vdd, drain down into the routing levels
    strip_stub [expr {$x - 0.22}] $y_pfet 2 $y_vdd_top
    incr column
}
lassign $xs x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12
lassign $nfet_ws w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12

# pfet drains: full columns meet their nfet drains, NAND b inputs stop at level 1
foreach x [list $x1 $x3 $x4 $x6 $x7 $x9 $x10 $x12] w [list $w1 $w3 $w4 $w6 $w7 $w9 $w10 $w12] {
    strip_stub [expr {$x + 0.22}] $y_pfet 2 $level_1
    strip_stub [expr {$x + 0.22}] $y_nfet $w $level_1
}
foreach x [list $x2 $x5 $x8 $x11] {
    strip_stub [expr {$x + 0.22}] $y_pfet 2 [expr {$level_1 - 0.15}]
}

# nfet sources down to vss
foreach x [list $x1 $x2 $x4 $x5 $x7 $x8 $x10 $x11] w [list $w1 $w2 $w4 $w5 $w7 $w8 $w10 $w11] {
    strip_stub [expr {$x - 0.22}] $y_nfet $w $y_vss_bottom
}

# NAND stacks, metal1 between the b drain and the a source
foreach {xb xa w} [list $x2 $x3 $w2 $x5 $x6 $w5 $x8 $x9 $w8 $x11 $x12 $w11] {
    rect m1 [expr {$xb + 0.105}] [expr {$y_nfet - 0.3}] [expr {$xa - 0.105}] [expr {$y_nfet + 0.3}]
}

# Gate taps sit left of each column, clear of the drain stub on its right.
proc gate_tap {x level cuts} {
    rect m1 [expr {$x - 0.585}] [expr {$level - 0.235}] [expr {$x + 0.145}] [expr {$level + 0.235}]
    drop [expr {$x - 0.35}] $level $cuts
}

# bypass and en tracks from the left side
gate_tap $x1 $level_2 {via1 via2}
gate_tap $x5 $level_2 {via1 via2}
rect m3 0 [expr {$level_2 - 0.2}] [expr {$x5 - 0.2}] [expr {$level_2 + 0.2}]
gate_tap $x3 $level_3 {via1 via2}
gate_tap $x6 $level_3 {via1 via2}
rect m3 0 [expr {$level_3 - 0.2}] [expr {$x6 - 0.2}] [expr {$level_3 + 0.2}]

# bypass_n into the core NAND
gate_tap $x2 $level_4 via1
rect m2 [expr {$x1 + 0.09}] [expr {$level_4 - 0.15}] [expr {$x2 - 0.35}] [expr {$level_4 + 0.15}]

# core_n into the core inverter
gate_tap $x4 $level_1 via1
rect m2 [expr {$x2 + 0.09}] [expr {$level_1 - 0.15}] [expr {$x4 - 0.35}] [expr {$level_1 + 0.15}]

# through_n into the through inverter
gate_tap $x7 $level_1 via1
rect m2 [expr {$x5 + 0.09}] [expr {$level_1 - 0.15}] [expr {$x7 - 0.35}] [expr {$level_1 + 0.15}]

# en_core up through the top side
set x_en_core [expr {$x4 + 0.22}]
drop $x_en_core $level_4 via2
rect m3 [expr {$x_en_core - 0.2}] $level_4 [expr {$x_en_core + 0.2}] $height

# through_n and through down to their feed lines
set x_through_n [expr {$x6 + 0.22}]
set x_through [expr {$x7 + 0.22}]
drop $x_through_n $level_1 via2
drop $x_through $level_1 via2
rect m3 [expr {$x_through_n - 0.2}] $through_n_low [expr {$x_through_n + 0.2}] $level_2
rect m3 [expr {$x_through - 0.2}] $through_low [expr {$x_through + 0.2}] $level_1
rect m3 [expr {$x_series_gate - 0.2}] $through_low [expr {$x_through + 0.2}] [expr {$through_low + 0.4}]
rect m3 [expr {$x_shunt - 0.2}] $through_n_low [expr {$x_block_res_1 + 0.2}] [expr {$through_n_low + 0.4}]

# lp down from the top side on metal4, across the en_core track
gate_tap $x8 $level_3 {via1 via2 via3}
set x_lp [expr {$x8 - 0.35}]
rect m3 [expr {$x_lp - 0.4}] [expr {$level_3 - 0.235}] [expr {$x_lp + 0.4}] [expr {$level_3 + 0.235}]
rect m4 [expr {$x_lp - 0.2}] $level_3 [expr {$x_lp + 0.2}] $height

# en_core into the lp NAND
gate_tap $x9 $level_4 {via1 via2}
rect m3 [expr {$x_en_core - 0.2}] [expr {$level_4 - 0.2}] [expr {$x9 - 0.35}] [expr {$level_4 + 0.2}]

# lp_core_n into the lp inverter and the full NAND
gate_tap $x10 $level_1 via1
rect m2 [expr {$x8 + 0.09}] [expr {$level_1 - 0.15}] [expr {$x10 - 0.35}] [expr {$level_1 + 0.15}]
drop [expr {$x9 + 0.22}] $level_3 via2
gate_tap $x11 $level_3 {via1 via2}

# lp_core up through the top side
set x_lp_core [expr {$x10 + 0.22}]
drop $x_lp_core $level_4 via2
rect m3 [expr {$x_lp_core - 0.2}] $level_4 [expr {$x_lp_core + 0.2}] $height

# lp_core_n up through the top side, from the full NAND's gate tap
set x_lp_core_n [expr {$x11 - 0.35}]
rect m3 [expr {$x_lp_core_n - 0.2}] $level_3 [expr {$x_lp_core_n + 0.2}] $height

# through_n into the full NAND
gate_tap $x12 $level_2 {via1 via2}
rect m3 [expr {$x_through_n - 0.2}] [expr {$level_2 - 0.2}] [expr {$x12 - 0.35}] [expr {$level_2 + 0.2}]

# rpar_open from the full NAND
set x_rpar_open [expr {$x12 + 0.22}]
rect m2 [expr {$x11 + 0.09}] [expr {$level_1 - 0.15}] [expr {$x12 + 0.35}] [expr {$level_1 + 0.15}]
drop $x_rpar_open $level_1 via2

# resistor tops up to the feed lines
foreach {x feed} [list $x_series_gate $through_low $x_series_tank $through_low \
        $x_shunt $through_n_low $x_block_res_1 $through_n_low] {
    drop $x [expr {$res_top - 0.95}] via1 0.05
    rect m2 [expr {$x - 0.2}] [expr {$res_top - 1.2}] [expr {$x + 0.2}] [expr {$feed + 0.4}]
    drop $x [expr {$feed + 0.2}] via2 0.05
}

# Rpar return switch
puts "lna_bypass: placing the Rpar return switch"
device sky130_fd_pr__pfet_01v8 xrpar_switch $x_rpar $y_rpar w $rpar_w l $finger_l nf $rpar_fingers guard 0
set rpar_y [expr {($rpar_bottom + $rpar_top) / 2.0}]
lassign [strap_switch p $x_rpar $y_rpar $rpar_w $rpar_fingers left $rpar_y $y_vdd_top] bar_left bar_right
set x_rpar_gate [expr {($bar_left + $bar_right) / 2.0}]
drop $x_rpar_gate $level_1 {via1 via2}
rect m3 $x_rpar_open [expr {$level_1 - 0.2}] $x_rpar_gate [expr {$level_1 + 0.2}]

# low-power return switch, gate on the left like the Rpar switch
puts "lna_bypass: placing the low-power return"
device sky130_fd_pr__pfet_01v8 xrpar_lp_switch $x_lp_switch $y_rpar w $lp_switch_w l $finger_l nf $lp_switch_fingers guard 0
lassign [strap_switch p $x_lp_switch $y_rpar $lp_switch_w $lp_switch_fingers left $rpar_y $rpar_y] bar_left bar_right
set x_lp_gate [expr {($bar_left + $bar_right) / 2.0}]
drop $x_lp_gate $level_3 {via1 via2}
rect m3 [expr {$x9 + 0.22}] [expr {$level_3 - 0.2}] $x_lp_gate [expr {$level_3 + 0.2}]

# low-power return resistor, from the switch's source to vdd
set lp_res_cell sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $lp_res_width]]
device_turned $lp_res_cell xrpar_lp $x_lp_res $y_lp_res w $lp_res_width l $lp_res_length guard 0
set x_lp_head [expr {$x_lp_res + $lp_res_length / 2.0 + $res_head / 2.0}]
set x_vdd_head [expr {$x_lp_res - $lp_res_length / 2.0 - $res_head / 2.0}]
foreach x [list $x_lp_head $x_vdd_head] {
    vias [expr {$x - 0.8}] [expr {$rpar_bottom + 0.1}] [expr {$x + 0.8}] [expr {$rpar_top - 0.1}] via1
}

# rpar_lp from the source strip to the resistor's right head
set x_lp_source [expr {[strip_x $x_lp_switch $lp_switch_fingers 0] + 0.13}]
rect m2 [expr {$x_lp_head - 0.9}] $rpar_bottom $x_lp_source $rpar_top

# resistor's left head up to the vdd rail
rect m2 [expr {$x_vdd_head - 0.9}] $rpar_bottom [expr {$x_vdd_head + 0.9}] $rpar_top
rect m2 [expr {$x_vdd_head - 0.2}] $rpar_bottom [expr {$x_vdd_head + 0.2}] $y_vdd_top

# rpar_return takes only the two switches' drain strips on its way to the port
set x_lp_drain [expr {[strip_x $x_lp_switch $lp_switch_fingers 1] - 0.13}]
rect m2 $x_lp_drain $rpar_bottom $width $rpar_top

# rails
rect m2 [expr {$ring + 0.8}] $y_vss_bottom [expr {$x12 + 0.4}] $y_vss_top
rect m2 [expr {$ring + 0.8}] $y_vdd_bottom [expr {$x_rpar + 1.2}] $y_vdd_top

# n-well and its tap under the vdd rail
rect nwell [expr {$ring + 0.8}] 49.5 [expr {$x_rpar + 2.7}] 54.0
rect nwell [expr {$x_lp_switch - 2.2}] [expr {$y_rpar - 3.0}] [expr {$x_rpar + 2.7}] 54.0
set tap_left [expr {$ring + 1.2}]
set tap_right [expr {$x_rpar + 2.2}]
rect nsd $tap_left [expr {$y_vdd_bottom + 0.05}] $tap_right [expr {$y_vdd_top - 0.05}]
rect li [expr {$tap_left + 0.1}] [expr {$y_vdd_bottom + 0.1}] [expr {$tap_right - 0.1}] [expr {$y_vdd_top - 0.1}]
rect m1 [expr {$tap_left + 0.1}] [expr {$y_vdd_bottom + 0.1}] [expr {$tap_right - 0.1}] [expr {$y_vdd_top - 0.1}]
vias [expr {$tap_left + 0.15}] [expr {$y_vdd_bottom + 0.15}] [expr {$tap_right - 0.15}] [expr {$y_vdd_top - 0.15}] {nsc mcon via1}

# A tap strip runs in from the left side below the vss rail to keep the
# decode's right-hand nfets within 15 um of a substrate tap (LU.2).
set strip_bottom [expr {$y_vss_bottom - 1.0}]
set strip_top [expr {$y_vss_bottom - 0.2}]
set strip_right [expr {$x_block - 0.3}]
rect psd 0 $strip_bottom $strip_right $strip_top
rect li 0 [expr {$strip_bottom + 0.15}] [expr {$strip_right - 0.15}] [expr {$strip_top - 0.15}]
rect m1 0 $strip_bottom $strip_right $strip_top
vias [expr {$ring + 0.23}] [expr {$strip_bottom + 0.23}] [expr {$strip_right - 0.23}] [expr {$strip_top - 0.23}] {psc mcon}

# substrate tap ring, the sub port
set ring_sides [list \
        0 0 $width $ring \
        0 [expr {$height - $ring}] $width $height \
        0 0 $ring $height \
        [expr {$width - $ring}] 0 $width $height]
foreach {x1 y1 x2 y2} $ring_sides {
    rect psd $x1 $y1 $x2 $y2
    rect li [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect m1 $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} $ring_sides {
    vias [expr {$x1 + 0.23}] [expr {$y1 + 0.23}] [expr {$x2 - 0.23}] [expr {$y2 - 0.23}] {psc mcon}
}

# port labels
tag gate m2 0 $bus_bottom $ring $bus_top
tag tank m4 [expr {$width - $ring}] [expr {$block_center_y - 2.0}] $width [expr {$block_center_y + 2.0}]
tag rpar_return m2 [expr {$width - $ring}] $rpar_bottom $width $rpar_top
tag en m3 0 [expr {$level_3 - 0.2}] $ring [expr {$level_3 + 0.2}]
tag bypass m3 0 [expr {$level_2 - 0.2}] $ring [expr {$level_2 + 0.2}]
tag en_core m3 [expr {$x_en_core - 0.2}] [expr {$height - $ring}] [expr {$x_en_core + 0.2}] $height
tag lp m4 [expr {$x_lp - 0.2}] [expr {$height - $ring}] [expr {$x_lp + 0.2}] $height
tag lp_core m3 [expr {$x_lp_core - 0.2}] [expr {$height - $ring}] [expr {$x_lp_core + 0.2}] $height
tag lp_core_n m3 [expr {$x_lp_core_n - 0.2}] [expr {$height - $ring}] [expr {$x_lp_core_n + 0.2}] $height
tag vdd m2 [expr {$ring + 0.8}] $y_vdd_bottom [expr {$ring + 1.6}] $y_vdd_top
tag vss m2 [expr {$ring + 0.8}] $y_vss_bottom [expr {$ring + 1.6}] $y_vss_top
tag sub m1 0 0 $ring $ring

# write the GDS
select top cell
lassign [box values] x1 y1 x2 y2
set area [expr {($x2 - $x1) * ($y2 - $y1)}]
puts [format "lna_bypass: %.1f x %.1f um, %.0f um2, %d generated cells" [expr {$x2 - $x1}] [expr {$y2 - $y1}] $area [llength [cellname list children]]]
gds write build/layout/lna_bypass.gds
puts "lna_bypass: wrote build/layout/lna_bypass.gds"
quit -noprompt
