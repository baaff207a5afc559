drc off
cellname rename (UNNAMED) dac
load dac

proc paint_box {layer x1 y1 x2 y2} {
    lassign [lsort -real [list $x1 $x2]] x1 x2
    lassign [lsort -real [list $y1 $y2]] y1 y2
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc pin {layer x1 y1 x2 y2 name} {
    paint_box $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc via1 {x y} {
    paint_box metal1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    paint_box metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    paint_box via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc via2 {x y} {
    paint_box metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    paint_box metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    paint_box via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc via3 {x y} {
    paint_box metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    paint_box metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    paint_box via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via4 {x y} {
    paint_box metal4 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
    paint_box metal5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    paint_box via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
}

# device cells from the kit's generators, one per size, placed by their origin
proc make_device {kind args} {
    set before [cellname list children dac]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind generated {*}$args
    foreach c [cellname list children dac] {
        if {[lsearch $before $c] < 0} { set made $c }
    }
    select cell generated
    delete
    return $made
}

# one half unit: 6.92 um square of capm, its met3 bottom plate with a tab for the via to the
# track (below, or above with tab -1), and the contact to met4 over the top plate. Drawn here
# rather than by the generator, whose bottom-plate strip on met4 faces the next unit's top
# plate and made the units at the edge of the array 0.11% smaller than the rest.
proc half_unit {x y {tab 1}} {
    paint_box metal3 [expr {$x - 3.66}] [expr {$y - 3.66}] [expr {$x + 3.66}] [expr {$y + 3.66}]
    paint_box metal3 [expr {$x - 3.66}] [expr {$y - $tab * 3.66}] [expr {$x + 3.66}] [expr {$y - $tab * 4.5}]
    paint_box mimcap [expr {$x - 3.46}] [expr {$y - 3.46}] [expr {$x + 3.46}] [expr {$y + 3.46}]
    paint_box mimcc [expr {$x - 3.26}] [expr {$y - 3.26}] [expr {$x + 3.26}] [expr {$y + 3.26}]
    paint_box metal4 [expr {$x - 3.26}] [expr {$y - 3.26}] [expr {$x + 3.26}] [expr {$y + 3.26}]
}

proc place {cell name x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell child 0 0
    identify $name
}

set fet(n0.5) [make_device nfet_01v8 w 0.5 l 0.15 guard 0 botc 0]
set fet(n1) [make_device nfet_01v8 w 1 l 0.15 guard 0 botc 0]
set fet(n2) [make_device nfet_01v8 w 2 l 0.15 guard 0 botc 0]
set fet(p1) [make_device pfet_01v8 w 1 l 0.15 guard 0 botc 0]
set fet(p2) [make_device pfet_01v8 w 2 l 0.15 guard 0 botc 0]

# gate pad top and source-drain bottom of each device, from its origin
set gate_top(n0.5) 0.485
set gate_top(n1) 0.735
set gate_top(n2) 1.235
set gate_top(p1) 0.755
set gate_top(p2) 1.255
set sd_low(n0.5) -0.405
set sd_low(n1) -0.655
set sd_low(n2) -1.155
set sd_low(p1) -0.68
set sd_low(p2) -1.18

# array: eight columns of four half units inside a ring of dummies, on a 10.5 um pitch.
# Rows 0 and 2 hold the p side, rows 1 and 3 the n side. Element k has its two half units
# at (row, column) = (0, k) and (2, 7 - k) on the p side and (1, k) and (3, 7 - k) on the n
# side. The sides alternate so that each has one row beside the dummies and the same
# capacitance to the substrate; with both outer rows on one side, its top plate carried
# 3.5 fF more to vss than the other's.
set pitch 10.5
set element(0) {0 1 2 3 4 5 6 7}
set element(1) {0 1 2 3 4 5 6 7}
set element(2) {7 6 5 4 3 2 1 0}
set element(3) {7 6 5 4 3 2 1 0}
set side(0) P
set side(1) N
set side(2) P
set side(3) N

# each unit reaches a met2 track under its column; the slot follows the row, so that the
# two halves of an element sit on mirrored slots
set slot(0) -2.25
set slot(1) 0.75
set slot(2) 2.25
set slot(3) -0.75

proc unit_x {column} { global pitch; return [expr {$column * $pitch}] }
proc unit_y {row} { global pitch; return [expr {-$row * $pitch}] }

for {set row -1} {$row <= 4} {incr row} {
    for {set column -1} {$column <= 8} {incr column} {
        set x [unit_x $column]
        set y [unit_y $row]
        set dummy [expr {$row < 0 || $row > 3 || $column < 0 || $column > 7}]
        if {$dummy} {
            # dummies: top plate tied to the bottom plate through the tab, which points away
            # from the array in the top row so that rows 0 and 3 face the same edge
            set tab [expr {$row < 0 ? -1 : 1}]
            half_unit $x $y $tab
            via3 $x [expr {$y - $tab * 4.1}]
            paint_box metal4 [expr {$x - 0.3}] [expr {$y - $tab * 4.4}] [expr {$x + 0.3}] [expr {$y - $tab * 3.0}]
        } else {
            half_unit $x $y
            set track_x [expr {$x + $slot($row)}]
            via2 $track_x [expr {$y - 4.1}]
            via4 $x $y
        }
    }
}

# dummy ring in met4, tied to vss at the lower left
foreach row {-1 4} {
    for {set column -1} {$column < 8} {incr column} {
        set x [unit_x $column]
        paint_box metal4 [expr {$x + 3.0}] [expr {[unit_y $row] - 0.5}] [expr {$x + $pitch - 3.0}] [expr {[unit_y $row] + 0.5}]
    }
}
foreach column {-1 8} {
    for {set row -1} {$row < 4} {incr row} {
        set x [unit_x $column]
        paint_box metal4 [expr {$x - 0.5}] [expr {[unit_y $row] - $pitch + 3.0}] [expr {$x + 0.5}] [expr {[unit_y $row] - 3.0}]
    }
}

# top-plate straps on met5 over every row, the same length for both sides
set strap_left -16.0
set strap_right 90.5
set topp_x -19.0
set topn_x 93.5
for {set row 0} {$row <= 3} {incr row} {
    set y [unit_y $row]
    paint_box metal5 $strap_left [expr {$y - 1.0}] $strap_right [expr {$y + 1.0}]
    if {$side($row) eq "P"} {
        paint_box metal5 [expr {$topp_x - 1.0}] [expr {$y - 1.0}] $strap_left [expr {$y + 1.0}]
    } else {
        paint_box metal5 $strap_right [expr {$y - 1.0}] [expr {$topn_x + 1.0}] [expr {$y + 1.0}]
    }
}

# bottom-plate tracks under the columns, all the same length through the array
set array_top [expr {[unit_y -1] + 3.0}]
set lane_top [expr {[unit_y 4] - 6.0}]
set lane_pitch 1.0
for {set column 0} {$column < 8} {incr column} {
    foreach row {0 1 2 3} {
        set x [expr {[unit_x $column] + $slot($row)}]
        set net_track($side($row)[lindex $element($row) $column],$row) $x
    }
}

# lanes below the array join the two tracks of each net; the track of the half unit in rows 0
# and 1 goes on into the switch bank below its column
set lane 0
foreach pair {{0 7} {1 6} {2 5} {3 4}} {
    foreach k $pair {
        foreach s {P N} {
            if {$s eq "P"} { set rows {0 2} } else { set rows {1 3} }
            set through $net_track($s$k,[lindex $rows 0])
            set ending $net_track($s$k,[lindex $rows 1])
            set y [expr {$lane_top - $lane * $lane_pitch}]
            paint_box metal2 [expr {$ending - 0.25}] [expr {$y - 0.25}] [expr {$ending + 0.25}] $array_top
            paint_box metal2 [expr {$through - 0.25}] [expr {$y - 0.25}] [expr {$through + 0.25}] $array_top
            set left [expr {min($through, $ending)}]
            set right [expr {max($through, $ending)}]
            paint_box metal1 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
            via1 $through $y
            via1 $ending $y
            set lane_y($s$k) $y
            incr lane
        }
    }
}
set lane_bottom [expr {$lane_top - $lane * $lane_pitch}]

# switch bank: one slice per element under its column, p group on the left and n group on
# the right, one row per switch type
set bank_top [expr {$lane_bottom - 3.0}]
set row_pitch 5.0
set rows {
    {p1 VREFP {} SPB SNB}
    {p2 VCM {} SCMB SCMB}
    {p2 VINP VINN SINB SINB}
    {n1 VINP VINN SIN SIN}
    {n1 VCM {} SCM SCM}
    {n0.5 VREFN {} SN SP}
}
set device_names {
    {MFP1 MFN1} {MCP6 MCN6} {MIP2 MIN2} {MIP1 MIN1} {MCP5 MCN5} {MFP2 MFN2}
}
set rail_left -6.0
set tap_gap 1.6
set rail_right 84.0
set group_offset(P) -1.7
set group_offset(N) 1.3

for {set i 0} {$i < 6} {incr i} {
    lassign [lindex $rows $i] size upper lower gate_p gate_n
    set top [expr {$bank_top - $i * $row_pitch - ($i >= 3 ? $tap_gap : 0)}]
    set origin [expr {$top - $gate_top($size)}]
    set sd [expr {$origin + $sd_low($size)}]
    set rail_y(upper,$i) [expr {$sd - 0.9}]
    set rail_y(lower,$i) [expr {$sd - 1.9}]
    paint_box metal3 $rail_left [expr {$rail_y(upper,$i) - 0.25}] $rail_right [expr {$rail_y(upper,$i) + 0.25}]
    if {$lower ne ""} {
        paint_box metal3 $rail_left [expr {$rail_y(lower,$i) - 0.25}] $rail_right [expr {$rail_y(lower,$i) + 0.25}]
    }
    for {set k 0} {$k < 8} {incr k} {
        foreach s {P N} name [lindex $device_names $i] gate [list $gate_p $gate_n] {
            set x [expr {[unit_x $k] + $group_offset($s)}]
            place $fet($size) ${name}_$k $x $origin

            # drain to the element's bottom plate track
            paint_box metal1 [expr {$x - 0.75}] [expr {$sd - 0.4}] [expr {$x - 0.105}] [expr {$sd + 0.3}]
            via1 [expr {$x - 0.55}] [expr {$sd - 0.15}]

            # source to its rail
            if {$s eq "N" && $lower ne ""} { set ry $rail_y(lower,$i) } else { set ry $rail_y(upper,$i) }
            paint_box metal1 [expr {$x + 0.105}] [expr {$ry - 0.25}] [expr {$x + 0.7}] [expr {$sd + 0.1}]
            via1 [expr {$x + 0.4}] $ry
            via2 [expr {$x + 0.4}] $ry
        }

        # gates: a line across both groups where they share a gate, else a pad each
        set xp [expr {[unit_x $k] + $group_offset(P)}]
        set xn [expr {[unit_x $k] + $group_offset(N)}]
        set gate_low [expr {$top - 0.23}]
        if {$gate_p eq $gate_n} {
            pin metal1 [expr {$xp - 0.145}] $gate_low [expr {$xn + 0.145}] $top $gate_p$k
        } else {
            pin metal1 [expr {$xp - 0.145}] $gate_low [expr {$xp + 0.6}] $top $gate_p$k
            pin metal1 [expr {$xn - 0.145}] $gate_low [expr {$xn + 0.6}] $top $gate_n$k
        }
    }
}
set bank_bottom [expr {$bank_top - 6 * $row_pitch - $tap_gap}]

# substrate tap between the pmos and nmos rows, so that every nmos has one within reach
set inner_tap [expr {$bank_top - 3 * $row_pitch - 0.6}]
paint_box psubdiff $rail_left [expr {$inner_tap - 0.25}] $rail_right [expr {$inner_tap + 0.25}]
paint_box psc [expr {$rail_left + 0.2}] [expr {$inner_tap - 0.085}] [expr {$rail_right - 0.2}] [expr {$inner_tap + 0.085}]
paint_box locali [expr {$rail_left + 0.1}] [expr {$inner_tap - 0.17}] [expr {$rail_right - 0.1}] [expr {$inner_tap + 0.17}]
paint_box mcon [expr {$rail_left + 0.2}] [expr {$inner_tap - 0.085}] [expr {$rail_right - 0.2}] [expr {$inner_tap + 0.085}]
paint_box metal1 [expr {$rail_left - 2.3}] [expr {$inner_tap - 0.18}] [expr {$rail_right - 0.1}] [expr {$inner_tap + 0.18}]

# bottom-plate tracks on through the bank
for {set k 0} {$k < 8} {incr k} {
    foreach s {P N} {
        set x [expr {[unit_x $k] + $group_offset($s) - 0.55}]
        paint_box metal2 [expr {$x - 0.25}] [expr {$rail_y(upper,5) + 0.6}] [expr {$x + 0.25}] $lane_y($s$k)
    }
}

# rails that appear twice are joined on met4 at the right end
foreach {x first second upper_or_lower} {
    79.5 1 4 upper
    81.0 2 3 upper
    82.5 2 3 lower
} {
    set y1 $rail_y($upper_or_lower,$first)
    set y2 $rail_y($upper_or_lower,$second)
    via3 $x $y1
    via3 $x $y2
    paint_box metal4 [expr {$x - 0.3}] $y2 [expr {$x + 0.3}] $y1
}
pin metal3 $rail_left [expr {$rail_y(upper,0) - 0.25}] [expr {$rail_left + 1.0}] [expr {$rail_y(upper,0) + 0.25}] VREFP
pin metal3 $rail_left [expr {$rail_y(upper,1) - 0.25}] [expr {$rail_left + 1.0}] [expr {$rail_y(upper,1) + 0.25}] VCM
pin metal3 $rail_left [expr {$rail_y(upper,2) - 0.25}] [expr {$rail_left + 1.0}] [expr {$rail_y(upper,2) + 0.25}] VINP
pin metal3 $rail_left [expr {$rail_y(lower,2) - 0.25}] [expr {$rail_left + 1.0}] [expr {$rail_y(lower,2) + 0.25}] VINN
pin metal3 $rail_left [expr {$rail_y(upper,5) - 0.25}] [expr {$rail_left + 1.0}] [expr {$rail_y(upper,5) + 0.25}] VREFN

# nwell over the pmos rows, tapped to vdd above them
set nwell_top [expr {$bank_top + 1.6}]
set nwell_bottom [expr {$bank_top - 2 * $row_pitch - $gate_top(p2) + $sd_low(p2) - 0.4}]
paint_box nwell [expr {$rail_left - 1.0}] $nwell_bottom [expr {$rail_right + 1.0}] $nwell_top
paint_box nsubdiff [expr {$rail_left}] [expr {$bank_top + 0.6}] [expr {$rail_right}] [expr {$bank_top + 1.1}]
paint_box nsc [expr {$rail_left + 0.2}] [expr {$bank_top + 0.765}] [expr {$rail_right - 0.2}] [expr {$bank_top + 0.935}]
paint_box locali [expr {$rail_left + 0.1}] [expr {$bank_top + 0.68}] [expr {$rail_right - 0.1}] [expr {$bank_top + 1.02}]
paint_box mcon [expr {$rail_left + 0.2}] [expr {$bank_top + 0.765}] [expr {$rail_right - 0.2}] [expr {$bank_top + 0.935}]
pin metal1 [expr {$rail_left + 0.1}] [expr {$bank_top + 0.67}] [expr {$rail_right - 0.1}] [expr {$bank_top + 1.03}] VDD

# top-plate switches below the bank: p side at the left, n side at the right
set row7_top [expr {$bank_bottom - 3.0}]
set origin7 [expr {$row7_top - $gate_top(n2)}]
set sd7 [expr {$origin7 + $sd_low(n2)}]
set phi1e_y [expr {$row7_top + 1.6}]
set phi2e_y [expr {$row7_top + 0.8}]
set vcmi_y [expr {$sd7 - 0.9}]
set sum_y [expr {$sd7 - 1.7}]
set tswitch_left -16.0
set tswitch_right 90.0
foreach y [list $phi1e_y $phi2e_y $vcmi_y] name {PHI1E PHI2E VCMI} {
    paint_box metal3 [expr {$tswitch_left - 0.5}] [expr {$y - 0.25}] [expr {$tswitch_right + 0.5}] [expr {$y + 0.25}]
    pin metal3 [expr {$tswitch_left - 0.5}] [expr {$y - 0.25}] [expr {$tswitch_left + 0.5}] [expr {$y + 0.25}] $name
}
foreach {side_name x_first top_x sum_name} [list P $tswitch_left $topp_x SUMP N [expr {$tswitch_right - 3.0}] $topn_x SUMN] {
    foreach j {1 2} phase_y [list $phi1e_y $phi2e_y] {
        set x [expr {$x_first + ($j - 1) * 3.0}]
        place $fet(n2) MT${side_name}${j} $x $origin7
        paint_box metal1 [expr {$x - 0.145}] [expr {$row7_top - 0.23}] [expr {$x + 0.145}] [expr {$phase_y + 0.25}]
        via1 $x $phase_y
        via2 $x $phase_y
        paint_box metal1 [expr {$x - 0.75}] [expr {$sd7 - 0.4}] [expr {$x - 0.105}] [expr {$sd7 + 0.3}]
        via1 [expr {$x - 0.55}] [expr {$sd7 - 0.15}]
        if {$j == 1} {
            paint_box metal1 [expr {$x + 0.105}] [expr {$vcmi_y - 0.25}] [expr {$x + 0.7}] [expr {$sd7 + 0.1}]
            via1 [expr {$x + 0.4}] $vcmi_y
            via2 [expr {$x + 0.4}] $vcmi_y
        } else {
            pin metal1 [expr {$x + 0.105}] [expr {$sum_y - 0.25}] [expr {$x + 0.7}] [expr {$sd7 + 0.1}] $sum_name
        }
    }
    # drains joined on met2 and carried up to the top-plate line on met5
    set x_far [expr {$x_first + 3.0 - 0.55}]
    set x_near [expr {$x_first - 0.55}]
    set left [expr {min($top_x, $x_near, $x_far)}]
    set right [expr {max($top_x, $x_near, $x_far)}]
    paint_box metal2 [expr {$left - 0.25}] [expr {$sd7 - 0.4}] [expr {$right + 0.25}] [expr {$sd7 + 0.1}]
    set stack_y [expr {$sd7 - 0.15}]
    via2 $top_x $stack_y
    via3 $top_x $stack_y
    via4 $top_x $stack_y
    paint_box metal5 [expr {$top_x - 1.0}] $stack_y [expr {$top_x + 1.0}] [expr {[unit_y 0] + 1.0}]
}

# substrate tap to vss under everything, and the dummy ring tied to it at both lower corners.
# The ties mirror each other about the straps, because a tie on one side alone couples to
# that side's top-plate line and unbalances the two plates against vss.
set tap_y [expr {$sum_y - 1.5}]
set vss_left -23.0
set vss_right [expr {$topp_x + $topn_x - $vss_left}]
paint_box psubdiff [expr {$vss_left - 0.5}] [expr {$tap_y - 0.25}] [expr {$vss_right + 0.5}] [expr {$tap_y + 0.25}]
paint_box psc [expr {$vss_left - 0.3}] [expr {$tap_y - 0.085}] [expr {$vss_right + 0.3}] [expr {$tap_y + 0.085}]
paint_box locali [expr {$vss_left - 0.4}] [expr {$tap_y - 0.17}] [expr {$vss_right + 0.4}] [expr {$tap_y + 0.17}]
paint_box mcon [expr {$vss_left - 0.3}] [expr {$tap_y - 0.085}] [expr {$vss_right + 0.3}] [expr {$tap_y + 0.085}]
pin metal1 [expr {$vss_left - 0.4}] [expr {$tap_y - 0.18}] [expr {$vss_right + 0.4}] [expr {$tap_y + 0.18}] VSS
paint_box metal1 [expr {$rail_left - 2.3}] $tap_y [expr {$rail_left - 1.9}] [expr {$inner_tap + 0.18}]
set ring_y [unit_y 4]
foreach vss_x [list $vss_left $vss_right] ring_x [list [unit_x -1] [unit_x 8]] {
    paint_box metal4 [expr {min($vss_x, $ring_x) - 0.5}] [expr {$ring_y - 0.5}] [expr {max($vss_x, $ring_x) + 0.5}] [expr {$ring_y + 0.5}]
    paint_box metal4 [expr {$vss_x - 0.5}] $tap_y [expr {$vss_x + 0.5}] $ring_y
    via3 $vss_x $tap_y
    via2 $vss_x $tap_y
    via1 $vss_x $tap_y
}

select top cell
file mkdir build
gds write build/dac.gds
quit -noprompt
