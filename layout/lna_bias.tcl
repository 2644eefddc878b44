# lovage-lna bias block layout

# mirror row: twelve 6-finger islands, each device in four, mirrored about the centre
set mirror_order {unit diode out out diode unit unit diode out out diode unit}
set mirror_finger_width 50
set mirror_fingers 6
set mirror_pitch 2.29
set segment_width [expr {0.65 + $mirror_pitch * $mirror_fingers}]
set dummy_width [expr {0.65 + $mirror_pitch * 2}]
set segment_gap 1.4

# source switch and its replica: 6-finger islands at the right end of the mirror row
set switch_order {replica switch switch}
set switch_finger_width 40
set switch_fingers 6
set switch_pitch 0.54
set switch_island_width [expr {0.65 + $switch_pitch * $switch_fingers}]
set switch_gap 2.4

# beta multiplier row: 2-finger segments, the unit device at a quarter from each end
set beta_row {wide wide wide wide unit wide wide wide wide wide wide wide wide unit wide wide wide wide}
set beta_pitch 0.48
set beta_width [expr {0.29 + 2 * $beta_pitch}]
set beta_gap 0.8

# wide cascode: 2-finger islands, whose ends match the unit cascode's 4-finger island
set cascode_islands 8
set cascode_pitch 0.79
set cascode_island_width [expr {0.29 + 2 * $cascode_pitch}]
set cascode_gap 0.6

# start-up hold capacitor, um
set hold_width 42
set hold_length 24

# resistor lengths, um
set rdrop_length 2.21
set rdrop_lp_length 3.04
set rset_length 3.09
set rset_lp_length 3.1

# low-power select: switch finger widths, um, finger counts and the lp inverter
set drop_switch_width 5
set drop_switch_fingers 8
set rset_switch_width 5
set rset_switch_fingers 4
set lp_inverter_n_width 1
set lp_inverter_p_width 2

# x positions of the mirror row and the switch islands
set ring_width 0.8
set ring_left 0.25
set x_array [expr {$ring_left + $ring_width + 1.0}]
set x_dummy_left $x_array
set x_segments {}
for {set k 0} {$k < [llength $mirror_order]} {incr k} {
    lappend x_segments [expr {$x_array + $dummy_width + $segment_gap + $k * ($segment_width + $segment_gap)}]
}
set x_active_right [expr {[lindex $x_segments end] + $segment_width}]
set x_dummy_right [expr {$x_active_right + $segment_gap}]
set x_array_right [expr {$x_dummy_right + $dummy_width}]
set xc [expr {($x_array + $x_array_right) / 2.0}]
set x_switch_islands {}
foreach kind $switch_order {
    lappend x_switch_islands [expr {$x_array_right + $switch_gap + [llength $x_switch_islands] * ($switch_island_width + $switch_gap)}]
}
set x_switch_right [expr {[lindex $x_switch_islands end] + $switch_island_width}]

# outline and rings
set ring_right [expr {$x_switch_right + 1.0 + $ring_width}]
set cell_width [expr {$ring_right + 0.25}]

# heights, um
set n_ring_bottom 0.25
set n_ring_top 11.0
set degen_y 2.0
set y_beta 3.2
set unit_drain_y 7.2
set wide_drain_y 8.2
set p_ring_bottom 23.8
set y_logic 26.0
set y_mirror [expr {$y_logic + 6.4}]
set p_ring_top [expr {$y_mirror + $mirror_finger_width + 3.0}]

# channel tracks between the blocks, 0.6 um wide
set channel {en 11.9 en_buf 13.0 en_n 14.1 kick 15.2 gate_n 16.3 cascode_gate 17.4 gate_p 18.5 ibias 19.6 mirror_source 20.7 lp 21.8 lp_n 22.9}
set channel_right 156.0

# met3 tracks across the middle of the mirror row, offset from the row origin
set row_tracks {mirror_source 16.4 diode_source 18.2 ibias 20.0 cascode_gate 21.8 gate_p 23.6 vdd 25.4}

cellname create lna_bias
load lna_bias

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

proc fet {kind name x y w l nf} {
    place $x $y
    magic::gencell sky130::sky130_fd_pr__$kind $name w $w l $l nf $nf guard 0
}

# via stack from a strip up to the met3 track that crosses it
proc tap_track {cx y} {
    stack [expr {$cx - 0.2}] [expr {$y - 0.2}] [expr {$cx + 0.2}] [expr {$y + 0.2}] {via1 via2}
}

# met2 stub from a strip (y1 to y2) to the height y_to
proc stub {cx y1 y2 y_to} {
    rect m1 [expr {$cx - 0.13}] $y1 [expr {$cx + 0.13}] $y2
    vias [expr {$cx - 0.13}] [expr {$y1 + 0.06}] [expr {$cx + 0.13}] [expr {$y2 - 0.06}] via1
    rect m2 [expr {$cx - 0.13}] [expr {min($y1, $y_to)}] [expr {$cx + 0.13}] [expr {max($y2, $y_to)}]
}

# via2 from the end of a stub onto a met3 track
proc drop {cx y} {
    stack [expr {$cx - 0.185}] [expr {$y - 0.185}] [expr {$cx + 0.185}] [expr {$y + 0.185}] via2 0
}

# via1 from a met2 line onto met1 at (cx, y), with pads on both metals
proc land {cx y} {
    rect m1 [expr {$cx - 0.23}] [expr {$y - 0.23}] [expr {$cx + 0.23}] [expr {$y + 0.23}]
    rect m2 [expr {$cx - 0.23}] [expr {$y - 0.23}] [expr {$cx + 0.23}] [expr {$y + 0.23}]
    vias [expr {$cx - 0.13}] [expr {$y - 0.13}] [expr {$cx + 0.13}] [expr {$y + 0.13}] via1
}

proc channel_y {net} {
    global channel
    dict get $channel $net
}

# tap ring of one diffusion type, with its contacts, local interconnect and met1
proc ring {diffusion contact x1 y1 x2 y2} {
    global ring_width
    set sides [list \
            $x1 $y1 $x2 [expr {$y1 + $ring_width}] \
            $x1 [expr {$y2 - $ring_width}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + $ring_width}] $y2 \
            [expr {$x2 - $ring_width}] $y1 $x2 $y2]
    foreach {sx1 sy1 sx2 sy2} $sides {
        rect $diffusion $sx1 $sy1 $sx2 $sy2
        rect li [expr {$sx1 + 0.15}] [expr {$sy1 + 0.15}] [expr {$sx2 - 0.15}] [expr {$sy2 - 0.15}]
        rect m1 $sx1 $sy1 $sx2 $sy2
    }
    foreach {sx1 sy1 sx2 sy2} $sides {
        vias [expr {$sx1 + 0.23}] [expr {$sy1 + 0.23}] [expr {$sx2 - 0.23}] [expr {$sy2 - 0.23}] [list $contact mcon]
    }
}

# place the mirror row between its dummies
puts "lna_bias: placing the mirror row"
set drains {unit cascode_gate diode gate_p out ibias}
set sources {unit mirror_source diode diode_source out mirror_source}
fet pfet_01v8_lvt xdummy_p0 $x_dummy_left $y_mirror $mirror_finger_width 2 2
fet pfet_01v8_lvt xdummy_p1 $x_dummy_right $y_mirror $mirror_finger_width 2 2
set k 0
foreach device $mirror_order x $x_segments {
    fet pfet_01v8_lvt xpmos_${device}_$k $x $y_mirror $mirror_finger_width 2 $mirror_fingers
    incr k
}

# join every strip to its track, sources on even strips and drains on odd
foreach net {mirror_source diode_source} {
    set ty [expr {$y_mirror + [dict get $row_tracks $net]}]
    rect m3 [lindex $x_segments 0] [expr {$ty - 0.5}] $x_switch_right [expr {$ty + 0.5}]
}
foreach net {ibias cascode_gate gate_p} {
    set ty [expr {$y_mirror + [dict get $row_tracks $net]}]
    rect m3 [lindex $x_segments 0] [expr {$ty - 0.5}] $x_active_right [expr {$ty + 0.5}]
}
foreach device $mirror_order x $x_segments {
    for {set j 0} {$j <= $mirror_fingers} {incr j} {
        set net [dict get [expr {$j % 2 ? $drains : $sources}] $device]
        tap_track [expr {$x + 0.325 + $mirror_pitch * $j}] [expr {$y_mirror + [dict get $row_tracks $net]}]
    }
}

# gate bands below and above the row
set x_band_left [expr {[lindex $x_segments 0] + 0.3}]
set x_band_right [expr {$x_active_right - 0.3}]
set y_band_top [expr {$y_mirror + $mirror_finger_width + 1.3}]
set bands [list [expr {$y_mirror - 0.3}] [expr {$y_mirror + 0.295}] [expr {$y_band_top - 0.595}] $y_band_top]
foreach {y1 y2} $bands {
    rect m1 $x_band_left $y1 $x_band_right $y2
}

# tie the dummies to the ring, the left one on the ring's side and the right one on its top
rect m1 $ring_left [expr {$y_mirror - 0.3}] [expr {$x_dummy_left + 5.02}] $y_band_top
rect m1 [expr {$x_dummy_right + 0.21}] [expr {$y_mirror - 0.3}] [expr {$x_dummy_right + 5.02}] $p_ring_top

# n-well tap columns in the segment gaps, so that no p-diffusion lies 15 um or more from a tap
foreach x [concat $x_segments [list $x_dummy_right]] {
    set cx [expr {$x - $segment_gap / 2.0}]
    rect nsd [expr {$cx - 0.35}] [expr {$y_mirror - 0.5}] [expr {$cx + 0.35}] $p_ring_top
    rect li [expr {$cx - 0.2}] [expr {$y_mirror - 0.35}] [expr {$cx + 0.2}] $p_ring_top
    vias [expr {$cx - 0.13}] [expr {$y_mirror - 0.27}] [expr {$cx + 0.13}] [expr {$p_ring_top - 0.23}] nsc
}

# met4 risers from the row down to the channel
set riser_list {gate_p 1.0 cascode_gate 1.0 mirror_source 2.0 ibias 1.0}
set group_width -0.6
foreach {net width} $riser_list { set group_width [expr {$group_width + $width + 0.6}] }
set x [expr {$xc - $group_width / 2.0}]
foreach {net width} $riser_list {
    dict set risers $net [list $x [expr {$x + $width}]]
    set x [expr {$x + $width + 0.6}]
}
foreach {net width} $riser_list {
    lassign [dict get $risers $net] x1 x2
    set ty [expr {$y_mirror + [dict get $row_tracks $net]}]
    set top [expr {$net eq "gate_p" ? $y_band_top : $ty + 0.5}]
    rect m4 $x1 [expr {[channel_y $net] - 0.3}] $x2 $top
    vias [expr {$x1 + 0.1}] [expr {$ty - 0.4}] [expr {$x2 - 0.1}] [expr {$ty + 0.4}] via3
}

# gate bands up to the gate_p riser
lassign [dict get $risers gate_p] x1 x2
foreach {y1 y2} $bands {
    set ym [expr {round(($y1 + $y2) * 50) / 100.0}]
    stack [expr {$x1 + 0.2}] [expr {$ym - 0.2}] [expr {$x2 - 0.2}] [expr {$ym + 0.2}] {via1 via2 via3}
}

# source switch and replica, sources on even strips up to a vdd track led to the ring
puts "lna_bias: placing the source switch and its replica"
set switch_drains {replica diode_source switch mirror_source}
set vdd_row_y [expr {$y_mirror + [dict get $row_tracks vdd]}]
rect m3 [lindex $x_switch_islands 0] [expr {$vdd_row_y - 0.5}] $ring_right [expr {$vdd_row_y + 0.5}]
tap_track [expr {$ring_right - 0.4}] $vdd_row_y
set k 0
foreach kind $switch_order x $x_switch_islands {
    fet pfet_01v8 xsource_${kind}_$k $x $y_mirror $switch_finger_width 0.25 $switch_fingers
    for {set j 0} {$j <= $switch_fingers} {incr j} {
        set net [expr {$j % 2 ? [dict get $switch_drains $kind] : "vdd"}]
        tap_track [expr {$x + 0.325 + $switch_pitch * $j}] [expr {$y_mirror + [dict get $row_tracks $net]}]
    }
    incr k
}

# gate straps of the replica and of the two switch islands, joined at their left ends
lassign $x_switch_islands x_replica x_switch
set strap_low [list [expr {$y_mirror - 0.35}] [expr {$y_mirror + 0.295}]]
set strap_high [list [expr {$y_mirror + $switch_finger_width + 0.705}] [expr {$y_mirror + $switch_finger_width + 1.3}]]
foreach {x_left x_right} [list $x_replica [expr {$x_replica + $switch_island_width}] $x_switch $x_switch_right] {
    foreach strap [list $strap_low $strap_high] {
        rect m1 [expr {$x_left - 1.4}] [lindex $strap 0] [expr {$x_right - 0.3}] [lindex $strap 1]
    }
}

# Tie the replica gate to vss on the lower ring. Only its own met2 line
# crosses the channel, so it needs no track there.
set x_vss_line [expr {$x_replica - 1.1}]
rect m2 [expr {$x_vss_line - 0.2}] [expr {$n_ring_top - 0.7}] [expr {$x_vss_line + 0.2}] [expr {[lindex $strap_high 1] - 0.05}]
land $x_vss_line [expr {$n_ring_top - 0.4}]
land $x_vss_line [expr {$y_mirror - 0.03}]
land $x_vss_line [expr {$y_mirror + $switch_finger_width + 1.0}]

# switch gate down to en_n
set x_en_line [expr {$x_switch - 1.1}]
rect m2 [expr {$x_en_line - 0.2}] [expr {[channel_y en_n] - 0.3}] [expr {$x_en_line + 0.2}] [expr {[lindex $strap_high 1] - 0.05}]
land $x_en_line [expr {$y_mirror - 0.03}]
land $x_en_line [expr {$y_mirror + $switch_finger_width + 1.0}]
drop $x_en_line [channel_y en_n]

# place the start-up hold capacitor over the upper half of the mirror row,
# its top plate on cascode_gate and its bottom plate on the replica's vss line
set x_hold [expr {$xc + 4.0}]
set y_hold [expr {$y_mirror + 26.0}]
place $x_hold $y_hold
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xhold w $hold_width l $hold_length wmax $hold_width lmax $hold_length
lassign [dict get $risers cascode_gate] x1 x2
rect m4 $x1 [expr {$y_mirror + [dict get $row_tracks cascode_gate]}] $x2 [expr {$y_hold + 1.6}]
rect m4 $x1 [expr {$y_hold + 0.6}] [expr {$x_hold + 2.0}] [expr {$y_hold + 1.6}]
set x_hold_strip [expr {$x_hold + $hold_width + 1.36}]
rect m4 $x_hold_strip [expr {$y_hold + 0.5}] [expr {$x_vss_line + 0.35}] [expr {$y_hold + 1.3}]
stack [expr {$x_vss_line - 0.3}] [expr {$y_hold + 0.6}] [expr {$x_vss_line + 0.3}] [expr {$y_hold + 1.2}] {via2 via3}

# logic row: the enable logic PMOS under a vdd track tapped at both ring sides
puts "lna_bias: placing the logic row"
# The sense pair sits at the right end of the row, above the start-up NMOS,
# so that kick stays short.
set x_logic_p {3.0 5.5 8.0 10.5 137.5 140.0}
foreach {name w l} [list xinv_p 2 0.15 xbuf_p 2 0.15 xoff_gate_p 1 0.15 xlp_inv_p $lp_inverter_p_width 0.15 \
        xsense_enable 0.42 0.15 xsense_pullup 0.42 0.5] x $x_logic_p {
    fet pfet_01v8 $name $x $y_logic $w $l 1
    dict set logic_p $name [list $x $w $l]
}
set vdd_y [expr {$y_logic + 4.3}]
rect m3 $ring_left [expr {$vdd_y - 0.5}] $ring_right [expr {$vdd_y + 0.5}]
foreach x [list [expr {$ring_left + 0.4}] [expr {$ring_right - 0.4}]] {
    tap_track $x $vdd_y
}

# Enable logic PMOS: source up to vdd, drain down to its track, gate taken
# from the lower pad to a met2 line on the left of the device.
set pfet_nets {
    xinv_p {vdd en_n en}
    xbuf_p {vdd en_buf en_n}
    xoff_gate_p {vdd gate_p en_buf}
    xlp_inv_p {vdd lp_n lp}
    xsense_enable {vdd {} en_n}
    xsense_pullup {{} kick gate_n}
}
dict for {name nets} $pfet_nets {
    lassign [dict get $logic_p $name] x w l
    lassign $nets source drain gate
    set strip_low [expr {$y_logic + 0.5}]
    set strip_high [expr {$y_logic + 0.5 + $w}]
    set x_source [expr {$x + 0.325}]
    set x_drain [expr {$x + 0.325 + $l + 0.29}]
    set x_pad [expr {$x + 0.325 + ($l + 0.29) / 2.0}]
    if {$source ne ""} {
        stub $x_source $strip_low $strip_high $vdd_y
        drop $x_source $vdd_y
    }
    if {$drain ne ""} {
        stub $x_drain $strip_low $strip_high [expr {[channel_y $drain] - 0.2}]
        drop $x_drain [channel_y $drain]
    }
    set x_gate [expr {$x - 0.57}]
    rect m1 [expr {$x_gate - 0.23}] [expr {$y_logic - 0.2}] [expr {$x_pad + 0.145}] [expr {$y_logic + 0.295}]
    rect m1 [expr {$x_pad - 0.145}] [expr {$strip_high + 0.205}] [expr {$x_pad + 0.145}] [expr {$strip_high + 0.75}]
    rect m2 [expr {$x_gate - 0.13}] [expr {[channel_y $gate] - 0.2}] [expr {$x_gate + 0.13}] [expr {$y_logic + 0.2}]
    land $x_gate [expr {$y_logic + 0.05}]
    drop $x_gate [channel_y $gate]
}

# sense_mid between the sense devices
lassign [dict get $logic_p xsense_enable] x_enable
lassign [dict get $logic_p xsense_pullup] x_pullup
rect m1 [expr {$x_enable + 0.65}] [expr {$y_logic + 0.55}] [expr {$x_pullup + 0.44}] [expr {$y_logic + 0.87}]

# n-well over the PMOS block, tapped to vdd by its ring
rect nwell 0 [expr {$p_ring_bottom - 0.25}] $cell_width [expr {$p_ring_top + 0.25}]
ring nsd nsc $ring_left $p_ring_bottom $ring_right $p_ring_top

# substrate tap ring around the NMOS block, the vss port
ring psd psc $ring_left $n_ring_bottom $ring_right $n_ring_top

# channel tracks
# kick runs only between the start-up NMOS and the sense pair. Drawn across
# the cell, it carried 37 fF, 29 fF of it coupled to gate_n and en_n, and the
# weak pull-up then started the bias late at 1.62 V and -20 C.
set track_span [list kick {122.9 144.9} en_n [list 1.5 [expr {$x_en_line + 0.3}]]]
foreach {net y} $channel {
    set x1 1.5
    set x2 $channel_right
    if {[dict exists $track_span $net]} {
        lassign [dict get $track_span $net] x1 x2
    }
    rect m3 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}
foreach net {gate_p cascode_gate mirror_source ibias} {
    lassign [dict get $risers $net] x1 x2
    set ty [channel_y $net]
    vias [expr {$x1 + 0.1}] [expr {$ty - 0.2}] [expr {$x2 - 0.1}] [expr {$ty + 0.2}] via3
}

# beta multiplier row between its dummies, then the cascodes
puts "lna_bias: placing the NMOS block"
set x_beta 46.7
fet nfet_01v8 xdummy_n0 $x_beta $y_beta 2 0.15 2
set x_beta_segments {}
set k 0
foreach device $beta_row {
    set x [expr {$x_beta + ($k + 1) * ($beta_width + $beta_gap)}]
    lappend x_beta_segments $x
    fet nfet_01v8 xnmos_${device}_$k $x $y_beta 2 0.15 2
    incr k
}
set x_beta_right [expr {[lindex $x_beta_segments end] + $beta_width}]
fet nfet_01v8 xdummy_n1 [expr {$x_beta_right + $beta_gap}] $y_beta 2 0.15 2

set x_cascode_unit [expr {$x_beta_right + 2 * $beta_gap + $beta_width + 1.5}]
set x_cascode_wide [expr {$x_cascode_unit + 0.29 + 4 * $beta_pitch + 1.6}]
fet nfet_01v8 xcascode_unit $x_cascode_unit $y_beta 2 0.15 4
set x_cascode_islands {}
for {set k 0} {$k < $cascode_islands} {incr k} {
    set x [expr {$x_cascode_wide + $k * ($cascode_island_width + $cascode_gap)}]
    lappend x_cascode_islands $x
    fet nfet_01v8 xcascode_wide_$k $x $y_beta 5 0.5 2
}
set cascode_wide_right [expr {[lindex $x_cascode_islands end] + $cascode_island_width}]

# beta row strips: unit sources to the ring, wide sources to degen, drains up
set strip_low [expr {$y_beta + 0.44}]
set strip_high [expr {$y_beta + 2.44}]
foreach device $beta_row x $x_beta_segments {
    foreach j {0 2} {
        set cx [expr {$x + 0.145 + $beta_pitch * $j}]
        if {$device eq "unit"} {
            stub $cx $strip_low $strip_high [expr {$n_ring_bottom + 0.2}]
            land $cx [expr {$n_ring_bottom + 0.4}]
        } else {
            stub $cx $strip_low $strip_high $degen_y
            drop $cx $degen_y
        }
    }
    set cx [expr {$x + 0.145 + $beta_pitch}]
    set ty [expr {$device eq "unit" ? $unit_drain_y : $wide_drain_y}]
    stub $cx $strip_low $strip_high [expr {$ty + 0.3}]
    drop $cx $ty
}

# beta row gate straps, joined in the centre gap and led up to gate_n
set x1 [expr {[lindex $x_beta_segments 0] + 0.1}]
set x2 [expr {$x_beta_right - 0.1}]
rect m1 $x1 [expr {$y_beta - 0.35}] $x2 [expr {$y_beta + 0.28}]
rect m1 $x1 [expr {$y_beta + 2.6}] $x2 [expr {$y_beta + 3.23}]
set x_gate_n_line [expr {[lindex $x_beta_segments 8] + $beta_width + $beta_gap / 2.0}]
rect m2 [expr {$x_gate_n_line - 0.15}] [expr {$y_beta - 0.3}] [expr {$x_gate_n_line + 0.15}] [expr {[channel_y gate_n] + 0.2}]
land $x_gate_n_line [expr {$y_beta - 0.04}]
land $x_gate_n_line [expr {$y_beta + 2.9}]
drop $x_gate_n_line [channel_y gate_n]

# tie the beta dummies to the lower ring
foreach x [list $x_beta [expr {$x_beta_right + $beta_gap}]] {
    rect m1 [expr {$x + 0.03}] $n_ring_bottom [expr {$x + $beta_width - 0.03}] [expr {$y_beta + 2.83}]
}

# degen, unit_drain and wide_drain tracks
set x_rset 43.7
rect m3 [expr {$x_rset + 0.2}] [expr {$degen_y - 0.3}] [expr {$x_beta_right - 0.1}] [expr {$degen_y + 0.3}]
rect m3 [lindex $x_beta_segments 4] [expr {$unit_drain_y - 0.3}] [expr {$x_cascode_unit + 2.21}] [expr {$unit_drain_y + 0.3}]
rect m3 [lindex $x_beta_segments 0] [expr {$wide_drain_y - 0.3}] $cascode_wide_right [expr {$wide_drain_y + 0.3}]

# cascode strips: sources to their drain tracks, drains up to the channel
for {set j 0} {$j <= 4} {incr j} {
    set cx [expr {$x_cascode_unit + 0.145 + $beta_pitch * $j}]
    if {$j % 2} {
        stub $cx $strip_low $strip_high [expr {[channel_y gate_n] + 0.2}]
        drop $cx [channel_y gate_n]
    } else {
        stub $cx $strip_low $strip_high [expr {$unit_drain_y + 0.3}]
        drop $cx $unit_drain_y
    }
}
foreach x $x_cascode_islands {
    foreach j {0 1 2} {
        set cx [expr {$x + 0.145 + $cascode_pitch * $j}]
        if {$j % 2} {
            stub $cx $strip_low [expr {$y_beta + 5.44}] [expr {[channel_y gate_p] + 0.2}]
            drop $cx [channel_y gate_p]
        } else {
            tap_track $cx $wide_drain_y
        }
    }
}

# cascode gate straps, joined in the gap between the two and led up to cascode_gate
set x_cascode_line [expr {$x_cascode_wide - 0.8}]
rect m1 [expr {$x_cascode_unit + 0.1}] [expr {$y_beta - 0.35}] [expr {$cascode_wide_right - 0.1}] [expr {$y_beta + 0.28}]
rect m1 [expr {$x_cascode_unit + 0.1}] [expr {$y_beta + 2.6}] [expr {$x_cascode_line + 0.25}] [expr {$y_beta + 3.23}]
rect m1 [expr {$x_cascode_line - 0.25}] [expr {$y_beta + 5.6}] [expr {$cascode_wide_right - 0.1}] [expr {$y_beta + 6.23}]
rect m2 [expr {$x_cascode_line - 0.175}] [expr {$y_beta - 0.3}] [expr {$x_cascode_line + 0.175}] [expr {[channel_y cascode_gate] + 0.2}]
foreach y [list [expr {$y_beta - 0.04}] [expr {$y_beta + 2.9}] [expr {$y_beta + 5.9}]] {
    land $x_cascode_line $y
}
drop $x_cascode_line [channel_y cascode_gate]

# Rset from degen up to rset_lp, then xrset_lp from rset_lp down to the lower ring
puts "lna_bias: placing the resistors, the low-power switches and the logic NMOS"
set y_rset 1.6
place $x_rset $y_rset
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 xrset w 1.41 l $rset_length guard 0
stack [expr {$x_rset + 0.4}] [expr {$degen_y - 0.2}] [expr {$x_rset + 1.0}] [expr {$degen_y + 0.2}] {via1 via2}

set x_rset_lp [expr {$x_rset - 3.2}]
place $x_rset_lp $y_rset
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 xrset_lp w 1.41 l $rset_lp_length guard 0
rect m1 [expr {$x_rset_lp + 0.05}] $n_ring_bottom [expr {$x_rset_lp + 1.36}] [expr {$y_rset + 1.0}]

# join the two upper heads over the height they share
set rset_lp_low [expr {$y_rset + max($rset_length, $rset_lp_length) + 2.1}]
set rset_lp_high [expr {$y_rset + min($rset_length, $rset_lp_length) + 4.05}]
set rset_lp_y [expr {round(($rset_lp_low + $rset_lp_high) * 50) / 100.0}]
rect m1 [expr {$x_rset_lp + 0.05}] $rset_lp_low [expr {$x_rset + 1.36}] $rset_lp_high
tap_track [expr {$x_rset_lp + 0.705}] $rset_lp_y

# Rset switch: sources down to the ring, drains onto a rset_lp track
set x_rset_switch [expr {$x_rset_lp - 1.2 - (0.29 + $beta_pitch * $rset_switch_fingers)}]
set rset_switch_right [expr {$x_rset_switch + 0.29 + $beta_pitch * $rset_switch_fingers}]
set rset_strip_high [expr {$y_beta + 0.44 + $rset_switch_width}]
fet nfet_01v8 xrset_switch $x_rset_switch $y_beta $rset_switch_width 0.15 $rset_switch_fingers
for {set j 0} {$j <= $rset_switch_fingers} {incr j} {
    set cx [expr {$x_rset_switch + 0.145 + $beta_pitch * $j}]
    if {$j % 2} {
        stub $cx $strip_low $rset_strip_high [expr {$rset_lp_y + 0.2}]
        drop $cx $rset_lp_y
    } else {
        stub $cx $strip_low $rset_strip_high [expr {$n_ring_bottom + 0.2}]
        land $cx [expr {$n_ring_bottom + 0.4}]
    }
}
rect m3 [expr {$x_rset_switch + 0.145 + $beta_pitch - 0.2}] [expr {$rset_lp_y - 0.3}] [expr {$x_rset_lp + 0.955}] [expr {$rset_lp_y + 0.3}]

# Rset switch gate straps, led on the left up to lp_n
set x_rset_gate [expr {$x_rset_switch - 0.6}]
rect m1 [expr {$x_rset_gate - 0.25}] [expr {$y_beta - 0.35}] [expr {$rset_switch_right - 0.1}] [expr {$y_beta + 0.28}]
rect m1 [expr {$x_rset_gate - 0.25}] [expr {$rset_strip_high + 0.16}] [expr {$rset_switch_right - 0.1}] [expr {$rset_strip_high + 0.79}]
rect m2 [expr {$x_rset_gate - 0.13}] [expr {$y_beta - 0.3}] [expr {$x_rset_gate + 0.13}] [expr {[channel_y lp_n] + 0.2}]
land $x_rset_gate [expr {$y_beta - 0.04}]
land $x_rset_gate [expr {$rset_strip_high + 0.46}]
drop $x_rset_gate [channel_y lp_n]

# Logic and start-up NMOS: source down to the ring, drain up to its track,
# gate taken from the upper pad to a met2 line on the left.
set nfet_nets [list xlp_inv_n [list $lp_inverter_n_width lp_n lp]]
lappend nfet_nets {*}{
    xinv_n {1 en_n en}
    xbuf_n {1 en_buf en_n}
    xsense_pulldown {1 kick gate_n}
    xsense_off {1 kick en_n}
    xstart {1 gate_p kick}
    xoff_source {1 mirror_source en_n}
    xoff_gate_n {1 gate_n en_n}
    xoff_out {2 ibias en_n}
}
set x [expr {$cascode_wide_right + 3.2}]
dict for {name nets} $nfet_nets {
    lassign $nets w drain gate
    fet nfet_01v8 $name $x $y_beta $w 0.15 1
    set strip_high [expr {$y_beta + 0.44 + $w}]
    set x_source [expr {$x + 0.145}]
    set x_drain [expr {$x + 0.585}]
    stub $x_source $strip_low $strip_high [expr {$n_ring_bottom + 0.2}]
    land $x_source [expr {$n_ring_bottom + 0.4}]
    stub $x_drain $strip_low $strip_high [expr {[channel_y $drain] + 0.2}]
    drop $x_drain [channel_y $drain]
    set x_gate [expr {$x - 0.57}]
    rect m1 [expr {$x_gate - 0.23}] [expr {$strip_high + 0.16}] [expr {$x + 0.51}] [expr {$strip_high + 0.49}]
    rect m1 [expr {$x + 0.22}] [expr {$y_beta - 0.2}] [expr {$x + 0.51}] [expr {$y_beta + 0.28}]
    rect m2 [expr {$x_gate - 0.13}] [expr {$strip_high + 0.16}] [expr {$x_gate + 0.13}] [expr {[channel_y $gate] + 0.2}]
    land $x_gate [expr {$strip_high + 0.325}]
    drop $x_gate [channel_y $gate]
    set x [expr {$x + 2.4}]
}

# The Rdrop pair and its switch sit right of the sense pair, clear of its
# met2 lines down to the channel. The lower heads share a drop_lp track.
set x_rdrop 143.0
set y_rdrop 1.6
set drop_lp_y [expr {$y_rdrop + 0.6}]
set x_rdrop_lp [expr {$x_rdrop + 2.2}]
foreach {name x length net} [list xrdrop $x_rdrop $rdrop_length gate_n xrdrop_lp $x_rdrop_lp $rdrop_lp_length cascode_gate] {
    place $x $y_rdrop
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l $length guard 0
    set cx [expr {$x + 0.175}]
    set y_top [expr {$y_rdrop + $length + 3.1}]
    stack [expr {$cx - 0.13}] $y_top [expr {$cx + 0.13}] [expr {$y_top + 0.4}] via1 0
    rect m2 [expr {$cx - 0.13}] [expr {$y_top - 0.05}] [expr {$cx + 0.13}] [expr {[channel_y $net] + 0.2}]
    drop $cx [channel_y $net]
    stack [expr {$cx - 0.13}] [expr {$drop_lp_y - 0.2}] [expr {$cx + 0.13}] [expr {$drop_lp_y + 0.2}] via1 0
    drop $cx $drop_lp_y
}

# drop switch: sources up to cascode_gate, drains down to drop_lp
set x_drop_switch [expr {$x_rdrop_lp + 3.2}]
set drop_switch_right [expr {$x_drop_switch + 0.65 + $beta_pitch * $drop_switch_fingers}]
set drop_strip_low [expr {$y_beta + 0.5}]
set drop_strip_high [expr {$y_beta + 0.5 + $drop_switch_width}]
fet pfet_01v8 xdrop_switch $x_drop_switch $y_beta $drop_switch_width 0.15 $drop_switch_fingers
for {set j 0} {$j <= $drop_switch_fingers} {incr j} {
    set cx [expr {$x_drop_switch + 0.325 + $beta_pitch * $j}]
    if {$j % 2} {
        stub $cx $drop_strip_low $drop_strip_high [expr {$drop_lp_y - 0.2}]
        drop $cx $drop_lp_y
    } else {
        stub $cx $drop_strip_low $drop_strip_high [expr {[channel_y cascode_gate] + 0.2}]
        drop $cx [channel_y cascode_gate]
    }
}
set x_last_drain [expr {$x_drop_switch + 0.325 + $beta_pitch * ($drop_switch_fingers - 1)}]
rect m3 [expr {$x_rdrop - 0.1}] [expr {$drop_lp_y - 0.3}] [expr {$x_last_drain + 0.2}] [expr {$drop_lp_y + 0.3}]

# The drop switch body is cascode_gate, so it gets its own n-well, tapped
# by a column joined to the first source strip.
set x_well_tap [expr {$x_drop_switch - 0.7}]
rect nwell [expr {$x_drop_switch - 1.4}] $y_beta $drop_switch_right [expr {$drop_strip_high + 0.5}]
rect nsd [expr {$x_well_tap - 0.35}] $drop_strip_low [expr {$x_well_tap + 0.35}] $drop_strip_high
rect li [expr {$x_well_tap - 0.2}] [expr {$drop_strip_low + 0.15}] [expr {$x_well_tap + 0.2}] [expr {$drop_strip_high - 0.15}]
rect m1 [expr {$x_well_tap - 0.2}] [expr {$drop_strip_low + 0.15}] [expr {$x_well_tap + 0.2}] [expr {$drop_strip_high - 0.15}]
vias [expr {$x_well_tap - 0.12}] [expr {$drop_strip_low + 0.23}] [expr {$x_well_tap + 0.12}] [expr {$drop_strip_high - 0.23}] {nsc mcon}
set y_middle [expr {($drop_strip_low + $drop_strip_high) / 2.0}]
rect m1 [expr {$x_well_tap - 0.2}] [expr {$y_middle - 0.2}] [expr {$x_drop_switch + 0.44}] [expr {$y_middle + 0.2}]

# drop switch gate straps, led on the right up to lp
set x_drop_gate [expr {$drop_switch_right + 0.5}]
rect m1 [expr {$x_drop_switch + 0.3}] [expr {$y_beta - 0.35}] [expr {$x_drop_gate + 0.23}] [expr {$y_beta + 0.295}]
rect m1 [expr {$x_drop_switch + 0.3}] [expr {$drop_strip_high + 0.205}] [expr {$x_drop_gate + 0.23}] [expr {$drop_strip_high + 0.8}]
rect m2 [expr {$x_drop_gate - 0.13}] [expr {$y_beta - 0.3}] [expr {$x_drop_gate + 0.13}] [expr {[channel_y lp] + 0.2}]
land $x_drop_gate [expr {$y_beta - 0.03}]
land $x_drop_gate [expr {$drop_strip_high + 0.5}]
drop $x_drop_gate [channel_y lp]

# port labels
tag vdd m1 $ring_left [expr {$p_ring_top - 0.8}] [expr {$ring_left + 0.8}] $p_ring_top
tag vss m1 $ring_left $n_ring_bottom [expr {$ring_left + 0.8}] [expr {$n_ring_bottom + 0.8}]
tag en m3 1.5 [expr {[channel_y en] - 0.3}] 2.5 [expr {[channel_y en] + 0.3}]
tag lp m3 1.5 [expr {[channel_y lp] - 0.3}] 2.5 [expr {[channel_y lp] + 0.3}]
tag ibias m3 1.5 [expr {[channel_y ibias] - 0.3}] 2.5 [expr {[channel_y ibias] + 0.3}]

# labels on the inner nets that the benches' probe copies follow, so that the
# extraction names them whatever it matches
foreach net {en_n kick gate_n cascode_gate gate_p mirror_source} {
    tag $net m3 130.0 [expr {[channel_y $net] - 0.3}] 131.0 [expr {[channel_y $net] + 0.3}]
}
tag degen m3 [expr {$x_rset + 0.3}] [expr {$degen_y - 0.3}] [expr {$x_rset + 1.3}] [expr {$degen_y + 0.3}]
set x_unit_track [lindex $x_beta_segments 4]
tag unit_drain m3 $x_unit_track [expr {$unit_drain_y - 0.3}] [expr {$x_unit_track + 0.5}] [expr {$unit_drain_y + 0.3}]
set x_wide_track [lindex $x_beta_segments 0]
tag wide_drain m3 $x_wide_track [expr {$wide_drain_y - 0.3}] [expr {$x_wide_track + 0.5}] [expr {$wide_drain_y + 0.3}]
tag sense_mid m1 [expr {$x_enable + 0.7}] [expr {$y_logic + 0.55}] [expr {$x_enable + 1.0}] [expr {$y_logic + 0.87}]

# write the GDS
select top cell
units microns
lassign [box values] x1 y1 x2 y2
set width [expr {$x2 - $x1}]
set height [expr {$y2 - $y1}]
puts [format "lna_bias: %.1f x %.1f um, %.0f um2, %d generated cells" $width $height [expr {$width * $height}] [llength [cellname list children]]]
gds write build/layout/lna_bias.gds
puts "lna_bias: wrote build/layout/lna_bias.gds"
quit -noprompt
