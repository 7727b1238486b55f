source [file join [file dirname [info script]] common.tcl]

load sampler

proc tag {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# The block draws its own via1 and via2 in place of the shared ones. via1 has met1 0.085 um
# around its cut on every side, which via.5a needs on two adjacent sides. via2 is the cut alone.
proc via1 {x y} {
    square m1 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square via2 $x $y 0.4
}

# CAPACITOR ARRAY
# Five columns of three rows in a ring of dummies, mirrored about the centre column,
# which the two sides do not use. Every group has its centroid on the centre unit:
# each Cs group is a pair of opposite corners (-2, 1) and (2, -1), and each Ch group
# has one unit in every row, at column -1 twice and at column 2 once (or mirrored),
# so linear gradients in x and y cancel within every group.
# Units on the left are flipped, so that on both sides the bottom plate's metal 4
# strip faces outwards and the top plate's contact strip faces the centre.
set pitch_x 25.5
set pitch_y 24.5
set ring_y 25.3          ;# core row to ring row, for two tracks in the gaps next to the ring
set side 22.21           ;# one 1 pF unit, mim_side(C_UNIT)

set roles {
    {void  dummy dummy dummy dummy dummy void}
    {dummy csp1  chp1  dummy chn1  csn1  dummy}
    {dummy chn3  dummy dummy dummy chp3  dummy}
    {dummy csn2  chp2  dummy chn2  csp2  dummy}
    {void  dummy dummy dummy dummy dummy void}
}

proc column_x {column} {
    global pitch_x
    return [expr {$column * $pitch_x}]
}

proc row_y {row} {
    global pitch_y ring_y
    if {abs($row) == 2} {
        return [expr {$row / 2 * ($pitch_y + $ring_y)}]
    }
    return [expr {$row * $pitch_y}]
}

# x of a point on the bottom plate's metal 3 strip, offset from the unit centre
proc plate_x {column row offset} {
    global flipped
    if {$flipped($column,$row)} {
        return [expr {[column_x $column] - $offset}]
    }
    return [expr {[column_x $column] + $offset}]
}

set count(dummy) 0
for {set row 2} {$row >= -2} {incr row -1} {
    for {set column -3} {$column <= 3} {incr column} {
        set role [lindex $roles [expr {2 - $row}] [expr {$column + 3}]]
        if {$role eq "void"} continue
        set flipped($column,$row) [expr {$column < 0}]
        if {$role eq "dummy"} {
            set name dummy[incr count(dummy)]
            # the two dummies beside the centre turn their bottom plates inwards for the VSS link
            if {$row == 0 && abs($column) == 1} {
                set flipped($column,$row) [expr {$column > 0}]
            }
        } else {
            set name $role
        }
        set x [column_x $column]
        set y [row_y $row]
        # The top plate's contact is a 0.665 um metal 4 strip along one edge (ccov +3), not
        # metal 4 over the whole plate. Magic adds metal 4 over metal 3 as wiring capacitance
        # beside the MIM model, which already holds it: 44 fF a unit with full metal 4, 3.3 fF
        # with the strip.
        place sky130_fd_pr__cap_mim_m3_1 $name $x $y $flipped($column,$row) \
            w $side l $side ccov +3
        # The centre column gets a VSS strip on its west edge that mirrors the bottom
        # plate's strip on its east edge, so both H trunks pass the same metal.
        if {$column == 0} {
            rect m4 [expr {$x - 12.015}] [expr {$y - 11.245}] [expr {$x - 11.535}] [expr {$y + 11.245}]
        }
    }
}

# DUMMY TIES
# The ring joins on metal 4 along its rows and columns. The ring row below the core is
# cut where the H trunks pass.
set west [column_x -3]
set east [column_x 3]
set top [row_y 2]
set bottom [row_y -2]
set trunk 12.75          ;# H trunks at x = -trunk (HP) and +trunk (HN)

rect m4 [expr {$west - 0.5}] [expr {$top - 0.8}] [expr {$east + 0.5}] [expr {$top + 0.8}]
rect m4 [expr {$west - 0.5}] [expr {$bottom - 0.8}] [expr {-$trunk - 0.55}] [expr {$bottom + 0.8}]
rect m4 [expr {-$trunk + 0.65}] [expr {$bottom - 0.8}] [expr {$trunk - 0.65}] [expr {$bottom + 0.8}]
rect m4 [expr {$trunk + 0.55}] [expr {$bottom - 0.8}] [expr {$east + 0.5}] [expr {$bottom + 0.8}]
foreach x [list $west $east] {
    rect m4 [expr {$x - 0.5}] [expr {$bottom - 0.8}] [expr {$x + 0.5}] [expr {$top + 0.8}]
    for {set row -1} {$row <= 1} {incr row} {
        set y [row_y $row]
        rect m4 [expr {$x - 12.015}] [expr {$y - 0.3}] [expr {$x + 12.015}] [expr {$y + 0.3}]
    }
}

# Centre column bars, for the VSS spine above them
for {set row -1} {$row <= 1} {incr row} {
    set y [row_y $row]
    rect m4 [expr {-$trunk + 0.65}] [expr {$y - 0.8}] [expr {$trunk - 0.65}] [expr {$y + 0.8}]
}

# The dummies beside the centre are boxed in by the H trunks and the crossings, so they
# join the centre unit's bottom plate on metal 2 below the trunks.
foreach column {-1 1} {
    set x [column_x $column]
    rect m4 [expr {$x - 12.015}] -0.3 [expr {$x + 12.015}] 0.3
    via2 [plate_x $column 0 11.3] 6.0
}
via2 [plate_x 0 0 11.3] 6.0
rect m2 [expr {[plate_x -1 0 11.3] - 0.2}] 5.8 [expr {[plate_x 1 0 11.3] + 0.2}] 6.2

# BOTTOM PLATES
# Metal 1 lanes run across under the plates, which shield them from the top plates,
# and metal 2 drops from each unit's strip. P lanes leave on the west, N lanes on the east.
set edge [expr {$east + 13.0}]
set lane(CHP) 2.0
set lane(CHN) -2.0
set lane(INP) [expr {-$pitch_y + 2.0}]
set lane(INN) [expr {-$pitch_y - 2.0}]

# a unit on its lane: via2 in the strip and via1 on the lane beneath it
proc plate_tap {column row net} {
    global lane
    set x [plate_x $column $row 11.3]
    set y $lane($net)
    via2 $x [expr {$y + 0.55}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.75}]
    via1 $x $y
}

# units off their lane: a metal 2 line down the strip, 0.6 um inside the tap column
proc plate_line {column rows net low} {
    global lane
    set x [plate_x $column [lindex $rows 0] 10.7]
    set high [row_y [lindex $rows 0]]
    foreach row $rows {
        via2 $x [row_y $row]
        set high [expr {max($high, [row_y $row])}]
    }
    rect m2 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    via1 $x $lane($net)
}

foreach {net from to} [list \
    CHP [expr {-$edge}] [expr {[plate_x 2 0 11.3] + 0.2}] \
    INP [expr {-$edge}] [expr {[plate_x 2 -1 11.3] + 0.2}] \
    CHN [expr {[plate_x -2 0 11.3] - 0.2}] $edge \
    INN [expr {[plate_x -2 -1 11.3] - 0.2}] $edge] {
    rect m1 $from [expr {$lane($net) - 0.2}] $to [expr {$lane($net) + 0.2}]
}

plate_tap -2 0 CHN
plate_tap 2 0 CHP
plate_tap -2 -1 INN
plate_tap 2 -1 INP
# Every line runs down across both Cs lanes, so the two sides carry equal metal.
plate_line -2 {1} INP $lane(INN)
plate_line 2 {1} INN $lane(INN)
plate_line -1 {1 -1} CHP $lane(INN)
plate_line 1 {1 -1} CHN $lane(INN)

foreach {net x} [list INP [expr {-$edge}] CHP [expr {-$edge}] INN [expr {$edge - 1}] CHN [expr {$edge - 1}]] {
    pin $net m1 $x [expr {$lane($net) - 0.2}] [expr {$x + 1}] [expr {$lane($net) + 0.2}]
}

# GATE ROWS
# P gates west of the centre, N gates east, the N row the mirror of the P row.
# Source and drain pads rise on metal 1 to the X, VCMH and H buses above the row,
# with VCMH between X and H, and the gates drop to their control buses below.
set gate_row -69.2
set bus(X) -66.0
set bus(VCMH) -65.0
set bus(H) -64.0
set bus(CLAMP) -72.0
set bus(HOLD) -73.0
set bus(HOLD_B) -74.0
set bus(CLAMP_B) -75.0
set bus(VDD) -76.0

proc rise {x bottom net} {
    global bus
    rect m1 [expr {$x - 0.115}] $bottom [expr {$x + 0.115}] $bus($net)
    via1 $x $bus($net)
}

proc drop {x top net} {
    global bus
    rect m1 [expr {$x - 0.145}] $bus($net) [expr {$x + 0.145}] $top
    via1 $x $bus($net)
}

# name, generator, w, l, x, pad and guard stripe offsets, gate pad top, buses left and right, gate
foreach {name generator width length x pad stripe gate left right control} {
    clamppp pfet_01v8_lvt 3    0.35 -15 0.32 0.89 -1.525 VCMH X    CLAMP_B
    holdpp  pfet_01v8_lvt 1.5  0.35 -11 0.32 0.89 -0.775 X    H    HOLD_B
    holdpn  nfet_01v8_lvt 0.75 0.15  -7 0.22 0.79 -0.38  H    X    HOLD
    clamppn nfet_01v8_lvt 3    0.15  -3 0.22 0.79 -1.505 X    VCMH CLAMP
    clampnn nfet_01v8_lvt 3    0.15   3 0.22 0.79 -1.505 VCMH X    CLAMP
    holdnn  nfet_01v8_lvt 0.75 0.15   7 0.22 0.79 -0.38  X    H    HOLD
    holdnp  pfet_01v8_lvt 1.5  0.35  11 0.32 0.89 -0.775 H    X    HOLD_B
    clampnp pfet_01v8_lvt 3    0.35  15 0.32 0.89 -1.525 X    VCMH CLAMP_B
} {
    place sky130_fd_pr__$generator $name $x $gate_row 0 w $width l $length guard 1 \
        topc 0 botc 1 viagl 100 viagr 100
    foreach offset [list -$pad $pad] net [list $left $right] {
        rise [expr {$x + $offset}] $gate_row $net
    }
    drop $x [expr {$gate_row + $gate}] $control
    foreach offset [list -$stripe $stripe] {
        if {[string match pfet* $generator]} {
            rect m1 [expr {$x + $offset - 0.115}] $bus(VDD) [expr {$x + $offset + 0.115}] $gate_row
            via1 [expr {$x + $offset}] $bus(VDD)
        } else {
            via1 [expr {$x + $offset}] $gate_row
        }
    }
}

# Buses. X and H are per side, VCMH and the controls are shared.
rect m2 -14.84 [expr {$bus(X) - 0.2}] -3.0 [expr {$bus(X) + 0.2}]
rect m2 3.0 [expr {$bus(X) - 0.2}] 14.84 [expr {$bus(X) + 0.2}]
rect m2 [expr {-$trunk - 0.2}] [expr {$bus(H) - 0.2}] -7.06 [expr {$bus(H) + 0.2}]
rect m2 7.06 [expr {$bus(H) - 0.2}] [expr {$trunk + 0.2}] [expr {$bus(H) + 0.2}]
foreach {net reach} {VCMH 15.48 CLAMP 3.16 HOLD 7.16 HOLD_B 11.16 CLAMP_B 15.16 VDD 16.05} {
    rect m2 -$reach [expr {$bus($net) - 0.2}] $reach [expr {$bus($net) + 0.2}]
    pin $net m2 -0.3 [expr {$bus($net) - 0.2}] 0.3 [expr {$bus($net) + 0.2}]
}
rect m2 -7.95 [expr {$gate_row - 0.2}] 7.95 [expr {$gate_row + 0.2}]
pin VSS m2 -0.3 [expr {$gate_row - 0.2}] 0.3 [expr {$gate_row + 0.2}]
pin HP m2 -10.2 [expr {$bus(H) - 0.2}] -9.6 [expr {$bus(H) + 0.2}]
pin HN m2 9.6 [expr {$bus(H) - 0.2}] 10.2 [expr {$bus(H) + 0.2}]
tag XP m2 -10.2 [expr {$bus(X) - 0.2}] -9.6 [expr {$bus(X) + 0.2}]
tag XN m2 9.6 [expr {$bus(X) - 0.2}] 10.2 [expr {$bus(X) + 0.2}]

# MIRRORED ROUTES
# Each route is drawn once west of the centre; sx = -1 mirrors it east and sy = -1 flips
# it about the centre row.
proc shape {layer sx sy x1 y1 x2 y2} {
    set xa [expr {$sx * $x1}]
    set xb [expr {$sx * $x2}]
    set ya [expr {$sy * $y1}]
    set yb [expr {$sy * $y2}]
    rect $layer [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]
}

# metal 5 bridge over a metal 4 trunk at x, for a track through pads centred on y
proc hop {x y} {
    via4 [expr {$x - 1.14}] $y
    via4 [expr {$x + 1.14}] $y
    rect m5 [expr {$x - 1.94}] [expr {$y - 0.8}] [expr {$x + 1.94}] [expr {$y + 0.8}]
}

set strip_west [expr {[column_x -2] + 10.975}]   ;# top plate strips of the units at column -2
set strip_east [expr {[column_x -2] + 11.64}]
set gap_centre [expr {$pitch_y / 2.0}]
set ring_low [expr {$pitch_y + 11.545}]          ;# the gaps next to the ring, clear of the strips
set ring_high [expr {$pitch_y + $ring_y - 11.545}]
set track 6.4            ;# X risers at x = -track (XP) and +track (XN), 4.8 um clear of the VSS spine

# H
# Each Ch group meets in a metal 4 trunk in the gap beside the centre column, next to
# its own plates' strips and VSS. The unit at column 2 crosses in the row gap on its
# side of the centre row and hops over the other side's trunk on metal 5.
set x [expr {-$trunk}]
foreach sx {1 -1} {
    shape m4 $sx 1 [expr {$x - 0.25}] [expr {$bus(H) + 0.45}] [expr {$x + 0.25}] [expr {$pitch_y + 0.25}]
    foreach sy {1 -1} {
        shape m4 $sx $sy [expr {[column_x -1] + 10.975}] [expr {$pitch_y - 0.25}] [expr {$x + 0.25}] [expr {$pitch_y + 0.25}]
    }
    square via3 [expr {$sx * $x}] [expr {$bus(H) + 0.7}] 0.4
    shape m3 $sx 1 [expr {$x - 0.3}] [expr {$bus(H) - 0.3}] [expr {$x + 0.3}] [expr {$bus(H) + 1.0}]
    via2 [expr {$sx * $x}] $bus(H)

    # HN from column -2 on the west, HP from column 2 on the east
    set sy $sx
    shape m4 $sx $sy $strip_west 10.8 $strip_east [expr {$gap_centre + 0.25}]
    shape m4 $sx $sy $strip_west [expr {$gap_centre - 0.25}] [expr {$x - 0.55}] [expr {$gap_centre + 0.25}]
    hop [expr {$sx * $x}] [expr {$sy * $gap_centre}]
    shape m4 $sx $sy [expr {$x + 0.55}] [expr {$gap_centre - 0.25}] [expr {$trunk + 0.25}] [expr {$gap_centre + 0.25}]
}

# X
# The Cs units in the top corners reach their risers through the gap under the top ring row.
# Those in the bottom corners cross the centre in the gap above the bottom ring row on two
# tracks, XN (from the west) above XP; elsewhere both keep to the track next to the ring,
# away from the Ch plates, and hop over the trunks.
foreach sx {1 -1} {
    shape m4 $sx 1 $strip_west [expr {$pitch_y + 10.8}] $strip_east $ring_high
    shape m4 $sx 1 $strip_west [expr {$ring_high - 0.5}] [expr {-$track + 0.59}] $ring_high
    via4 [expr {-$sx * $track}] [expr {$ring_high - 0.59}]
    shape m5 $sx 1 [expr {-$track - 0.8}] [expr {$bus(X) + 0.9}] [expr {-$track + 0.8}] [expr {$ring_high + 0.21}]

    shape m4 $sx -1 $strip_west [expr {$pitch_y + 10.8}] $strip_east $ring_high
    shape m4 $sx -1 $strip_west $ring_high [expr {-$trunk - 0.55}] [expr {$ring_high - 0.5}]
    hop [expr {-$sx * $trunk}] [expr {-$ring_high + 0.59}]
}
set crossing [expr {-$ring_low - 0.12}]         ;# XN over the centre, placed so that XN and XP see equal VSS
set jog [expr {-$track - 1.4}]
rect m4 [expr {-$trunk + 0.55}] [expr {-$ring_high}] [expr {$jog + 0.25}] [expr {-$ring_high + 0.5}]
rect m4 [expr {$jog - 0.25}] [expr {-$ring_high}] [expr {$jog + 0.25}] $crossing
rect m4 [expr {$jog - 0.25}] [expr {$crossing - 0.5}] [expr {$track + 0.59}] $crossing
via4 $track [expr {$crossing - 0.59}]
rect m4 [expr {-$track - 0.59}] [expr {-$ring_high}] [expr {$trunk - 0.55}] [expr {-$ring_high + 0.5}]
via4 [expr {-$track}] [expr {-$ring_high + 0.59}]

# down to the X buses, via2 set inwards from the hold NMOS's riser
foreach sx {1 -1} {
    set x [expr {-$sx * $track}]
    set landing [expr {-$sx * ($track - 0.6)}]
    via4 $x [expr {$bus(X) + 1.7}]
    rect m4 [expr {$x - 0.59}] [expr {$bus(X) + 0.45}] [expr {$x + 0.59}] [expr {$bus(X) + 1.7}]
    square via3 $x [expr {$bus(X) + 0.7}] 0.4
    rect m3 [expr {min($x, $landing) - 0.3}] [expr {$bus(X) - 0.3}] [expr {max($x, $landing) + 0.3}] [expr {$bus(X) + 1.0}]
    via2 $landing $bus(X)
}

# VSS SPINE
# Metal 5 down the centre column between the X risers, on every centre unit and the ring,
# and down to the nfets' guard rings.
rect m5 -0.8 [expr {$gate_row + 0.9}] 0.8 [expr {$top + 0.8}]
for {set row -2} {$row <= 2} {incr row} {
    via4 0 [row_y $row]
}
via4 0 [expr {$gate_row + 1.7}]
rect m4 -0.59 [expr {$gate_row + 0.45}] 0.59 [expr {$gate_row + 1.7}]
square via3 0 [expr {$gate_row + 0.7}] 0.4
rect m3 -0.3 [expr {$gate_row - 0.3}] 0.3 [expr {$gate_row + 1.0}]
via2 0 $gate_row

select top cell
gds write ../sampler.gds
quit -noprompt
