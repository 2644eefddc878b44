# lovage-lna macro layout

# Floorplan: RF pads along the bottom edge with rfin under the core's gate, the bypass block left of the core
# and the core in one row above them, the coil square over the core's tank and right half, and the bias block,
# the vddl decoupling and Rdamp in the column left of it. Supply and logic pins are on the left edge.

# pads, um
set pad_size 66
set pad_glass 60
set pad_pitch 80
set pad_bottom 2

# coil square, um
set coil_size 300
set coil_gap 20
set coil_pin_height 10

# block origins
set core_x 148
set core_y 100
set bypass_x 77
set bypass_y 92
set bias_x 70
set bias_y 222

# decoupling column
set mim_size 50
set mim_count 5
set mim_x 12
set mim_pitch 52.9

# resistors
set rpar_w 2.85
set rpar_l 3.5
set rdamp_w 10
set rdamp_l 1

# routing bands, um
set gate_bottom 70
set gate_top 78
set src_bottom 80
set src_top 88
set vss_low_bottom 84
set vss_low_top 90
set tank_bottom 189
set tank_top 196
set vddl_run_bottom 198
set vddl_bottom 212
set vddl_top 218
set track_pitch 1.0
set track_low 206.4
set vss_top_low 487
set vss_top_high 491
set vdd_bottom 494
set vdd_top 498

set width 478
set height 506

cellname create lna
load lna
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
    set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
    foreach cut $cuts {
        set grow [expr {$cut eq "via4" ? 0.15 : 0}]
        foreach metal [dict get $metals $cut] {
            rect $metal [expr {$x1 - $gx - $grow}] [expr {$y1 - $gy - $grow}] [expr {$x2 + $gx + $grow}] [expr {$y2 + $gy + $grow}]
        }
    }
    vias $x1 $y1 $x2 $y2 $cuts
}

# via stack of cuts centred on a point, size by size um
proc drop {x y size cuts} {
    set half [expr {$size / 2.0}]
    stack [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $cuts
}

# Label a pin and make it a port, so that the LEF carries it, and keep it for the assembly.
# direction and use of each pin, for the LEF
set pin_kinds {
    rfin {input analog} rfsrc {inout analog} rfout {output analog} rfgnd {inout ground}
    en {input signal} bypass {input signal} lp {input signal} vdd {inout power} vss {inout ground}
    tank {inout analog} vddl {inout power}
}

proc tag {name layer x1 y1 x2 y2} {
    global pins pin_kinds
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
    lassign [dict get $pin_kinds $name] direction use
    port class $direction
    port use $use
    lappend pins [list $name $layer $x1 $y1 $x2 $y2]
}

proc place {x y} {
    box values ${x}um ${y}um ${x}um ${y}um
}

# Place a block from its GDS with its own origin at (x, y), named as in the schematic.
proc block {name use orientation x y} {
    getcell $name $orientation child 0 0 parent ${x}um ${y}um
    identify $use
}

# read the blocks and the coil
puts "lna: reading the blocks"
foreach name {lna_core lna_bias lna_bypass ld_coil} {
    gds read build/layout/$name.gds
}
load lna

# Place the blocks. The bypass block is turned a quarter left, so that its gate
# faces the gate route below and its tank the tank route above; the bias block
# is turned about its diagonal, so that its pins face down.
puts "lna: placing the blocks"
block lna_core xcore 0 $core_x $core_y
block lna_bypass xbypass 270 $bypass_x $bypass_y
block lna_bias xbias 90v $bias_x $bias_y

# block pins in macro coordinates
proc core_at {x y} {
    global core_x core_y
    list [expr {$core_x + $x}] [expr {$core_y + $y}]
}
proc bypass_at {x y} {
    global bypass_x bypass_y
    list [expr {$bypass_x - $y}] [expr {$bypass_y + $x}]
}
proc bias_at {x y} {
    global bias_x bias_y
    list [expr {$bias_x + $y}] [expr {$bias_y + $x}]
}
set core_left [expr {$core_x - 56.945}]
set core_right [expr {$core_x + 123.915}]
set core_top [expr {$core_y + 86.4}]
set core_bottom [expr {$core_y - 10.0}]
set bypass_left [expr {$bypass_x - 55.525}]
set bypass_right [expr {$bypass_x + 0.125}]
set bypass_top [expr {$bypass_y + 56.625}]
set bypass_bottom [expr {$bypass_y - 0.125}]

# pads
puts "lna: drawing the pads"
set x_gate [expr {$core_x + 55.755}]
set pad_names {rfgnd_left rfin rfgnd_right rfsrc rfout}
set pad_top [expr {$pad_bottom + $pad_size}]
foreach name $pad_names offset {-1 0 1 2 3} {
    set center [expr {$x_gate + $offset * $pad_pitch}]
    set pad_left($name) [expr {$center - $pad_size / 2.0}]
    set pad_right($name) [expr {$center + $pad_size / 2.0}]
    rect m5 $pad_left($name) $pad_bottom $pad_right($name) $pad_top
    set inset [expr {($pad_size - $pad_glass) / 2.0}]
    rect glass [expr {$pad_left($name) + $inset}] [expr {$pad_bottom + $inset}] \
            [expr {$pad_right($name) - $inset}] [expr {$pad_top - $inset}]
}

# rfin shield and the rfgnd pads on it
# The shield runs under all three input pads and on under the bypass block, so
# the rfgnd pads, the shield and both blocks' rings form one piece of metal1.
set shield_left [expr {$bypass_left + 2.0}]
set shield_right $pad_right(rfgnd_right)
rect m1 $shield_left $pad_bottom $shield_right $pad_top
foreach name {rfgnd_left rfgnd_right} {
    set x1 [expr {$pad_left($name) + 8.0}]
    set x2 [expr {$pad_right($name) - 8.0}]
    stack $x1 [expr {$pad_bottom + 8.0}] $x2 [expr {$pad_top - 8.0}] {via1 via2 via3 via4}
}

# shield up to the rings of the core and the bypass block
foreach x [list [expr {$core_x + 2.0}] [expr {$core_x + 100.0}]] {
    rect m1 $x [expr {$pad_top - 1.0}] [expr {$x + 4.0}] [expr {$core_y - 5.2}]
}
foreach x [list [expr {$bypass_left + 8.0}] [expr {$bypass_right - 14.0}]] {
    rect m1 $x [expr {$pad_top - 1.0}] [expr {$x + 4.0}] [expr {$bypass_bottom + 0.8}]
}

# gate route: rfin pad up to the core's gate, and left to the bypass block's gate
puts "lna: drawing the gate and tank routes"
set gate_column_left [expr {$x_gate - 2.0}]
set gate_column_right [expr {$x_gate + 2.0}]
lassign [bypass_at 0 1.6] x_bypass_gate_right y1
set x_bypass_gate_left [expr {$x_bypass_gate_right - 1.0}]
rect m5 [expr {$x_bypass_gate_left - 3.0}] $gate_bottom $gate_column_right $gate_top
rect m5 $pad_left(rfin) [expr {$pad_top - 1.0}] $gate_column_right $gate_top
rect m4 $gate_column_left $gate_bottom $gate_column_right [expr {$core_y - 9.0}]
stack [expr {$gate_column_left + 0.5}] [expr {$gate_bottom + 0.5}] [expr {$gate_column_right - 0.5}] [expr {$gate_top - 0.5}] via4

# bypass gate down to the route, widened below the block
rect m2 $x_bypass_gate_left [expr {$gate_top - 1.0}] $x_bypass_gate_right [expr {$bypass_y + 1.0}]
stack [expr {$x_bypass_gate_left - 2.0}] [expr {$gate_bottom + 0.5}] [expr {$x_bypass_gate_right + 1.0}] [expr {$gate_top - 0.5}] {via2 via3 via4}

# src route to the rfsrc pad, metal3 and metal4 in parallel
set src_left [expr {$core_x + 59.755}]
set src_right [expr {$core_x + 69.755}]
set rfsrc_center [expr {($pad_left(rfsrc) + $pad_right(rfsrc)) / 2.0}]
foreach metal {m3 m4} {
    rect $metal $src_left $src_bottom [expr {$rfsrc_center + 5.0}] $src_top
    rect $metal [expr {$rfsrc_center - 5.0}] [expr {$pad_top - 6.0}] [expr {$rfsrc_center + 5.0}] $src_top
}
rect m3 $src_left $src_bottom $src_right [expr {$core_y - 8.0}]
vias [expr {$src_left + 0.3}] [expr {$src_bottom + 0.3}] [expr {$rfsrc_center + 4.7}] [expr {$src_top - 0.3}] via3
stack [expr {$rfsrc_center - 4.5}] [expr {$pad_top - 5.5}] [expr {$rfsrc_center + 4.5}] [expr {$pad_top - 0.5}] {via3 via4}

# tank strap from the C1 top plate, straight up over the out strip to the tank bar
# The strap keeps off C2's top plate, which is c2_mid, and sits over out instead, where it only adds to C1.
lassign [core_at 48.0 17.6] x_c1_left y_c1_bottom
lassign [core_at 63.0 31.4] x_c1_right y_c1_top
set strap_left [expr {$core_x + 63.6}]
set strap_right [expr {$core_x + 67.5}]
rect m5 $x_c1_left $y_c1_bottom $strap_right $y_c1_top
vias [expr {$x_c1_left + 0.4}] [expr {$y_c1_bottom + 0.4}] [expr {$x_c1_right - 0.4}] [expr {$y_c1_top - 0.4}] via4
rect m5 $strap_left $y_c1_bottom $strap_right $core_top

# coil square
set coil_left [expr {$width - $coil_size}]
set coil_bottom [expr {$height - $coil_size}]

# Read the coil's pins from its labels and centre the coil across the square, its pins on the bottom edge.
# The pins of the macro take the coil's pin widths, so the coil lands on nothing but them.
load ld_coil
select top cell
lassign [box values] x1 y1 x2 y2
foreach pin {a b} {
    findlabel $pin
    set coil_pin($pin) [box values]
}
load lna
set coil_x [expr {$coil_left + ($coil_size - $x1 - $x2) / 2.0}]
set coil_y [expr {$coil_bottom - [lindex $coil_pin(a) 1]}]
lassign $coil_pin(a) x1 y1 x2 y2
set tank_pin_left [expr {$coil_x + $x1}]
set tank_pin_right [expr {$coil_x + $x2}]
lassign $coil_pin(b) x1 y1 x2 y2
set vddl_pin_left [expr {$coil_x + $x1}]
set vddl_pin_right [expr {$coil_x + $x2}]
set pin_top [expr {$coil_bottom + $coil_pin_height}]

# The vddl run passes under the square to the left of the tank riser, so the coil's b pin must lie left of a.
if {$vddl_pin_right >= $tank_pin_left} {
    error "lna: the coil's b pin does not lie left of its a pin"
}

# tank bar from the bypass block's tank along under the square, with the strap and the tank pin on it
set strap_center [expr {($strap_left + $strap_right) / 2.0}]
lassign [bypass_at 52.665 23.8] x_bypass_tank_left y_bypass_tank
set x_bypass_tank_right [expr {$x_bypass_tank_left + 4.0}]
rect m5 $x_bypass_tank_left $tank_bottom $tank_pin_right $tank_top
rect m5 [expr {$strap_center - 4.0}] $core_top [expr {$strap_center + 4.0}] $tank_top
rect m5 $tank_pin_left $tank_bottom $tank_pin_right $pin_top
rect m5 $x_bypass_tank_left [expr {$y_bypass_tank + 0.2}] $x_bypass_tank_right $tank_bottom
vias [expr {$x_bypass_tank_left + 0.4}] [expr {$y_bypass_tank + 0.6}] [expr {$x_bypass_tank_right - 0.4}] [expr {$bypass_top - 1.3}] via4

# Rpar above the bypass block, between its tank and its rpar_return
puts "lna: placing Rpar, Rdamp and the decoupling"
set rpar_head 2.08
set x_rpar [expr {($x_bypass_tank_left + [lindex [bypass_at 0 44.6] 0]) / 2.0 + 2.0}]
set y_rpar [expr {$bypass_top + 5.5}]
place $x_rpar $y_rpar
magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 xrpar w $rpar_w l $rpar_l guard 0
select cell xrpar
clockwise 90
lassign [box values] x1 y1 x2 y2
set dx [expr {$x_rpar - ($x1 + $x2) / 2.0}]
set dy [expr {$y_rpar - ($y1 + $y2) / 2.0}]
if {$dx >= 0} { move e ${dx}um } else { move w [expr {-$dx}]um }
if {$dy >= 0} { move n ${dy}um } else { move s [expr {-$dy}]um }
select clear
set x_rpar_tank [expr {$x_rpar + $rpar_l / 2.0 + $rpar_head / 2.0}]
set x_rpar_return [expr {$x_rpar - $rpar_l / 2.0 - $rpar_head / 2.0}]
stack [expr {$x_rpar_tank - 0.6}] [expr {$y_rpar - 0.6}] [expr {$x_rpar_tank + 0.6}] [expr {$y_rpar + 0.6}] {via1 via2 via3 via4}
rect m5 [expr {$x_rpar_tank - 0.9}] [expr {$y_rpar - 1.0}] [expr {$x_bypass_tank_left + 1.0}] [expr {$y_rpar + 1.0}]
vias [expr {$x_rpar_return - 0.6}] [expr {$y_rpar - 0.4}] [expr {$x_rpar_return + 0.6}] [expr {$y_rpar + 0.4}] via1
lassign [bypass_at 56.5 44.6] x_return_left y_return_top
rect m2 $x_return_left [expr {$y_return_top - 1.0}] [expr {$x_return_left + 0.8}] [expr {$y_rpar + 0.5}]
rect m2 $x_return_left [expr {$y_rpar - 0.5}] [expr {$x_rpar_return + 0.8}] [expr {$y_rpar + 0.5}]

# out from the divider tap, up over the core and down the right side to the rfout pad
lassign [core_at 50.0 59.8] x_out_left y_out_bar
set x_out_right [expr {$x_out_left + 6.0}]
set out_bottom [expr {$core_y + 68.0}]
set out_top [expr {$core_y + 72.0}]
set rfout_center [expr {($pad_left(rfout) + $pad_right(rfout)) / 2.0}]
rect m4 $x_out_left $y_out_bar $x_out_right $out_top
rect m4 $x_out_left $out_bottom [expr {$rfout_center + 4.0}] $out_top
rect m4 [expr {$rfout_center - 4.0}] [expr {$pad_top - 6.0}] [expr {$rfout_center + 4.0}] $out_top
rect m5 [expr {$rfout_center - 4.0}] [expr {$pad_top - 1.0}] [expr {$rfout_center + 4.0}] [expr {$pad_top + 4.0}]
stack [expr {$rfout_center - 3.5}] [expr {$pad_top - 5.5}] [expr {$rfout_center + 3.5}] [expr {$pad_top + 3.5}] via4

# vss: a metal5 spine on the left edge, a low bar under the bypass block, up the gap to the core's band
puts "lna: drawing the supplies"
set spine_right 8.0
set gap_vss_left [expr {$core_left - 4.5}]
rect m5 0 $vss_low_bottom $spine_right $vss_top_high
rect m5 0 $vss_low_bottom [expr {$core_left - 0.5}] $vss_low_top
rect m5 $gap_vss_left $vss_low_bottom [expr {$core_left - 0.5}] [expr {$core_y + 15.9}]
rect m5 $gap_vss_left [expr {$core_y + 13.0}] [expr {$core_x - 5.0}] [expr {$core_y + 15.9}]

# bypass block's vss rail down to the low bar
lassign [bypass_at 1.6 42.9] x_bypass_vss y1
rect m2 $x_bypass_vss [expr {$vss_low_bottom + 0.5}] [expr {$x_bypass_vss + 0.5}] [expr {$bypass_y + 2.0}]
stack [expr {$x_bypass_vss - 0.6}] [expr {$vss_low_bottom + 1.0}] [expr {$x_bypass_vss + 1.1}] [expr {$vss_low_top - 1.0}] {via2 via3 via4}

# decoupling column, its top plates on a metal5 bar and its bottom-plate strips on a metal4 bar
set mim_top [expr {$bias_y + ($mim_count - 1) * $mim_pitch + $mim_size + 0.4}]
set x_mim_strip [expr {$mim_x + $mim_size + 1.36}]
for {set index 0} {$index < $mim_count} {incr index} {
    set y [expr {$bias_y + $index * $mim_pitch}]
    place $mim_x $y
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcdec[expr {$index + 1}] w $mim_size l $mim_size wmax $mim_size lmax $mim_size
    vias [expr {$mim_x + 11.0}] [expr {$y + 3.0}] [expr {$mim_x + 39.0}] [expr {$y + 47.0}] via4
}
rect m5 [expr {$mim_x + 10.0}] $vddl_bottom [expr {$mim_x + 40.0}] [expr {$mim_top - 0.5}]
rect m4 $x_mim_strip [expr {$bias_y + 0.06}] [expr {$x_mim_strip + 2.0}] $vss_top_high

# bias block's vss ring out to the strip bar at three heights
lassign [bias_at 0 0.25] x_bias_ring y1
foreach y [list [expr {$bias_y + 60.0}] [expr {$bias_y + 120.0}] [expr {$bias_y + 180.0}]] {
    rect m1 [expr {$x_mim_strip + 2.6}] $y $x_bias_ring [expr {$y + 3.0}]
    stack [expr {$x_mim_strip + 2.8}] [expr {$y + 0.3}] [expr {$x_bias_ring - 1.0}] [expr {$y + 2.7}] {via1 via2 via3}
    rect m4 $x_mim_strip $y [expr {$x_bias_ring - 0.9}] [expr {$y + 3.0}]
}

# vss over the top of the column to the spine
rect m4 0 $vss_top_low [expr {$x_mim_strip + 2.0}] $vss_top_high
stack 0.5 [expr {$vss_top_low + 0.5}] [expr {$spine_right - 0.5}] [expr {$vss_top_high - 0.5}] via4

# vddl band from the column, down beside the square and along under it to the coil's vddl pin
set x_vddl_drop [expr {$coil_left - 2.0}]
rect m5 [expr {$mim_x + 5.0}] $vddl_bottom $x_vddl_drop $vddl_top
rect m5 [expr {$x_vddl_drop - 8.0}] $vddl_run_bottom $x_vddl_drop $vddl_top
rect m5 [expr {$x_vddl_drop - 8.0}] $vddl_run_bottom $vddl_pin_right $coil_bottom
rect m5 $vddl_pin_left $coil_bottom $vddl_pin_right $pin_top

# bias block's vdd track onto the band
lassign [bias_at 0.25 30.8] x_bias_vdd y_bias_vdd
rect m3 [expr {$x_bias_vdd - 1.0}] [expr {$vddl_bottom + 0.5}] $x_bias_vdd [expr {$bias_y + 1.5}]
stack [expr {$x_bias_vdd - 0.9}] [expr {$vddl_bottom + 1.0}] [expr {$x_bias_vdd - 0.1}] [expr {$vddl_top - 1.0}] via3 0
rect m4 [expr {$x_bias_vdd - 3.0}] [expr {$vddl_bottom + 0.5}] $x_bias_vdd [expr {$vddl_top - 0.5}]
vias [expr {$x_bias_vdd - 2.8}] [expr {$vddl_bottom + 1.0}] [expr {$x_bias_vdd - 1.2}] [expr {$vddl_top - 1.0}] via4

# Rdamp above the bias block, vddl below it and vdd out along the top to the left edge
set x_rdamp [expr {$bias_x + 30.0}]
set y_rdamp [expr {$mim_top - 30.0}]
place $x_rdamp $y_rdamp
magic::gencell sky130::sky130_fd_pr__res_generic_po xrdamp w $rdamp_w l $rdamp_l lmin $rdamp_l guard 0
select cell xrdamp
lassign [box values] x1 y1 x2 y2
select clear
set rdamp_bottom $y1
set rdamp_top $y2
stack [expr {$x1 + 0.3}] [expr {$y1 + 0.1}] [expr {$x2 - 0.3}] [expr {$y1 + 0.7}] {via1 via2 via3}
rect m4 [expr {$x1 + 0.25}] [expr {$y1 - 4.0}] [expr {$x2 - 0.25}] [expr {$y1 + 0.75}]
vias [expr {$x1 + 0.6}] [expr {$y1 - 3.6}] [expr {$x2 - 0.6}] [expr {$y1 - 1.0}] via4
rect m5 [expr {$mim_x + 10.0}] [expr {$y1 - 4.0}] [expr {$x2 - 0.25}] [expr {$y1 - 0.6}]
stack [expr {$x1 + 0.3}] [expr {$y2 - 1.4}] [expr {$x2 - 0.3}] [expr {$y2 - 0.8}] {via1 via2}
rect m3 [expr {$x1 + 0.25}] [expr {$y2 - 1.45}] [expr {$x2 - 0.25}] $vdd_top
rect m3 0 $vdd_bottom [expr {$x2 - 0.25}] $vdd_top

# bypass block's vdd rail down and across to a metal2 vddl riser on the left margin
set x_vddl_riser 17.0
lassign [bypass_at 1.6 53.8] x_bypass_vdd y1
rect m2 $x_bypass_vdd [expr {$vss_low_top - 2.0}] [expr {$x_bypass_vdd + 0.8}] [expr {$bypass_y + 2.0}]
rect m2 $x_vddl_riser [expr {$vss_low_top - 2.0}] [expr {$x_bypass_vdd + 0.8}] [expr {$vss_low_top + 1.0}]
rect m2 $x_vddl_riser [expr {$vss_low_top - 2.0}] [expr {$x_vddl_riser + 1.5}] $vddl_top
stack [expr {$x_vddl_riser + 0.1}] [expr {$vddl_bottom + 0.5}] [expr {$x_vddl_riser + 1.4}] [expr {$vddl_top - 0.5}] {via2 via3 via4} 0
rect m5 [expr {$x_vddl_riser - 0.3}] $vddl_bottom [expr {$mim_x + 6.0}] $vddl_top

# logic: the bypass block's outputs up the left margin and along tracks under the bias block
puts "lna: drawing the logic and bias routes"
set x_margin {lp_core_n 9.5 lp_core 11.5 en_core 13.5}
set y_track {lp_core_n 207.0 lp_core 208.4 en_core 209.8}
set y_output {en_core 7.62 lp_core 17.22 lp_core_n 18.25}
foreach net {en_core lp_core lp_core_n} {
    set x [dict get $x_margin $net]
    set track [dict get $y_track $net]
    lassign [bypass_at [dict get $y_output $net] 55.4] x_edge y_pin
    rect m3 [expr {$x - 0.3}] [expr {$y_pin - 0.2}] [expr {$x_edge + 0.3}] [expr {$y_pin + 0.2}]
    drop $x $y_pin 0.5 via2
    rect m2 [expr {$x - 0.25}] $y_pin [expr {$x + 0.25}] $track
    drop $x $track 0.5 {via2 via3}
}

# tracks to the bias block's pins and down the gap
set x_gap {lp_core_n 82.0 lp_core 84.6}
lassign [bias_at 1.5 11.9] x_en y_bias_pin
lassign [bias_at 1.5 21.8] x_lp y1
lassign [bias_at 1.5 19.6] x_ibias y1
foreach {net x_end} [list en_core $x_en lp_core $x_lp lp_core_n [dict get $x_gap lp_core_n]] {
    set track [dict get $y_track $net]
    rect m4 [expr {[dict get $x_margin $net] - 0.3}] [expr {$track - 0.3}] [expr {$x_end + 0.3}] [expr {$track + 0.3}]
}
foreach {x track} [list $x_en [dict get $y_track en_core] $x_lp [dict get $y_track lp_core]] {
    rect m3 [expr {$x - 0.3}] [expr {$track - 0.2}] [expr {$x + 0.3}] [expr {$y_bias_pin + 0.5}]
    drop $x $track 0.5 via3
}

# lp_core down the gap to the core's lp
set x [dict get $x_gap lp_core]
set track [dict get $y_track lp_core]
drop $x $track 0.5 via3
lassign [core_at -56.445 5.0] x_core_lp y_core_lp
rect m3 [expr {$x - 0.3}] [expr {$y_core_lp - 0.4}] [expr {$x + 0.3}] $track
rect m3 [expr {$x - 0.3}] [expr {$y_core_lp - 0.4}] [expr {$x_core_lp + 1.0}] [expr {$y_core_lp + 0.4}]

# lp_core_n down the gap and over the core's top edge to its lp_n
set x [dict get $x_gap lp_core_n]
set track [dict get $y_track lp_core_n]
set y_over [expr {$core_top + 2.0}]
lassign [core_at 37.625 86.4] x_core_lp_n y1
drop $x $track 0.5 via3
rect m3 [expr {$x - 0.3}] [expr {$y_over - 0.3}] [expr {$x + 0.3}] $track
drop $x $y_over 0.5 via3
rect m4 [expr {$x - 0.3}] [expr {$y_over - 0.3}] [expr {$x_core_lp_n + 0.3}] [expr {$y_over + 0.3}]
drop $x_core_lp_n $y_over 0.5 via3
rect m3 [expr {$x_core_lp_n - 0.3}] [expr {$core_top - 1.0}] [expr {$x_core_lp_n + 0.3}] $y_over

# ibias straight down the gap and across on metal4 to the core's ibias pad
lassign [core_at -15.4 8.3] x_core_ibias y_core_ibias
rect m3 [expr {$x_ibias - 0.3}] [expr {$y_core_ibias + 0.2}] [expr {$x_ibias + 0.3}] [expr {$y_bias_pin + 0.5}]
stack [expr {$x_ibias - 0.3}] [expr {$y_core_ibias + 0.3}] [expr {$x_ibias + 0.3}] [expr {$y_core_ibias + 2.3}] via3 0
rect m4 [expr {$x_ibias - 0.35}] [expr {$y_core_ibias + 0.25}] [expr {$x_core_ibias + 1.0}] [expr {$y_core_ibias + 2.35}]

# Name ibias, which the benches probe, since an unnamed net takes a block's name in the extraction.
box values [expr {$x_ibias - 0.3}]um [expr {$y_core_ibias + 0.4}]um [expr {$x_ibias + 0.3}]um [expr {$y_core_ibias + 2.2}]um
label ibias c m4

# pins on the left edge
lassign [bypass_at 0 48.6] x_bypass_en y1
lassign [bypass_at 0 47.8] x_bypass_bypass y1
set y_en 81.4
set y_bypass 80.0
foreach {y x} [list $y_en $x_bypass_en $y_bypass $x_bypass_bypass] {
    rect m3 0 $y [expr {$x + 0.4}] [expr {$y + 0.6}]
    rect m3 $x $y [expr {$x + 0.4}] [expr {$bypass_y + 1.0}]
}
lassign [bypass_at 13.25 55.4] x_bypass_lp y_lp
rect m3 0 $y_lp [expr {$x_vddl_riser + 2.6}] [expr {$y_lp + 0.6}]
drop [expr {$x_vddl_riser + 2.2}] [expr {$y_lp + 0.3}] 0.5 via3
rect m4 [expr {$x_vddl_riser + 1.9}] [expr {$y_lp + 0.05}] [expr {$x_bypass_lp + 0.5}] [expr {$y_lp + 0.55}]

# rfgnd domain under the substrate isolation, with holes at the core's deep n-wells
# Magic reads isosub and dnwell onto one plane, so an isosub left over a deep n-well would replace it.
puts "lna: drawing the rfgnd domain"
set iso_left [expr {$bypass_left - 1.0}]
set iso_right [expr {$shield_right + 2.0}]
rect isosub $iso_left 0 $iso_right [expr {$core_bottom + 1.0}]
rect isosub $iso_left 0 [expr {$bypass_right + 1.0}] [expr {$bypass_top + 1.0}]
rect isosub $iso_left 0 [expr {$core_left + 1.0}] [expr {$core_y + 40.0}]
rect isosub [expr {$core_left - 1.0}] 0 [expr {$core_right + 1.0}] [expr {$core_top + 1.0}]
select top cell
expand
foreach {y1 y2} [list [expr {$core_y - 5.0}] [expr {$core_y + 14.0}] [expr {$core_y + 14.0}] $core_top] {
    select clear
    box values ${core_left}um ${y1}um ${core_right}um ${y2}um
    select area dnwell
    lassign [select bbox] x1 y1 x2 y2
    select clear
    rect dnwell $x1 $y1 $x2 $y2
}

# pins
tag rfin m5 [expr {$pad_left(rfin) + 10.0}] [expr {$pad_bottom + 10.0}] [expr {$pad_right(rfin) - 10.0}] [expr {$pad_top - 10.0}]
tag rfsrc m5 [expr {$pad_left(rfsrc) + 10.0}] [expr {$pad_bottom + 10.0}] [expr {$pad_right(rfsrc) - 10.0}] [expr {$pad_top - 10.0}]
tag rfout m5 [expr {$pad_left(rfout) + 10.0}] [expr {$pad_bottom + 10.0}] [expr {$pad_right(rfout) - 10.0}] [expr {$pad_top - 10.0}]
tag rfgnd m5 [expr {$pad_left(rfgnd_left) + 10.0}] [expr {$pad_bottom + 10.0}] [expr {$pad_right(rfgnd_left) - 10.0}] [expr {$pad_top - 10.0}]
tag en m3 0 $y_en 1.0 [expr {$y_en + 0.6}]
tag bypass m3 0 $y_bypass 1.0 [expr {$y_bypass + 0.6}]
tag lp m3 0 $y_lp 1.0 [expr {$y_lp + 0.6}]
tag vdd m3 0 $vdd_bottom 1.0 $vdd_top
tag vss m5 0 $vss_low_bottom $spine_right $vss_low_top
tag tank m5 $tank_pin_left $coil_bottom $tank_pin_right $pin_top
tag vddl m5 $vddl_pin_left $coil_bottom $vddl_pin_right $pin_top

# outline with the coil square, which holds nothing but the coil's pins
box values 0um 0um ${width}um ${height}um
units internal
property FIXED_BBOX [box values]
units microns

# write the GDS and the LEF
lassign [box values] x1 y1 x2 y2
puts [format "lna: %.1f x %.1f um, %.4f mm2, coil square %.0f um at (%.1f, %.1f)" [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
        [expr {($x2 - $x1) * ($y2 - $y1) * 1e-6}] $coil_size $coil_left $coil_bottom]
gds write build/layout/lna.gds
lef write build/layout/lna.lef -pinonly
puts "lna: wrote build/layout/lna.gds and build/layout/lna.lef"

# Drop every cell and read lna and the coil back read-only, so the assembly copies lna.gds unchanged. A
# second GDS write from Magic's own paint loses the rpm of the kit's high-poly resistors.
puts "lna: placing the coil on the macro"
set macro_pins $pins
cellname create lna_assembly
load lna_assembly
for {set pass 0} {$pass < 10} {incr pass} {
    foreach cell [cellname list topcells] {
        if {$cell ne "lna_assembly"} {
            cellname delete $cell
        }
    }
}
if {[cellname list allcells] ne "lna_assembly"} {
    error "lna: cells left before the assembly: [cellname list allcells]"
}
gds readonly true
foreach name {lna ld_coil} {
    gds read build/layout/$name.gds
}
load lna_assembly
block lna xmacro 0 0 0
block ld_coil xcoil 0 $coil_x $coil_y
select clear

# check each coil pin against the macro pin it lands on
foreach {pin net} {a tank b vddl} {
    findlabel xcoil/$pin
    lassign [box values] x1 y1 x2 y2
    findlabel xmacro/$net
    lassign [box values] left bottom right top
    if {$x1 >= $right || $x2 <= $left || $y1 >= $top || $y2 <= $bottom} {
        error "lna: the coil's pin $pin misses the macro's $net pin"
    }
    puts [format "lna: coil pin %s on %s, x %.3f to %.3f um" $pin $net [expr {max($x1, $left)}] [expr {min($x2, $right)}]]
}

# pins of the macro but the coil's, on the same shapes
foreach pin $macro_pins {
    lassign $pin name layer x1 y1 x2 y2
    if {$name ni {tank vddl}} {
        tag $name $layer $x1 $y1 $x2 $y2
    }
}

# outline of the macro
box values 0um 0um ${width}um ${height}um
units internal
property FIXED_BBOX [box values]
units microns

# write the assembly's GDS and LEF
puts [format "lna: assembly %.1f x %.1f um, coil origin at (%.3f, %.3f)" $width $height $coil_x $coil_y]
gds write build/layout/lna_assembly.gds
lef write build/layout/lna_assembly.lef -pinonly
puts "lna: wrote build/layout/lna_assembly.gds and build/layout/lna_assembly.lef"
quit -noprompt
