load sampler

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# gencell puts a device's fixed bounding box, not its origin, at the box corner,
# so the device is moved until its cell centre, which is its origin, lands on (x, y).
proc place {generator name x y args} {
    box 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    set bounds [box values]
    set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 2.0}]
    set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 2.0}]
    move to [um [expr {$x - $width / 200.0}]] [um [expr {$y - $height / 200.0}]]
    select clear
}

# CAPACITOR ARRAY
# 5 x 5 units without the corners: Ch in the centre, the four Cs units on its
# sides and dummies around them. A unit's origin is 0.73 um east of its capm
# centre, and its bottom plate comes up to met4 in a strip on the east side.
set pitch_x 27.07
set pitch_y 24.21
set side 22.21           ;# one 1 pF unit, mim_side(C_HOLD)

set roles {
    {void  dummy dummy dummy void}
    {dummy dummy cs    dummy dummy}
    {dummy cs    ch    cs    dummy}
    {dummy dummy cs    dummy dummy}
    {void  dummy dummy dummy void}
}

set count(cs) 0
set count(dummy) 0
for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 5} {incr column} {
        set role [lindex $roles [expr {4 - $row}] $column]
        if {$role eq "void"} continue
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        if {$role eq "ch"} {
            set name ch
        } else {
            set name $role[incr count($role)]
        }
        place sky130_fd_pr__cap_mim_m3_1 $name $x $y w $side l $side
        if {$role eq "dummy"} {
            rect m4 [expr {$x + 9.8}] [expr {$y - 2}] [expr {$x + 11.9}] [expr {$y + 2}]
        }
    }
}

# DUMMY TIES
# Dummies join on met4 across the gaps. Column gap 1|2 below Ch and row gap 0|1
# under column 1 carry H, so unit (1,0) joins the rest through met2 instead.
proc tie_east {column row} {
    global pitch_x pitch_y
    set x [expr {$column * $pitch_x}]
    set y [expr {$row * $pitch_y}]
    rect m4 [expr {$x + 11.8}] [expr {$y - 2}] [expr {$x + $pitch_x - 11.2}] [expr {$y + 2}]
}

proc tie_north {column row} {
    global pitch_x pitch_y
    set x [expr {$column * $pitch_x}]
    set y [expr {$row * $pitch_y}]
    rect m4 [expr {$x - 2}] [expr {$y + 10.5}] [expr {$x + 2}] [expr {$y + $pitch_y - 10.5}]
}

foreach {column row} {0 1  0 3  1 4  2 4  3 3  3 1  2 0} {
    tie_east $column $row
}
foreach {column row} {0 1  0 2  1 3  3 3  4 1  4 2  3 0} {
    tie_north $column $row
}

# BOTTOM PLATES
# via2 lands on the met3 strip east of a unit's capm, which must keep via2 0.1 um away.
proc bottom_via {column row offset} {
    global pitch_x pitch_y
    set x [expr {$column * $pitch_x + 11.3}]
    set y [expr {$row * $pitch_y + $offset}]
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    return [list $x $y]
}

# Centre lines of the met4 gaps east of a column and north of a row
proc gap_x {column} {
    global pitch_x
    return [expr {round(100 * ($column * $pitch_x + ($pitch_x + 0.375) / 2)) / 100.0}]
}

proc gap_y {row} {
    global pitch_y
    return [expr {($row + 0.5) * $pitch_y}]
}

# IN to the four Cs units, with Cs S jogging west of Ch's own via
lassign [bottom_via 1 2 6] in_x in_y
bottom_via 3 2 6
lassign [bottom_via 2 3 -6] north_x north_y
lassign [bottom_via 2 1 6] south_x south_y
set edge [expr {4 * $pitch_x + 12.035}]
set jog [expr {2 * $pitch_x + 3.7}]
rect m2 [expr {$in_x - 0.3}] [expr {$in_y - 0.3}] $edge [expr {$in_y + 0.3}]
rect m2 [expr {$north_x - 0.3}] [expr {$in_y - 0.3}] [expr {$north_x + 0.3}] [expr {$north_y + 0.3}]
rect m2 $jog [expr {$south_y - 0.3}] [expr {$south_x + 0.3}] [expr {$south_y + 0.3}]
rect m2 $jog [expr {$south_y - 0.3}] [expr {$jog + 0.6}] [expr {$in_y + 0.3}]
pin IN m2 [expr {$edge - 1}] [expr {$in_y - 0.3}] $edge [expr {$in_y + 0.3}]

# Ch and unit (1,0) to the dummies through unit (2,0)
lassign [bottom_via 2 2 -6] ch_x ch_y
bottom_via 2 0 -6
lassign [bottom_via 1 0 -6] corner_x corner_y
set return_x [gap_x 2]
rect m2 [expr {$ch_x - 0.3}] [expr {$ch_y - 0.3}] [expr {$return_x + 0.3}] [expr {$ch_y + 0.3}]
rect m2 [expr {$return_x - 0.3}] [expr {$corner_y - 0.3}] [expr {$return_x + 0.3}] [expr {$ch_y + 0.3}]
rect m2 [expr {$corner_x - 0.3}] [expr {$corner_y - 0.3}] [expr {$return_x + 0.3}] [expr {$corner_y + 0.3}]

# X RING
# met5 over the four Cs top plates, centred on their capm, and a spur to the gates
set ring 1.0
set west [expr {$pitch_x - 0.73}]
set east [expr {3 * $pitch_x - 0.73}]
set south $pitch_y
set north [expr {3 * $pitch_y}]
rect m5 [expr {$west - $ring}] [expr {$south - $ring}] [expr {$west + $ring}] [expr {$north + $ring}]
rect m5 [expr {$east - $ring}] [expr {$south - $ring}] [expr {$east + $ring}] [expr {$north + $ring}]
rect m5 [expr {$west - $ring}] [expr {$south - $ring}] [expr {$east + $ring}] [expr {$south + $ring}]
rect m5 [expr {$west - $ring}] [expr {$north - $ring}] [expr {$east + $ring}] [expr {$north + $ring}]
set centre_x [expr {2 * $pitch_x - 0.73}]
set centre_y [expr {2 * $pitch_y}]
foreach x [list $west $east] {
    rect via4 [expr {$x - 0.59}] [expr {$centre_y - 9.9}] [expr {$x + 0.59}] [expr {$centre_y + 9.9}]
}
foreach y [list $south $north] {
    rect via4 [expr {$centre_x - 9.9}] [expr {$y - 0.59}] [expr {$centre_x + 9.9}] [expr {$y + 0.59}]
}
rect m5 [expr {$west - $ring}] -2.3 [expr {$west + $ring}] [expr {$south - $ring}]
rect m5 11.0 -2.3 [expr {$west + $ring}] -0.3

# H
# From Ch's south-west corner down column gap 1|2, then west along row gap 0|1
# between dummies, so it passes no IN plate and only the edge of one Cs unit.
# The run down the gap keeps to the dummy side, away from the Cs plate.
set down [expr {[gap_x 1] - 1.0}]
set across [gap_y 0]
set corner [expr {2 * $pitch_y - 10.91}]
rect m4 [expr {$down - 0.3}] $corner [expr {2 * $pitch_x - 11.14}] [expr {$corner + 1.5}]
rect m4 [expr {$down - 0.3}] [expr {$across - 0.3}] [expr {$down + 0.3}] [expr {$corner + 1.5}]
rect m4 8.2 [expr {$across - 0.3}] [expr {$down + 0.3}] [expr {$across + 0.3}]
rect m4 8.2 -3.7 8.8 [expr {$across + 0.3}]
pin H m4 8.2 5.0 8.8 6.0

# TRANSMISSION GATES
# In the empty corner south-west of the array. S and D pads drop on met1 to
# met2 buses below the row, gates rise on met1 to their pins.
set row_y 2.0
set bus(X) -1.6
set bus(VCMH) -2.6
set bus(H) -3.6

# via1 with met1 0.085 um around its cut on every side, which via.5a needs on two adjacent sides
proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc drop {x top net} {
    global bus
    set y $bus($net)
    rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $top
    via1 $x $y
}

# name, generator, w, l, x, pad and guard stripe offsets, pad bottom, gate pad top, nets left and right, gate
foreach {name generator width length x pad stripe bottom gate left right control} {
    clampp pfet_01v8_lvt 3   0.35 -6 0.32 0.89 -1.68  1.755 VCMH X    CLAMP_B
    holdp  pfet_01v8_lvt 1.5 0.35 -2 0.32 0.89 -0.93  1.005 X    H    HOLD_B
    holdn  nfet_01v8_lvt 0.75 0.15 2 0.22 0.79 -0.53  0.61  H    X    HOLD
    clampn nfet_01v8_lvt 3   0.15  6 0.22 0.79 -1.655 1.735 X    VCMH CLAMP
} {
    place sky130_fd_pr__$generator $name $x $row_y w $width l $length guard 1 \
        topc 1 botc 0 viagl 100 viagr 100
    drop [expr {$x - $pad}] [expr {$row_y + $bottom + 0.1}] $left
    drop [expr {$x + $pad}] [expr {$row_y + $bottom + 0.1}] $right
    rect m1 [expr {$x - 0.145}] [expr {$row_y + $gate - 0.1}] [expr {$x + 0.145}] 7.5
    pin $control m1 [expr {$x - 0.145}] 6.5 [expr {$x + 0.145}] 7.5
    foreach side {-1 1} {
        via1 [expr {$x + $side * $stripe}] $row_y
    }
}

rect m2 -5.9 [expr {$bus(X) - 0.2}] 10.3 [expr {$bus(X) + 0.2}]
rect m2 -1.9 [expr {$bus(H) - 0.2}] 8.8 [expr {$bus(H) + 0.2}]
rect m2 -11.5 [expr {$bus(VCMH) - 0.2}] 6.45 [expr {$bus(VCMH) + 0.2}]
pin VCMH m2 -11.5 [expr {$bus(VCMH) - 0.2}] -10.5 [expr {$bus(VCMH) + 0.2}]

# H down to its bus
rect m3 8.2 -3.9 8.8 -2.5
rect via3 8.3 -3.0 8.7 -2.6
rect via2 8.3 -3.8 8.7 -3.4

# X from the spur to its bus
rect m3 9.8 -1.9 11.2 -1.3
rect via2 9.9 -1.8 10.3 -1.4
rect via3 10.7 -1.8 11.1 -1.4
rect m4 10.6 -2.1 12.6 -0.5
rect via4 11.3 -1.89 12.48 -0.71

# SUPPLIES
# VDD on the p guard rings, VSS on the n guard rings and over to unit (1,0)
rect m2 -11.5 [expr {$row_y - 0.2}] -0.98 [expr {$row_y + 0.2}]
pin VDD m2 -11.5 [expr {$row_y - 0.2}] -10.5 [expr {$row_y + 0.2}]
rect m2 1.08 [expr {$row_y - 0.2}] 11.5 [expr {$row_y + 0.2}]
rect m3 10.9 [expr {$row_y - 0.3}] 12.3 [expr {$row_y + 0.3}]
rect via2 11.0 [expr {$row_y - 0.2}] 11.4 [expr {$row_y + 0.2}]
rect via3 11.8 [expr {$row_y - 0.2}] 12.2 [expr {$row_y + 0.2}]
rect m4 11.7 [expr {$row_y - 0.6}] [expr {$pitch_x - 11.07}] [expr {$row_y + 0.6}]
pin VSS m2 9.5 [expr {$row_y - 0.2}] 10.5 [expr {$row_y + 0.2}]

select top cell
gds write ../sampler.gds
quit -noprompt
