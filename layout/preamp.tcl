source [file join [file dirname [info script]] common.tcl]

drc off
cellname rename (UNNAMED) preamp
box 0 0 0 0

# HELPERS
# Coordinates are in um, with the block mirrored about x = 0: the P side's nets leave on the
# east and the N side's on the west. Metal 2 runs across, metal 3 runs up.

# Stripe k of a device of NF fingers at pitch P, counted from its west end, or from its east end
# when the device is flipped.
proc stripe {cx nf pitch k {flip 0}} {
    set offset [expr {($k - $nf / 2.0) * $pitch}]
    return [expr {$flip ? $cx - $offset : $cx + $offset}]
}

# gate strap of a unit up to metal 2 above the row (A) or below it (B)
proc gate_riser {cx y kind} {
    set sign [expr {$kind eq "A" ? 1 : -1}]
    vertical m1 $cx [expr {$y + $sign * 2.8}] [expr {$y + $sign * 3.6}] 0.26
    via1 $cx [expr {$y + $sign * 3.6}]
}

# metal 1 straps over the gate contacts at both ends of a device, REACH above and below its centre
proc straps {cx y nf pitch length reach} {
    set half [expr {($nf - 1) / 2.0 * $pitch + ($length - 0.04) / 2.0}]
    rect m1 [expr {$cx - $half}] [expr {$y + $reach + 0.16}] [expr {$cx + $half}] [expr {$y + $reach + 0.39}]
    rect m1 [expr {$cx - $half}] [expr {$y - $reach - 0.39}] [expr {$cx + $half}] [expr {$y - $reach - 0.16}]
}

# COLUMNS AND TRUNKS
set mid_x 87.5              ;# midn on the west, midp on the east
set side_x 88.7             ;# INP then OUTN on the west, INN then OUTP on the east
set vss_x 89.9
set vdd_x 91.1
set top_y 161.0
foreach sign {-1 1} {
    vertical m3 [expr {$sign * $vss_x}] -2.5 $top_y 0.8
    vertical m3 [expr {$sign * $vdd_x}] -2.5 $top_y 0.8
}

# TAIL ARRAY
# One row of 26 fingers on one diffusion: two dummy fingers at each end, then drain stripes
# for tail2, tail1 and the bleed reference in a pattern centred on the bleed stripe.
set pitch 2.29
place sky130_fd_pr__nfet_01v8 xtail 0 0 0 w 2 l 2 nf 26 guard 0
set drains {tail2 tail1 tail2 tail1 tail2 bleed tail2 tail1 tail2 tail1 tail2}
set track(tail1) 2.2
set track(tail2) 3.0
for {set k 0} {$k <= 26} {incr k} {
    set x [stripe 0 26 $pitch $k]
    if {$k >= 3 && $k <= 23 && $k % 2 == 1} {
        set net [lindex $drains [expr {($k - 3) / 2}]]
        stack $x 0.5 1 3
        if {$net eq "bleed"} continue
        vertical m3 $x 0.5 $track($net)
        via2 $x $track($net)
    } else {
        via1 $x -0.5
    }
}
horizontal m2 -0.5 -$vss_x $vss_x 0.4
horizontal m2 $track(tail1) [stripe 0 26 $pitch 5] [stripe 0 26 $pitch 21] 0.4
horizontal m2 $track(tail2) [stripe 0 26 $pitch 3] [stripe 0 26 $pitch 23] 0.4
foreach sign {-1 1} {
    via2 [expr {$sign * $vss_x}] -0.5
}

# gates: the active fingers on one strap, the dummies' on their outer stripes
rect m1 -25.025 1.16 25.025 1.39
foreach sign {-1 1} {
    rect m1 [expr {$sign * 29.885}] 0.9 [expr {$sign * 29.45}] 1.39
    rect m1 [expr {$sign * 29.605}] 1.16 [expr {$sign * 25.355}] 1.39
}

# substrate tap under the row
set tap_y -2.0
rect psd -30.22 [expr {$tap_y - 0.085}] 30.22 [expr {$tap_y + 0.085}]
rect li -30.18 [expr {$tap_y - 0.085}] 30.18 [expr {$tap_y + 0.085}]
rect psc -30.1 [expr {$tap_y - 0.085}] 30.1 [expr {$tap_y + 0.085}]
rect m1 -30.16 [expr {$tap_y - 0.115}] 30.16 [expr {$tap_y + 0.115}]
rect mcon -30.1 [expr {$tap_y - 0.085}] 30.1 [expr {$tap_y + 0.085}]
foreach sign {-1 1} {
    set x [expr {$sign * 29.77}]
    via1 $x $tap_y
    vertical m2 $x $tap_y -0.5 0.26
}

# rising lines from the tail
set tail1_x 2.29
set tail2_x -2.175
via2 $tail1_x $track(tail1)
via2 $tail2_x $track(tail2)

# INPUT PAIR
# Three rows of four 14-finger units, A = xinp and B = xinn, in ABBA / BAAB / ABBA, so both
# devices have their centroid on the array centre. A two-finger dummy closes each row.
# In every row the drain tracks lie either side of the tail1 track, A gates take INP from
# the track above the row and B gates INN from the track below.
set rows {10.0 18.4 26.8}
set patterns {{A B B A} {B A A B} {A B B A}}
set units {-50.25 -16.75 16.75 50.25}
set edge 66.3
foreach y $rows pattern $patterns row {0 1 2} {
    foreach cx $units kind $pattern {
        set name [expr {$kind eq "A" ? "xinp" : "xinn"}]
        set name ${name}_[incr count($name)]
        place sky130_fd_pr__nfet_01v8 $name $cx $y 0 w 5 l 2 nf 14 guard 0
        straps $cx $y 14 $pitch 2 2.5
        for {set k 0} {$k <= 14} {incr k} {
            set x [stripe $cx 14 $pitch $k]
            if {$k % 2 == 0} {
                via1 $x $y
            } elseif {$kind eq "A"} {
                via1 $x [expr {$y + 1.6}]
            } else {
                via1 $x [expr {$y - 1.6}]
            }
        }
        gate_riser $cx $y $kind
    }
    foreach sign {-1 1} {
        place sky130_fd_pr__nfet_01v8 xdummy_in[expr {$row * 2 + ($sign + 3) / 2}] [expr {$sign * 70.01}] $y 0 w 5 l 2 nf 2 guard 0
        rect m1 [expr {$sign * 67.605}] [expr {$y - 2.89}] [expr {$sign * 74.1}] [expr {$y + 2.89}]
        via1 [expr {$sign * 74.0}] $y
        horizontal m2 $y [expr {$sign * 74.0}] [expr {$sign * $vss_x}] 0.4
        via2 [expr {$sign * $vss_x}] $y
    }
    horizontal m2 $y -$edge $edge 0.4
    horizontal m2 [expr {$y + 1.6}] -$mid_x $edge 0.4
    horizontal m2 [expr {$y - 1.6}] -$edge $mid_x 0.4
    horizontal m2 [expr {$y + 3.6}] -$side_x $edge 0.4
    horizontal m2 [expr {$y - 3.6}] -$edge $side_x 0.4
    via2 $tail1_x $y
    via2 -$mid_x [expr {$y + 1.6}]
    via2 $mid_x [expr {$y - 1.6}]
    via2 -$side_x [expr {$y + 3.6}]
    via2 $side_x [expr {$y - 3.6}]
}
ring p -74.0 5.2 74.0 31.6
vertical m3 $tail1_x $track(tail1) [lindex $rows 2]
vertical m3 -$side_x 13.6 30.4
vertical m3 $side_x 6.4 23.2

# SECOND STAGE
# Four 12-finger units, A = xoutp (OUTP, gate midn, source srcp) outside and B = xoutn inside,
# with a dummy at each end.
set stage_y 47.0
set stage_pitch 1.29
set inner 33.3
foreach cx {-25.38 -8.46 8.46 25.38} kind {A B B A} index {1 1 2 2} {
    set name [expr {$kind eq "A" ? "xoutp" : "xoutn"}]_$index
    place sky130_fd_pr__nfet_01v8 $name $cx $stage_y 0 w 5 l 1 nf 12 guard 0
    straps $cx $stage_y 12 $stage_pitch 1 2.5
    for {set k 0} {$k <= 12} {incr k} {
        set x [stripe $cx 12 $stage_pitch $k]
        set offset [expr {$k % 2 == 0 ? 0.6 : 1.8}]
        via1 $x [expr {$kind eq "A" ? $stage_y + $offset : $stage_y - $offset}]
    }
    gate_riser $cx $stage_y $kind
}
foreach sign {-1 1} index {1 2} {
    place sky130_fd_pr__nfet_01v8 xdummy_out$index [expr {$sign * 35.85}] $stage_y 0 w 5 l 1 nf 2 guard 0
    rect m1 [expr {$sign * 34.445}] [expr {$stage_y - 2.89}] [expr {$sign * 38.3}] [expr {$stage_y + 2.89}]
    via1 [expr {$sign * 38.2}] $stage_y
    horizontal m2 $stage_y [expr {$sign * 38.2}] [expr {$sign * $vss_x}] 0.4
    via2 [expr {$sign * $vss_x}] $stage_y
}
ring p -38.2 42.2 38.2 51.8
horizontal m2 [expr {$stage_y + 1.8}] -$inner $side_x 0.4
horizontal m2 [expr {$stage_y + 0.6}] -$inner $inner 0.4
horizontal m2 [expr {$stage_y - 0.6}] -$inner $inner 0.4
horizontal m2 [expr {$stage_y - 1.8}] -$side_x $inner 0.4
horizontal m2 [expr {$stage_y + 3.6}] -$mid_x $inner 0.4
horizontal m2 [expr {$stage_y - 3.6}] -$inner $mid_x 0.4
via2 $side_x [expr {$stage_y + 1.8}]
via2 -$side_x [expr {$stage_y - 1.8}]
via2 -$mid_x [expr {$stage_y + 3.6}]
via2 $mid_x [expr {$stage_y - 3.6}]

# BLEED MIRROR
# Each side of the second stage holds half of the diode beside its output's bleed source, in its
# own well, so that both outputs see the same mirror. Sources and the wells go up to VDD at
# y = 54, gates and the diode drains down to the bleed line at y = 40.
set bleed_y 40.0
set supply_y 54.0
foreach sign {-1 1} index {1 2} {
    set flip [expr {$sign < 0}]
    set diode_x [expr {$sign * 42.94}]
    set source_x [expr {$sign * 48.9}]
    set output_y [expr {$sign < 0 ? $stage_y - 1.8 : $stage_y + 1.8}]
    place sky130_fd_pr__pfet_01v8 xbdiode_$index $diode_x $stage_y $flip w 20 l 1 nf 2 guard 0
    place sky130_fd_pr__pfet_01v8 [expr {$sign < 0 ? "xbleedn" : "xbleedp"}] $source_x $stage_y $flip w 20 l 1 nf 5 guard 0
    straps $diode_x $stage_y 2 $stage_pitch 1 10.0
    straps $source_x $stage_y 5 $stage_pitch 1 10.0
    for {set k 0} {$k <= 2} {incr k} {
        set x [stripe $diode_x 2 $stage_pitch $k $flip]
        via1 $x [expr {$k == 1 ? $bleed_y : $supply_y}]
    }
    for {set k 0} {$k <= 5} {incr k} {
        set x [stripe $source_x 5 $stage_pitch $k $flip]
        via1 $x [expr {$k % 2 == 1 ? $output_y : $supply_y}]
    }
    foreach x [list [expr {$diode_x - $sign * 0.645}] $source_x] {
        via1 $x [expr {$stage_y - 10.275}]
        vertical m2 $x [expr {$stage_y - 10.275}] $bleed_y 0.26
    }
    set well_west [expr {$sign < 0 ? -53.4 : 40.4}]
    set well_east [expr {$sign < 0 ? -40.4 : 53.4}]
    ring n $well_west 35.4 $well_east 58.6
    rect nwell [expr {$well_west - 0.5}] 34.9 [expr {$well_east + 0.5}] 59.1
    via1 $well_west $supply_y
    via1 $well_east $supply_y
}
horizontal m2 $bleed_y -48.9 48.9 0.4
via2 0 $bleed_y
vertical m3 0 0.5 $bleed_y
horizontal m2 $supply_y -$vdd_x $vdd_x 0.4
foreach sign {-1 1} {
    via2 [expr {$sign * $vdd_x}] $supply_y
}

# LOAD AND DEGENERATION RESISTORS
# One row of res_high_po serpentines, 2.85 um wide, with every terminal at the bottom. Each load
# is two serpentines in series, one on each side of the centre, in the order
# dummy L2p L2n L1p L1n Dp | Dn L1n L1p L2n L2p dummy, so that each load has its centroid on
# the centre.
# Lengths are set for the extracted resistance. Magic takes 1.17 um off a serpentine for a bend
# at the top and 3.57 um for one at the bottom, and the kit's heads are worth 1.256 um of body
# a pair, so a load in two pieces has each piece 1.256 um short of half its length.
proc segment_length {length pieces segments} {
    set piece [expr {($length + 1.256) / $pieces - 1.256}]
    set bends [expr {$segments / 2 * 1.17 + ($segments / 2 - 1) * 3.57}]
    return [format %.2f [expr {($piece + $bends) / $segments}]]
}
set load1 [segment_length 503.08 2 4]
set load2 [segment_length 649.81 2 6]
set degeneration [segment_length 107.41 1 2]
set resistor_y 67.5
set resistor_gap 1.5
set resistors [subst {
    {dummy1  2 55.0          VSS    VSS}
    {xload2p 6 $load2        VDD    link2p}
    {xload2n 6 $load2        OUTN   link2n}
    {xload1p 4 $load1        VDD    link1p}
    {xload1n 4 $load1        midn   link1n}
    {xdegenp 2 $degeneration srcp   tail2}
    {xdegenn 2 $degeneration tail2  srcn}
    {xload1n 4 $load1        link1n VDD}
    {xload1p 4 $load1        link1p midp}
    {xload2n 6 $load2        link2n VDD}
    {xload2p 6 $load2        link2p OUTP}
    {dummy2  2 55.0          VSS    VSS}
}]
set row_width [expr {-$resistor_gap}]
foreach unit $resistors {
    set row_width [expr {$row_width + [lindex $unit 1] * 3.33 - 0.48 + $resistor_gap}]
}
set resistor_track(VDD) 66.5
set resistor_track(link2p) 65.7
set resistor_track(link2n) 64.9
set resistor_track(link1p) 64.1
set resistor_track(link1n) 63.3
set resistor_track(midn) 62.5
set resistor_track(midp) 62.5
set resistor_track(OUTN) 61.7
set resistor_track(OUTP) 61.7
set resistor_track(srcp) 60.9
set resistor_track(srcn) 60.9
set resistor_track(tail2) 60.9
set left [expr {-$row_width / 2.0}]
foreach unit $resistors {
    lassign $unit name segments length west east
    set width [expr {$segments * 3.33 - 0.48}]
    set cx [expr {$left + $width / 2.0}]
    if {![string match dummy* $name]} {
        set name ${name}_[incr count($name)]
    }
    place sky130_fd_pr__res_high_po_2p85 $name $cx [expr {$resistor_y + ($length + 2.68) / 2.0}] 0 \
        w 2.85 l $length nx $segments snake 1 guard 0
    foreach x [list [expr {$left + 1.425}] [expr {$left + $width - 1.425}]] net [list $west $east] {
        rect mcon [expr {$x - 1.1}] [expr {$resistor_y + 0.3}] [expr {$x + 1.1}] [expr {$resistor_y + 1.86}]
        rect m1 [expr {$x - 1.25}] [expr {$resistor_y + 0.15}] [expr {$x + 1.25}] [expr {$resistor_y + 2.01}]
        lappend pads($name) $x
        if {$net eq "VSS"} continue
        vertical m1 $x $resistor_track($net) [expr {$resistor_y + 0.5}] 0.4
        via1 $x $resistor_track($net)
        lappend ends($net) $x
    }
    set left [expr {$left + $width + $resistor_gap}]
}

# dummies' terminals to VSS
foreach name {dummy1 dummy2} sign {-1 1} {
    lassign $pads($name) west east
    rect m1 [expr {$west - 1.25}] [expr {$resistor_y + 0.15}] [expr {$east + 1.25}] [expr {$resistor_y + 2.01}]
    set outer [expr {$sign < 0 ? $west : $east}]
    via1 $outer [expr {$resistor_y + 1.08}]
    horizontal m2 [expr {$resistor_y + 1.08}] $outer [expr {$sign * $vss_x}] 0.4
    via2 [expr {$sign * $vss_x}] [expr {$resistor_y + 1.08}]
}

# tracks under the row
foreach net {VDD link2p link2n link1p link1n} {
    horizontal m2 $resistor_track($net) [tcl::mathfunc::min {*}$ends($net)] [tcl::mathfunc::max {*}$ends($net)] 0.4
}
horizontal m2 $resistor_track(VDD) -$vdd_x $vdd_x 0.4
foreach sign {-1 1} {
    via2 [expr {$sign * $vdd_x}] $resistor_track(VDD)
}
horizontal m2 $resistor_track(midn) -$mid_x [lindex $ends(midn) 0] 0.4
horizontal m2 $resistor_track(midp) [lindex $ends(midp) 0] $mid_x 0.4
horizontal m2 $resistor_track(OUTN) -$side_x [lindex $ends(OUTN) 0] 0.4
horizontal m2 $resistor_track(OUTP) [lindex $ends(OUTP) 0] $side_x 0.4
via2 -$mid_x $resistor_track(midn)
via2 $mid_x $resistor_track(midp)
via2 -$side_x $resistor_track(OUTN)
via2 $side_x $resistor_track(OUTP)
horizontal m2 $resistor_track(tail2) $tail2_x [lindex $ends(tail2) 1] 0.4
via2 $tail2_x $resistor_track(tail2)
vertical m3 $tail2_x $track(tail2) $resistor_track(tail2)

# source lines from the second stage up to the degeneration resistors
foreach net {srcp srcn} from [list [expr {$stage_y + 0.6}] [expr {$stage_y - 0.6}]] {
    set x [lindex $ends($net) 0]
    via2 $x $from
    via2 $x $resistor_track($net)
    vertical m3 $x $from $resistor_track($net)
}

# outputs and first-stage lines up the sides
vertical m3 -$side_x [expr {$stage_y - 1.8}] $resistor_track(OUTN)
vertical m3 $side_x [expr {$stage_y + 1.8}] $resistor_track(OUTP)

# BANDWIDTH CAPACITOR
# Four units in parallel, each under the 40 um limit on a MIM side, sized for the schematic's
# capacitance with the kit's 0.15 um edge term. The top plates (midp) take a narrow metal 4
# strip on their west edge, which joins a bar above the row. The bottom plates (midn) touch a
# metal 3 bar below the row.
set cap_y 147.9
set cap_side 23.24
foreach cx {-39.9 -13.3 13.3 39.9} index {1 2 3 4} {
    place sky130_fd_pr__cap_mim_m3_1 xband_$index $cx $cap_y 0 w $cap_side l $cap_side ccov +3
    rect m4 [expr {$cx - 12.155}] [expr {$cap_y + 11.0}] [expr {$cx - 11.46}] [expr {$cap_y + 12.9}]
}
set cap_bottom [expr {$cap_y - 11.82}]
rect m3 [expr {-$mid_x - 0.15}] [expr {$cap_bottom - 0.6}] 52.45 [expr {$cap_bottom + 0.05}]
rect m4 -52.06 [expr {$cap_y + 12.2}] [expr {$mid_x + 0.2}] [expr {$cap_y + 12.9}]
via3 $mid_x [expr {$cap_y + 12.55}]
vertical m3 -$mid_x 11.6 [expr {$cap_bottom - 0.3}]
vertical m3 $mid_x 8.4 [expr {$cap_y + 12.55}]

# PORTS
pin VSS metal3 -$vss_x 100.0
pin VDD metal3 -$vdd_x 100.0
pin VBN metal1 0 1.275
pin INP metal3 -$side_x 20.0
pin INN metal3 $side_x 15.0
pin OUTP metal3 $side_x 55.0
pin OUTN metal3 -$side_x 55.0

select top cell
gds write ../preamp.gds
quit -noprompt
