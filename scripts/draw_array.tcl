# Current-source array layout

# Run from the project root in batch Magic with the kit's magicrc.
set out build/layout
file mkdir $out

# Grid of active units, pitches and the dummy ring, in um
set columns 16
set rows 16
set pitch_x 7.0
set pitch_y 4.4
set ring 1

# Strap columns left of the array, mirrored on the right
set strap_vcas {0.0 0.5}
set strap_vbn {1.0 1.5}
set strap_vss {2.0 3.0}
set origin_x 3.5

# Cell buses below the array, one per cell, on metal4
set cells 34
set bus_pitch 0.42
set bus_top_gap 0.8
set origin_y [expr {$bus_top_gap + $cells * $bus_pitch + 0.2}]

# Track slots: one metal3 track per unit row in each column
set slot_start 0.21
set slot_pitch 0.42

# Unit rows of vbn, vcas and the drain stub, relative to the unit
set vbn_rail {3.23 3.53}
set vcas_rail {3.80 4.10}
set stub {1.40 1.60}

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

# Draw one unit, or a dummy with every node tied to vss
proc draw_unit {name dummy} {
    global pitch_x vbn_rail vcas_rail stub
    load $name -force
    set right $pitch_x

    # Substrate tap and vss rail
    rect ptap 0 0.06 $right 0.40
    rect ptapc 0.15 0.15 [expr {$right - 0.15}] 0.31
    rect m1 0 0 $right 0.46

    # Source device, w 2.36 l 4.4 as dac_unit, long for matching
    rect ndiff 0.20 0.80 5.28 3.16
    rect nfet 0.54 0.80 4.94 3.16
    rect poly 0.54 0.62 4.94 0.80
    rect poly 0.54 3.16 4.94 3.53
    rect ndc 0.27 0.87 0.43 3.09
    rect ndc 5.05 0.87 5.21 3.09
    rect pc 0.74 3.30 4.74 3.46

    # Cascode device, w 2.75 l 0.5 as dac_unit, wide for headroom
    rect ndiff 5.58 0.80 6.76 3.55
    rect nfet 5.92 0.80 6.42 3.55
    rect poly 5.92 0.62 6.42 0.80
    rect poly 5.92 3.55 6.42 3.92
    rect ndc 5.65 0.87 5.81 3.48
    rect ndc 6.53 0.87 6.69 3.48
    rect pc 6.09 3.69 6.25 3.85

    # Source to vss, middle node, drain and gate pads
    rect m1 0.22 0 0.48 3.14
    rect m1 5.00 0.82 5.86 3.53
    rect m1 6.48 0.82 6.74 3.53
    rect m1 0.69 3.25 4.79 3.51
    rect m1 6.04 3.64 6.30 3.90

    # Gate rails on metal2
    rect m2 0 [lindex $vbn_rail 0] $right [lindex $vbn_rail 1]
    rect m2 0 [lindex $vcas_rail 0] $right [lindex $vcas_rail 1]

    if {$dummy} {
        # Tie middle node, drain and both gates to the vss rail
        rect m1 5.00 0 5.86 3.53
        rect m1 6.48 0 6.74 3.53
        rect m1 2.54 0 2.94 3.51
        rect m1 6.04 3.40 6.74 3.90
    } else {
        # Join the gates to their rails
        rect v1 2.64 3.28 2.84 3.48
        rect m1 6.04 3.64 6.30 4.12
        rect v1 6.07 3.87 6.27 4.07

        # Bring the drain up to metal2
        rect v1 6.51 [lindex $stub 0] 6.71 [lindex $stub 1]
        rect m2 6.00 [lindex $stub 0] 6.76 [lindex $stub 1]
    }
}

draw_unit dac_array_unit 0
draw_unit dac_array_dummy 1

# Place cells as four-fold mirror quads of the lower-left quadrant
# Each unary cell takes a near and a far quad, so that the quadratic error of
# every cell stays close to the mean.
set half_columns [expr {$columns / 2}]
set half_rows [expr {$rows / 2}]
set centre_x [expr {($columns - 1) / 2.0}]
set centre_y [expr {($rows - 1) / 2.0}]
set quads {}
set total 0.0
for {set i 0} {$i < $half_columns} {incr i} {
    for {set j 0} {$j < $half_rows} {incr j} {
        if {$i == $half_columns - 1 && $j == $half_rows - 1} continue
        set distance [expr {pow(($centre_x - $i) * $pitch_x, 2) + pow(($centre_y - $j) * $pitch_y, 2)}]
        lappend quads [list $distance $i $j]
        set total [expr {$total + $distance}]
    }
}
set quads [lsort -real -index 0 $quads]
set mean [expr {$total / [llength $quads]}]

# Give c31 the quad nearest the mean distance
set best 0
for {set k 1} {$k < [llength $quads]} {incr k} {
    if {abs([lindex $quads $k 0] - $mean) < abs([lindex $quads $best 0] - $mean)} {
        set best $k
    }
}
set quad31 [lindex $quads $best]
set quads [lreplace $quads $best $best]

# Pair the nearest quads with the farthest
set pairs {}
set count [llength $quads]
for {set k 0} {$k < $count / 2} {incr k} {
    set near [lindex $quads $k]
    set far [lindex $quads [expr {$count - 1 - $k}]]
    lappend pairs [list [expr {[lindex $near 0] + [lindex $far 0] - 2 * $mean}] $near $far]
}

# Order the pairs so that the running error stays near zero
set order {}
set running 0.0
set left {}
for {set k 0} {$k < [llength $pairs]} {incr k} {
    lappend left $k
}
while {[llength $left] > 0} {
    set pick [lindex $left 0]
    foreach k $left {
        set residual [lindex $pairs $k 0]
        if {abs($running + $residual) < abs($running + [lindex $pairs $pick 0])} {
            set pick $k
        }
    }
    lappend order $pick
    set running [expr {$running + [lindex $pairs $pick 0]}]
    set left [lsearch -all -inline -not -exact $left $pick]
}

# Fill the grid with cell indices
proc mirror {i j} {
    global columns rows
    set i2 [expr {$columns - 1 - $i}]
    set j2 [expr {$rows - 1 - $j}]
    return [list [list $i $j] [list $i2 $j] [list $i $j2] [list $i2 $j2]]
}
array set grid {}
set cell 0
foreach k $order {
    foreach quad [lrange [lindex $pairs $k] 1 2] {
        foreach spot [mirror [lindex $quad 1] [lindex $quad 2]] {
            set grid($spot) $cell
        }
    }
    incr cell
}
foreach spot [mirror [lindex $quad31 1] [lindex $quad31 2]] {
    set grid($spot) 31
}
set low_i [expr {$half_columns - 1}]
set low_j [expr {$half_rows - 1}]
set grid([list $low_i $low_j]) 32
set grid([list $half_columns $half_rows]) 32
set grid([list $half_columns $low_j]) 33

# Move c33 and c32 to the bottom row's left end, beside their taps
# The unary units there take the centre positions, which costs about 0.03 LSB
# of INL under a 1 % gradient but keeps the binary tracks and buses short.
set moves [list {0 0} [list $half_columns $low_j] {1 0} [list $low_i $low_j] {2 0} [list $half_columns $half_rows]]
foreach {edge centre} $moves {
    set unit $grid($edge)
    set grid($edge) $grid($centre)
    set grid($centre) $unit
}
if {[array size grid] != 255} {
    error "placement fills [array size grid] positions, expected 255"
}
puts "draw_array: placed 255 units on a $columns x $rows grid"

# Draw the top cell
load dac_array -force
set placement [open $out/dac_array.placement w]
puts $placement "# dac_array placement, written by scripts/draw_array.tcl"
puts $placement "# column row x_um y_um cell (unit centres; dummy marks a dummy unit)"
set total_columns [expr {$columns + 2 * $ring}]
set total_rows [expr {$rows + 2 * $ring}]
set array_right [expr {$origin_x + $total_columns * $pitch_x}]
for {set c 0} {$c < $total_columns} {incr c} {
    for {set r 0} {$r < $total_rows} {incr r} {
        set x [expr {$origin_x + $c * $pitch_x}]
        set y [expr {$origin_y + $r * $pitch_y}]
        set spot [list [expr {$c - $ring}] [expr {$r - $ring}]]
        box values [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
        set centre "[format %.3f [expr {$x + $pitch_x / 2}]] [format %.3f [expr {$y + $pitch_y / 2}]]"
        if {![info exists grid($spot)]} {
            getcell dac_array_dummy
            puts $placement "$c $r $centre dummy"
            continue
        }
        getcell dac_array_unit
        set cell $grid($spot)
        puts $placement "$c $r $centre c$cell"

        # Route the drain on its own track down to its cell's bus
        set track_x [expr {$x + $slot_start + $slot_pitch * [lindex $spot 1]}]
        set stub_low [expr {$y + [lindex $stub 0]}]
        set stub_high [expr {$y + [lindex $stub 1]}]
        set bus_low [expr {$origin_y - $bus_top_gap - $cell * $bus_pitch - 0.2}]
        rect m2 [expr {min($track_x - 0.05, $x + 6.00)}] $stub_low [expr {$x + 6.76}] $stub_high
        rect v2 $track_x $stub_low [expr {$track_x + 0.2}] $stub_high
        rect m3 $track_x [expr {$bus_low - 0.05}] [expr {$track_x + 0.2}] [expr {$stub_high + 0.05}]
        rect v3 $track_x $bus_low [expr {$track_x + 0.2}] [expr {$bus_low + 0.2}]
        set last($cell) [expr {$track_x + 0.2}]
    }
}
close $placement

# Join every row's rails to the straps on both sides
set strap_low $origin_y
set strap_high [expr {$origin_y + $total_rows * $pitch_y}]
foreach side {left right} {
    foreach name {vcas vbn vss} {
        set a [lindex [set strap_$name] 0]
        set b [lindex [set strap_$name] 1]
        if {$side eq "right"} {
            set a2 [expr {$array_right + $origin_x - $b}]
            set b [expr {$array_right + $origin_x - $a}]
            set a $a2
        }
        set strap($side,$name) [list $a $b]
        rect m3 $a $strap_low $b $strap_high
    }
    for {set r 0} {$r < $total_rows} {incr r} {
        set y [expr {$origin_y + $r * $pitch_y}]
        lassign $strap($side,vss) a b
        lassign $strap($side,vbn) vbn_a vbn_b
        lassign $strap($side,vcas) vcas_a vcas_b

        # Extend the rails outwards to their straps
        if {$side eq "left"} {
            rect m1 $a $y $origin_x [expr {$y + 0.46}]
            rect m2 $vbn_a [expr {$y + [lindex $vbn_rail 0]}] $origin_x [expr {$y + [lindex $vbn_rail 1]}]
            rect m2 $vcas_a [expr {$y + [lindex $vcas_rail 0]}] $origin_x [expr {$y + [lindex $vcas_rail 1]}]
        } else {
            rect m1 $array_right $y $b [expr {$y + 0.46}]
            rect m2 $array_right [expr {$y + [lindex $vbn_rail 0]}] $vbn_b [expr {$y + [lindex $vbn_rail 1]}]
            rect m2 $array_right [expr {$y + [lindex $vcas_rail 0]}] $vcas_b [expr {$y + [lindex $vcas_rail 1]}]
        }

        # Stack vias from the vss rail up to its strap
        set middle [expr {($a + $b) / 2}]
        rect m2 $a [expr {$y + 0.08}] $b [expr {$y + 0.38}]
        rect v1 [expr {$middle - 0.40}] [expr {$y + 0.13}] [expr {$middle - 0.20}] [expr {$y + 0.33}]
        rect v2 [expr {$middle + 0.20}] [expr {$y + 0.13}] [expr {$middle + 0.40}] [expr {$y + 0.33}]

        # Drop vias from the gate rails to their straps
        set middle [expr {($vbn_a + $vbn_b) / 2}]
        rect v2 [expr {$middle - 0.1}] [expr {$y + [lindex $vbn_rail 0] + 0.05}] [expr {$middle + 0.1}] [expr {$y + [lindex $vbn_rail 0] + 0.25}]
        set middle [expr {($vcas_a + $vcas_b) / 2}]
        rect v2 [expr {$middle - 0.1}] [expr {$y + [lindex $vcas_rail 0] + 0.05}] [expr {$middle + 0.1}] [expr {$y + [lindex $vcas_rail 0] + 0.25}]
    }
}

# Draw the cell buses and label the ports in the schematic's order
# Each binary bus ends just past its last track, the rightmost because columns
# are drawn from the left, so that it couples to no bus beyond its own units.
set bus_right [lindex $strap(right,vcas) 1]
for {set cell 0} {$cell < $cells} {incr cell} {
    set low [expr {$origin_y - $bus_top_gap - $cell * $bus_pitch - 0.2}]
    set right $bus_right
    if {$cell >= 31} {
        set right [expr {$last($cell) + 0.1}]
    }
    rect m4 0 $low $right [expr {$low + 0.2}]
    box values 0 [format %.3f $low] 0.5 [format %.3f [expr {$low + 0.2}]]
    label c$cell c m4
    port make [expr {$cell + 1}]
}
set index $cells
foreach name {vbn vcas vss} {
    lassign $strap(left,$name) a b
    box values [format %.3f $a] [format %.3f $strap_low] [format %.3f $b] [format %.3f [expr {$strap_low + 0.5}]]
    label $name c m3
    port make [incr index]
}

# Check in Magic and write the GDS
select top cell
drc catchup
set errors [drc listall count total]
puts "draw_array: Magic finds $errors DRC errors"
gds write $out/dac_array.gds
puts "draw_array: wrote $out/dac_array.gds and $out/dac_array.placement"
quit -noprompt
