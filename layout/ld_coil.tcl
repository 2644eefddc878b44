# lovage-lna drain coil layout

# read the coil's geometry from its model
set model [open cells/ld_coil.spice]
foreach line [split [read $model] "\n"] {
    if {[regexp {^\.param\s+(ld_\w+)\s*=\s*([-+.0-9eE]+)\s*$} $line -> name value]} {
        set $name $value
    }
}
close $model
puts "ld_coil: $ld_sides sides, $ld_turns turns of $ld_width um at $ld_spacing um, $ld_outer um outside"

# pins this far below the outer edge, and the gaps round the underpass, um
set lead_length 12
set pin_gap 3
set via_inset 1.0
set grid 0.005

cellname create ld_coil
load ld_coil
units microns

proc snap {value} {
    global grid
    expr {round($value / $grid) * $grid}
}

proc metal {level} { return "m$level" }

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc tag {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# Cuts between two metal levels, with every metal between them, over one rectangle. Magic turns each
# cut area into an array of vias when it writes the GDS.
proc stack {low high x1 y1 x2 y2} {
    global via_inset
    for {set level $low} {$level <= $high} {incr level} {
        rect [metal $level] $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < $high} {incr level} {
        rect via$level [expr {$x1 + $via_inset}] [expr {$y1 + $via_inset}] \
                [expr {$x2 - $via_inset}] [expr {$y2 - $via_inset}]
    }
}

# A side {nx ny r} is the line nx x + ny y = r |n| about the centre, with n its outward normal, and every
# side is crossed counterclockwise. Edge lines keep their intercepts on the grid, so every corner of a
# 45 degree side lands on the grid.
proc edge_line {side offset} {
    lassign $side nx ny r
    list $nx $ny [snap [expr {($r + $offset) * hypot($nx, $ny)}]]
}

proc meet {one other} {
    lassign $one ax ay ac
    lassign $other bx by bc
    set det [expr {$ax * $by - $ay * $bx}]
    list [expr {($ac * $by - $bc * $ay) / double($det)}] [expr {($ax * $bc - $bx * $ac) / double($det)}]
}

proc shift {point x0 y0} {
    lassign $point x y
    format "%.3f %.3f" [expr {$x + $x0}] [expr {$y + $y0}]
}

# Paint a path of sides, width w, on every listed metal level, capped by the lines first and last, and cut
# the levels together along each straight side. Return the length of its centre line.
proc path {sides width levels first last x0 y0} {
    set half [expr {$width / 2.0}]
    set lines [concat [list $first] $sides [list $last]]
    set count [llength $sides]

    # corners where each side meets the next, or a cap
    foreach name {outer inner centre} {
        set $name {}
    }
    for {set k 0} {$k <= $count} {incr k} {
        set one [lindex $lines $k]
        set other [lindex $lines [expr {$k + 1}]]
        foreach name {outer inner centre} offset [list $half [expr {-$half}] 0] {
            set from [edge_line $one [expr {$k == 0 ? 0 : $offset}]]
            set to [edge_line $other [expr {$k == $count ? 0 : $offset}]]
            lappend $name [meet $from $to]
        }
    }

    set length 0.0
    for {set k 0} {$k < $count} {incr k} {
        set next [expr {$k + 1}]
        set corners [list [lindex $outer $k] [lindex $outer $next] [lindex $inner $next] [lindex $inner $k]]

        # paint the piece on every level
        set points {}
        foreach corner $corners {
            append points " [shift $corner $x0 $y0]"
        }
        foreach level $levels {
            polygon [metal $level] {*}$points
        }
        lassign [lindex $centre $k] x1 y1
        lassign [lindex $centre $next] x2 y2
        set length [expr {$length + hypot($x2 - $x1, $y2 - $y1)}]

        # cut the levels together along a straight side, clear of its mitred ends
        lassign [lindex $sides $k] nx ny r
        if {[llength $levels] < 2 || ($nx != 0 && $ny != 0)} {
            continue
        }
        set along [expr {$nx == 0 ? 0 : 1}]
        set ends {}
        foreach corner $corners {
            lappend ends [lindex $corner $along]
        }
        lassign [lsort -real $ends] -> low high
        if {$high - $low < 2.0} {
            continue
        }
        set middle [expr {$r * ($nx + $ny)}]
        set span [list $low [expr {$middle - $half}] $high [expr {$middle + $half}]]
        if {$along == 1} {
            set span [list [lindex $span 1] [lindex $span 0] [lindex $span 3] [lindex $span 2]]
        }
        lassign $span x1 y1 x2 y2
        stack [tcl::mathfunc::min {*}$levels] [tcl::mathfunc::max {*}$levels] \
                [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]
    }
    return $length
}

# Draw the coil centred on x0 y0: the outer end a leaves downwards at the bottom, and the inner end b
# comes out under the turns beside it. Return the pin boxes of a and b and the centre-line length.
proc coil {x0 y0} {
    global ld_sides ld_turns ld_width ld_spacing ld_outer ld_top_metal ld_bottom_metal
    global ld_underpass_metal ld_underpass_width lead_length pin_gap
    set width $ld_width
    set under $ld_underpass_width
    set pitch [expr {$ld_width + $ld_spacing}]
    set first_radius [expr {$ld_outer / 2.0 - $width / 2.0}]
    set levels [list $ld_top_metal]
    set lowest $ld_top_metal
    if {$ld_bottom_metal > 0} {
        lappend levels $ld_bottom_metal
        set lowest $ld_bottom_metal
    }
    if {$ld_sides == 8} {
        set normals {{0 -1} {1 -1} {1 0} {1 1} {0 1} {-1 1} {-1 0} {-1 -1}}
    } else {
        set normals {{0 -1} {1 0} {0 1} {-1 0}}
    }

    # list the sides of every turn, the last side of each running on to the next turn's bottom
    set sides {}
    for {set turn 0} {$turn < $ld_turns} {incr turn} {
        set radius [expr {$first_radius - $turn * $pitch}]
        foreach normal $normals {
            lappend sides [list {*}$normal $radius]
        }
    }

    # end the last turn along the bottom of a turn further in, at the underpass
    set end_radius [expr {$first_radius - $ld_turns * $pitch}]
    lappend sides [list 0 -1 $end_radius]
    set last [lindex $sides end-1]
    set end_start [lindex [meet [edge_line $last 0] [edge_line [lindex $sides end] 0]] 0]
    set x_b [snap [expr {$end_start + $width / 2.0 + $under / 2.0 + 1.0}]]

    # start with a lead up from the pin row, clear of the underpass
    set x_a [snap [expr {$x_b + $under / 2.0 + $pin_gap + $width / 2.0}]]
    set y_pin [expr {-$ld_outer / 2.0 - $lead_length}]
    set sides [linsert $sides 0 [list 1 0 $x_a]]

    set first [list 0 -1 [expr {-$y_pin}]]
    set last [list 1 0 [expr {$x_b + $under / 2.0 + 0.5}]]
    set length [path $sides $width $levels $first $last $x0 $y0]

    # run the underpass out under the turns, and up to the coil's metals at both ends
    set x1 [expr {$x0 + $x_b - $under / 2.0}]
    set x2 [expr {$x0 + $x_b + $under / 2.0}]
    set y_low [expr {$y0 - $end_radius - $width / 2.0 + 0.5}]
    set y_high [expr {$y0 - $end_radius + $width / 2.0 - 0.5}]
    rect [metal $ld_underpass_metal] $x1 [expr {$y0 + $y_pin}] $x2 $y_high
    stack $ld_underpass_metal $lowest $x1 $y_low $x2 $y_high
    set pin_b [list $x1 [expr {$y0 + $y_pin}] $x2 [expr {$y0 + $y_pin + $width}]]
    stack $ld_underpass_metal $ld_top_metal {*}$pin_b

    set pin_a [list [expr {$x0 + $x_a - $width / 2.0}] [expr {$y0 + $y_pin}] \
            [expr {$x0 + $x_a + $width / 2.0}] [expr {$y0 + $y_pin + $width}]]
    return [list $pin_a $pin_b $length]
}

# draw the coil
lassign [coil 0 0] pin_a pin_b length
tag a [metal $ld_top_metal] {*}$pin_a
tag b [metal $ld_top_metal] {*}$pin_b

# compare the drawn centre line with the model's
set perimeter [expr {$ld_sides == 8 ? 8 * (sqrt(2) - 1) : 4}]
set model_length [expr {$perimeter * ($ld_turns * ($ld_outer - $ld_width) - $ld_turns * ($ld_turns - 1) * ($ld_width + $ld_spacing))}]
puts [format "ld_coil: centre line %.0f um with its leads, %.0f um in the model" $length $model_length]

# write the GDS
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "ld_coil: %.1f x %.1f um, %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
gds write build/layout/ld_coil.gds
puts "ld_coil: wrote build/layout/ld_coil.gds"
quit -noprompt
