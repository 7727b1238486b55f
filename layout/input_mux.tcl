source [file join [file dirname [info script]] common.tcl]

load input_mux

# RESISTOR ROWS
# Four rows of 31 units, each row in its own tap ring with a routing channel between rings.
# Every row holds one R_bot string of four at columns 4, 11, 19 and 26, placed symmetrically
# about the centre column, and 25 R_top units between them, so both resistors share each
# row's edges alike. Columns 0 and 30 are dummies, and so is the centre of the top row,
# which leaves 99 R_top units.
set pitch 10.48
set row_pitch 40.0
set pad_y 15.78          ;# end contacts, from the row centre
set ring_y 17.43
set ring_x [expr {15 * $pitch + 5.565}]
set left_bus -164.6      ;# INN, outside the rings
set strings {4 11 19 26}

proc column_x {column} {
    global pitch
    return [expr {($column - 15) * $pitch}]
}

proc row_y {row} {
    global row_pitch
    return [expr {($row - 2.5) * $row_pitch}]
}

proc role {row column} {
    global strings
    if {$column == 0 || $column == 30 || ($row == 4 && $column == 15)} {
        return dummy
    }
    if {[lsearch $strings $column] >= 0} {
        return string
    }
    return top
}

proc end_y {row end} {
    global pad_y
    return [expr {[row_y $row] + ($end eq "top" ? $pad_y : -$pad_y)}]
}

# Tracks in the channel next to an end: strings far from the ring, jumps near it
proc track_y {row end kind} {
    global ring_y
    set offset [expr {$ring_y + ($kind eq "strings" ? 1.95 : 0.95)}]
    return [expr {[row_y $row] + ($end eq "top" ? $offset : -$offset)}]
}

for {set row 1} {$row <= 4} {incr row} {
    place sky130_fd_pr__res_high_po_5p73 row$row 0 [row_y $row] 0 w 10 l 29.57 wmax 0 nx 31 \
        guard 1 viagt 100 viagb 100
}

# an end contact up or down to a metal 3 track
proc stub {row column end y} {
    set x [column_x $column]
    vertical m2 $x [end_y $row $end] $y 0.4
    via1 $x [end_y $row $end]
    via2 $x $y
}

proc segment {y x1 x2} {
    horizontal m3 $y $x1 $x2 0.5
}

# neighbouring end contacts joined on metal 1
proc bridge {row column end} {
    set y [end_y $row $end]
    rect m1 [expr {[column_x $column] + 4.9}] [expr {$y - 0.9}] [expr {[column_x [expr {$column + 1}]] - 4.9}] [expr {$y + 0.9}]
}

# Dummies have both ends on the ring.
for {set row 1} {$row <= 4} {incr row} {
    foreach column {0 15 30} {
        if {[role $row $column] ne "dummy"} continue
        set x [column_x $column]
        set y [row_y $row]
        rect m1 [expr {$x - 1.0}] [expr {$y + 16.7}] [expr {$x + 1.0}] [expr {$y + 17.45}]
        rect m1 [expr {$x - 1.0}] [expr {$y - 17.45}] [expr {$x + 1.0}] [expr {$y - 16.7}]
    }
}

# R_TOP
# One serpentine from the tap at the top row's left end down to TOP at the bottom row's
# left end, turning between rows at the outer columns.
set order {}
foreach row {4 3 2 1} direction {1 -1 1 -1} {
    for {set step 1} {$step <= 29} {incr step} {
        set column [expr {$direction > 0 ? $step : 30 - $step}]
        if {[role $row $column] eq "top"} {
            lappend order [list $row $column]
        }
    }
}

set entry bottom
stub 4 1 bottom [track_y 4 bottom strings]
for {set index 0} {$index < [llength $order]} {incr index} {
    lassign [lindex $order $index] row column
    set exit [expr {$entry eq "top" ? "bottom" : "top"}]
    if {$index == [llength $order] - 1} {
        set top_track [expr {[row_y 1] - $ring_y - 2.95}]
        stub $row $column $exit $top_track
        set top_start [column_x $column]
        break
    }
    lassign [lindex $order [expr {$index + 1}]] next_row next_column
    if {$next_row != $row} {
        set x [column_x $column]
        vertical m2 $x [end_y $row bottom] [end_y $next_row top] 0.4
        via1 $x [end_y $row bottom]
        via1 $x [end_y $next_row top]
        set entry top
        continue
    }
    if {abs($next_column - $column) == 1} {
        bridge $row [expr {min($column, $next_column)}] $exit
    } else {
        set y [track_y $row $exit jumps]
        stub $row $column $exit $y
        stub $row $next_column $exit $y
        segment $y [column_x $column] [column_x $next_column]
    }
    set entry $exit
}

# R_BOT
# Each string runs INN, up, down, up, down to VCMI, so both its ends are on the bottom track.
proc string_links {row right_bus} {
    global strings left_bus
    foreach column $strings {
        foreach end {top bottom} {
            stub $row $column $end [track_y $row $end strings]
        }
    }
    lassign $strings first second third fourth
    segment [track_y $row bottom strings] $left_bus [column_x $first]
    segment [track_y $row top strings] [column_x $first] [column_x $second]
    segment [track_y $row bottom strings] [column_x $second] [column_x $third]
    segment [track_y $row top strings] [column_x $third] [column_x $fourth]
    segment [track_y $row bottom strings] [column_x $fourth] $right_bus
}

# SWITCHES
# Each gate is one row of 1 um fingers in its own ring, its gate contacts joined on the left
# outside the ring. Alternate stripes rise to the bus above and drop to the bus below.
# The NMOS row sits over the PMOS row, and the bus between them is shared.
proc switch_row {name generator fingers length x0 y above below} {
    if {[string match nfet* $generator]} {
        set pitch 0.48
        set gate 0.775
        set tie viagt        ;# ring metal on the side away from the shared bus
    } else {
        set pitch 0.64
        set gate 0.82
        set tie viagb
    }
    set half [expr {$fingers * $pitch / 2.0}]
    set centre [expr {$x0 + $half + 0.655}]
    place sky130_fd_pr__$generator $name $centre $y 0 w 1 l $length nf $fingers guard 1 topc 1 botc 1 $tie 100
    set last [expr {$centre + $half - $pitch / 2.0 + 0.15}]
    foreach side {-1 1} {
        set bar [expr {$y + $side * $gate}]
        rect m1 [expr {$x0 - 0.75}] [expr {$bar - 0.115}] $last [expr {$bar + 0.115}]
    }
    rect m1 [expr {$x0 - 0.75}] [expr {$y - $gate - 0.115}] [expr {$x0 - 0.45}] [expr {$y + $gate + 0.115}]
    for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
        set x [expr {$centre - $half + $stripe * $pitch}]
        if {$stripe % 2 == 0} {
            via1 $x [expr {$y + 0.25}]
            rect m2 [expr {$x - 0.13}] [expr {$y + 0.07}] [expr {$x + 0.13}] $above
        } else {
            via1 $x [expr {$y - 0.25}]
            rect m2 [expr {$x - 0.13}] $below [expr {$x + 0.13}] [expr {$y - 0.07}]
        }
    }
    return [expr {$centre + $half + 0.655}]
}

set row_bottom [expr {[row_y 1] - $ring_y}]
set upper_bus [expr {$row_bottom - 3.9}]
set n_row [expr {$row_bottom - 6.0}]
set middle_bus [expr {$n_row - 2.2}]
set p_row [expr {$n_row - 4.445}]
set lower_bus [expr {$p_row - 2.245}]
set gap 4.0

# zero gate: INN above and below, IN between
set x0 -161.0
set zero_n_end [switch_row xzeron nfet_01v8_lvt 244 0.15 $x0 $n_row $upper_bus $middle_bus]
set zero_p_end [switch_row xzerop pfet_01v8_lvt 244 0.35 $x0 $p_row $middle_bus $lower_bus]
horizontal m2 $upper_bus $left_bus $zero_n_end 0.8
horizontal m2 $middle_bus $x0 $zero_p_end 1.0
horizontal m2 $lower_bus $left_bus $zero_p_end 1.0
pin ZERO m1 [expr {$x0 - 0.75}] [expr {$n_row - 0.3}] [expr {$x0 - 0.45}] [expr {$n_row + 0.3}]
pin ZERO_B m1 [expr {$x0 - 0.75}] [expr {$p_row - 0.3}] [expr {$x0 - 0.45}] [expr {$p_row + 0.3}]
pin IN m2 [expr {$x0 + 10}] [expr {$middle_bus - 0.5}] [expr {$x0 + 11}] [expr {$middle_bus + 0.5}]

# test gate: TOP above and below, TEST_IN between
set test_x0 [expr {$zero_p_end + $gap}]
set test_n_end [switch_row xtestn nfet_01v8_lvt 72 0.15 $test_x0 $n_row $upper_bus $middle_bus]
set test_p_end [switch_row xtestp pfet_01v8_lvt 72 0.35 $test_x0 $p_row $middle_bus $lower_bus]
horizontal m2 $middle_bus $test_x0 $test_p_end 1.0
pin TEST_IN m2 [expr {$test_x0 + 10}] [expr {$middle_bus - 0.5}] [expr {$test_x0 + 11}] [expr {$middle_bus + 0.5}]

# VCMI gate: TOP above and below, VCMI between
set vcmi_x0 [expr {$test_p_end + $gap}]
set vcmi_n_end [switch_row xvcmin nfet_01v8_lvt 185 0.15 $vcmi_x0 $n_row $upper_bus $middle_bus]
set vcmi_p_end [switch_row xvcmip pfet_01v8_lvt 185 0.35 $vcmi_x0 $p_row $middle_bus $lower_bus]
set top_join [expr {$vcmi_p_end + 1.5}]
set right_bus [expr {$vcmi_p_end + 3.5}]
horizontal m2 $upper_bus $test_x0 $top_join 0.8
horizontal m2 $lower_bus $test_x0 $top_join 1.0
horizontal m2 $middle_bus $vcmi_x0 $right_bus 1.0

# TOP
# from the bottom row's last unit along its own track to the test gate, and joined between the buses
set top_drop [expr {$test_x0 + 2.0}]
segment $top_track $top_start $top_drop
vertical m3 $top_drop $top_track $upper_bus 0.5
via2 $top_drop $upper_bus
vertical m3 $top_join $upper_bus $lower_bus 0.5
via2 $top_join $upper_bus
via2 $top_join $lower_bus

for {set row 1} {$row <= 4} {incr row} {
    string_links $row $right_bus
}

# SEL AND SEL_B
# SEL joins the test NMOS to the VCMI PMOS on metal 4, and SEL_B the test PMOS to the VCMI NMOS
# on metal 3.
set test_gate [expr {$test_x0 - 0.6}]
set vcmi_gate [expr {$vcmi_x0 - 0.6}]
stack $test_gate $n_row 1 4
stack $vcmi_gate $p_row 1 4
horizontal m4 $n_row $test_gate $vcmi_gate 0.5
vertical m4 $vcmi_gate $n_row $p_row 0.5
stack $test_gate $p_row 1 3
stack $vcmi_gate $n_row 1 3
set sel_b_x [expr {$vcmi_gate - 1.2}]
horizontal m3 $p_row $test_gate $sel_b_x 0.5
vertical m3 $sel_b_x $p_row $n_row 0.5
horizontal m3 $n_row $sel_b_x $vcmi_gate 0.5
pin SEL m4 [expr {$test_gate + 10}] [expr {$n_row - 0.25}] [expr {$test_gate + 11}] [expr {$n_row + 0.25}]
pin SEL_B m3 [expr {$test_gate + 10}] [expr {$p_row - 0.25}] [expr {$test_gate + 11}] [expr {$p_row + 0.25}]

# INN AND VCMI
set top_string [track_y 4 bottom strings]
vertical m3 $left_bus $top_string $lower_bus 0.6
via2 $left_bus $upper_bus
via2 $left_bus $lower_bus
vertical m3 $right_bus $top_string $middle_bus 0.6
via2 $right_bus $middle_bus
pin INN m3 [expr {$left_bus - 0.3}] [expr {[row_y 2] - 0.5}] [expr {$left_bus + 0.3}] [expr {[row_y 2] + 0.5}]
pin VCMI m3 [expr {$right_bus - 0.3}] [expr {[row_y 2] - 0.5}] [expr {$right_bus + 0.3}] [expr {[row_y 2] + 0.5}]

# SUPPLIES
# A metal 1 spine down both sides of the rows joins the resistor rings' metal tops and bottoms
# and carries on down to the NMOS rings' tops. The PMOS rings' bottoms are joined into VDD.
foreach side {-1 1} {
    vertical m1 [expr {$side * $ring_x}] [expr {[row_y 4] + $ring_y}] [expr {$n_row + 1.285}] 0.23
}
horizontal m1 [expr {$n_row + 1.285}] [expr {-$ring_x}] [expr {max($ring_x, $vcmi_n_end)}] 0.23
horizontal m1 [expr {$p_row - 1.33}] $x0 $vcmi_p_end 0.23
pin VSS m1 [expr {-$ring_x - 0.115}] [row_y 1] [expr {-$ring_x + 0.115}] [expr {[row_y 1] + 1}]
pin VDD m1 [expr {$x0 + 10}] [expr {$p_row - 1.445}] [expr {$x0 + 11}] [expr {$p_row - 1.215}]

select top cell
gds write ../input_mux.gds
quit -noprompt
