source [file join [file dirname [info script]] common.tcl]

load ramp
drc off

# HELPERS
# Coordinates are in um. Metal 2 runs across, metal 3 runs up, metal 4 carries the ramp and the twin.

# Ports are labels on a 0.1 um square, in place of the shared point or rectangle.
proc pin {name layer x y} {
    centred $x $y 0.1 0.1
    label $name c $layer
    port make
}

# metal 2 track across, 0.4 um wide
proc track {y x1 x2} {
    rect m2 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
}

# metal 3 riser with a via2 at each end
proc riser {x y1 y2} {
    rect m3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
    via2 $x $y1
    via2 $x $y2
}

set edge 51.675          ;# half width of the block
set vss_x 51.275         ;# VSS risers at both sides, on metal 3 up into the plate sheet

# RAMP AND TWIN CAPACITORS
# R T over T R, so each pair has its centroid at the centre and every unit has one unit of the
# other pair beside it and one above or below. Every unit sees the same neighbours, so the array
# has no dummy ring. The left column is flipped, so all four top plate strips face the centre
# channel and the bottom plate strips face outwards.
# The top plate's contact is a 1.425 um metal 4 strip along one edge (ccov +3), not metal 4 over
# the whole plate, because Magic counts metal 4 over metal 3 as wiring capacitance beside the
# MIM model, which already holds it. The generator stops at 30 um, so its limit is raised.
set side 47.49
set column_x 26.175
set bottom_row 55.945
set top_row 108.835
set middle 82.39
foreach {name x y flip} [list \
    xcr1 -$column_x $top_row 1 \
    xct1 $column_x $top_row 0 \
    xct2 -$column_x $bottom_row 1 \
    xcr2 $column_x $bottom_row 0] {
    device $name sky130_fd_pr__cap_mim_m3_1 $x $y [expr {$flip ? "h" : "0"}] \
        w $side l $side ccov +3 wmax 50 lmax 50
}

# All bottom plates on one metal 3 sheet, which is VSS.
set sheet_bottom 32.0
rect m3 -$edge $sheet_bottom $edge [expr {$top_row + 23.945}]

# The strips cross in the row gap: RAMP on metal 4 from upper left to lower right,
# TWIN on metal 5 from upper right to lower left.
rect m4 -3.32 [expr {$middle - 0.4}] 3.32 [expr {$middle + 0.4}]
rect m4 -3.32 [expr {$middle + 0.4}] -1.895 [expr {$top_row - 23.5}]
rect m4 1.895 [expr {$bottom_row + 23.5}] 3.32 [expr {$middle - 0.4}]
rect m4 1.895 [expr {$middle + 1.0}] 3.32 [expr {$top_row - 23.5}]
rect m4 -3.32 [expr {$bottom_row + 23.5}] -1.895 [expr {$middle - 1.0}]
via4 2.61 [expr {$middle + 1.6}]
via4 -2.61 [expr {$middle - 1.6}]
rect m5 1.81 [expr {$middle - 0.8}] 3.41 [expr {$middle + 2.4}]
rect m5 -3.41 [expr {$middle - 0.8}] 3.41 [expr {$middle + 0.8}]
rect m5 -3.41 [expr {$middle - 2.4}] -1.81 [expr {$middle + 0.8}]

# CHANNEL
# Metal 2 buses between the switch pfets above and the switch nfets below. Source and drain
# stripes rise and drop to them on metal 1.
set bus(sink) 13.0
set bus(dump) 13.7
set bus(out) 14.4
set bus(RAMP) 15.1
set bus(VCMH) 15.8
set bus(TWIN) 16.5
set n_top 12.0
set p_bottom 17.5

# RAMP and TWIN come down the centre channel on metal 4.
foreach {net sign} {RAMP 1 TWIN -1} {
    set x [expr {$sign * 2.61}]
    rect m4 [expr {$sign * 1.895}] [expr {$bus($net) - 0.3}] [expr {$sign * 3.32}] [expr {$bottom_row - 23.5}]
    via3 $x $bus($net)
    rect m3 [expr {$x - 0.3}] [expr {$bus($net) - 0.3}] [expr {$x + 0.3}] [expr {$bus($net) + 0.3}]
    via2 $x $bus($net)
}
track $bus(RAMP) 2.61 40.22
track $bus(TWIN) -2.61 24.32
track $bus(VCMH) 23.68 44.22
track $bus(out) -10.0 35.78
track $bus(dump) 19.0 36.32
track $bus(sink) -16.745 43.78

# SWITCHES
# Transmission gates with the pfet above the nfet, then DN and park, which are nfets alone.
set gate_bus(RST) 8.2
set gate_bus(RUN) 7.5
set gate_bus(RUN_B) 6.8
set gate_bus(DN) 6.1
set gate_bus(DN_B) 5.4
set p_gate_bus(RST_B) 21.6
set p_gate_bus(RUN) 22.3
set p_gate_bus(RUN_B) 23.0

# name, x, left and right nets, gate net, generator, w and l
foreach {name x left right gate generator width length} {
    xtrstn  24 VCMH TWIN RST   nfet_01v8_lvt 3    0.15
    xrstn   28 VCMH RAMP RST   nfet_01v8_lvt 3    0.15
    xsteern 32 out  RAMP RUN   nfet_01v8_lvt 1    0.15
    xdumpn  36 out  dump RUN_B nfet_01v8_lvt 1    0.15
    xdn     40 sink RAMP DN    nfet_01v8     0.42 0.15
    xpark   44 sink VCMH DN_B  nfet_01v8     0.42 0.15
} {
    set y [expr {$n_top - $width / 2.0 - 0.155}]
    device $name sky130_fd_pr__$generator $x $y 0 w $width l $length nf 1 guard 0 topc 0 botc 1
    foreach side {-1 1} net [list $left $right] {
        set stripe [expr {$x + $side * 0.22}]
        rect m1 [expr {$stripe - 0.115}] [expr {$n_top - 0.1}] [expr {$stripe + 0.115}] [expr {$bus($net) + 0.18}]
        via1 $stripe $bus($net)
    }
    set pad [expr {$y - $width / 2.0 - 0.005}]
    rect m1 [expr {$x - 0.145}] [expr {$gate_bus($gate) - 0.18}] [expr {$x + 0.145}] $pad
    via1 $x $gate_bus($gate)
}

foreach {name x left right gate width} {
    xtrstp  24 VCMH TWIN RST_B 3
    xrstp   28 VCMH RAMP RST_B 3
    xsteerp 32 out  RAMP RUN_B 1
    xdumpp  36 out  dump RUN   1
} {
    set y [expr {$p_bottom + $width / 2.0 + 0.18}]
    device $name sky130_fd_pr__pfet_01v8_lvt $x $y 0 w $width l 0.35 nf 1 guard 0 topc 1 botc 0
    foreach side {-1 1} net [list $left $right] {
        set stripe [expr {$x + $side * 0.32}]
        rect m1 [expr {$stripe - 0.115}] [expr {$bus($net) - 0.18}] [expr {$stripe + 0.115}] [expr {$p_bottom + 0.1}]
        via1 $stripe $bus($net)
    }
    set pad [expr {$y + $width / 2.0 + 0.025}]
    rect m1 [expr {$x - 0.155}] $pad [expr {$x + 0.155}] [expr {$p_gate_bus($gate) + 0.18}]
    via1 $x $p_gate_bus($gate)
}

# control buses: the nfets' below, the pfets' above; RUN and RUN_B join on metal 3
track $gate_bus(RST) 24 28
track $gate_bus(RUN) 32 46.5
track $gate_bus(RUN_B) 36 48.0
track $gate_bus(DN) 40 41.5
track $gate_bus(DN_B) 44 45.5
track $p_gate_bus(RST_B) 24 28
track $p_gate_bus(RUN) 36 46.5
track $p_gate_bus(RUN_B) 32 48.0
riser 46.5 $gate_bus(RUN) $p_gate_bus(RUN)
riser 48.0 $gate_bus(RUN_B) $p_gate_bus(RUN_B)

# MIRROR
# One row of 13 units between dummies: D R R R S R R S R R S R R R D, so the three source units
# have their centroid on the reference units' centroid. Each unit is the long device, turned so
# that its gate runs along the row, above its cascode. The long devices' gate pads join in one
# metal 1 line across the row, the cascodes' in another.
set pitch 2.6
set first_column -49.4
set main_y 25.5
set cascode_y 18.5
set mirror_bus(mg) 20.5
set mirror_bus(out) 19.7
set vdd_y 30.4
set roles {D R R R S R R S R R S R R R D}
set count(R) 0
set count(S) 0
set count(D) 0
for {set index 0} {$index < 15} {incr index} {
    set x [expr {$first_column + $index * $pitch}]
    set role [lindex $roles $index]
    switch $role {
        R {
            set number [incr count(R)]
            set names [list xref$number xrefc$number]
            set drain mg
        }
        S {
            set number [incr count(S)]
            set names [list xsrc$number xsrcc$number]
            set drain out
        }
        D {
            set number [incr count(D)]
            set names [list dummy[expr {2 * $number - 1}] dummy[expr {2 * $number}]]
        }
    }
    device [lindex $names 0] sky130_fd_pr__pfet_01v8 [expr {$x + 0.18}] $main_y 90 \
        w 1.25 l 8 nf 1 guard 0 topc 1 botc 0
    device [lindex $names 1] sky130_fd_pr__pfet_01v8 $x [expr {$cascode_y - 0.18}] 0 \
        w 0.58 l 1 nf 1 guard 0 topc 0 botc 1

    # source up to the VDD rail, drain down to the cascode
    rect m1 [expr {$x - 0.625}] [expr {$main_y + 4.2}] [expr {$x + 0.625}] $vdd_y
    rect m1 [expr {$x - 0.76}] [expr {$cascode_y + 0.2}] [expr {$x - 0.53}] [expr {$main_y - 4.03}]

    if {$role eq "D"} {
        rect m1 [expr {$x + 0.83}] [expr {$main_y + 3.9}] [expr {$x + 1.06}] $vdd_y
        rect m1 [expr {$x - 0.625}] [expr {$main_y - 4.26}] [expr {$x + 1.06}] [expr {$main_y - 3.9}]
        rect m1 [expr {$x - 0.76}] [expr {$cascode_y - 0.725}] [expr {$x + 0.76}] [expr {$cascode_y - 0.25}]
    } else {
        rect m1 [expr {$x + 0.53}] [expr {$cascode_y + 0.2}] [expr {$x + 0.76}] [expr {$mirror_bus($drain) + 0.18}]
        via1 [expr {$x + 0.645}] $mirror_bus($drain)
    }
}
set last [expr {$first_column + 13 * $pitch}]
set second [expr {$first_column + $pitch}]
rect m1 [expr {$second + 0.83}] [expr {$main_y - 0.115}] [expr {$last + 1.06}] [expr {$main_y + 0.115}]
rect m1 [expr {$second - 0.48}] [expr {$cascode_y - 0.725}] [expr {$last + 0.48}] [expr {$cascode_y - 0.495}]

# mg from the gate line down to its bus, out across to the channel
via1 [expr {$last + 0.945}] $main_y
rect m2 [expr {$last + 0.795}] [expr {$mirror_bus(mg) - 0.2}] [expr {$last + 1.095}] [expr {$main_y + 0.18}]
track $mirror_bus(mg) -50.3 [expr {$last + 0.9}]
track $mirror_bus(out) [expr {$first_column + 4 * $pitch + 0.645}] -10.0
riser -10.0 $mirror_bus(out) $bus(out)

# VDD rail on an n tap along the well
rect nwell -51.3 17.0 51.3 31.0
tap n -50.9 50.9 $vdd_y
rect m1 -$edge [expr {$vdd_y - 0.2}] $edge [expr {$vdd_y + 0.2}]

# SHIFT RESISTOR
# Four strips in series, turned to run along the row under the mirror; both ends are on the left.
# LVS merges them into one. The three extra contact heads add about 1% to the resistance, which
# only moves the mirror's drain-source margin.
set length 64.9125
set resistor_x -14.465
set strips {5.6 7.8 10.0 12.2}
set index 0
foreach y $strips {
    device xrshift[incr index] sky130_fd_pr__res_high_po_0p69 $resistor_x $y 90 w 0.69 l $length guard 0
}
set head_in [expr {$resistor_x - 34.505}]
set head_out [expr {$resistor_x - 32.4}]
set tail_in [expr {$resistor_x + 32.4}]
set tail_out [expr {$resistor_x + 34.505}]
rect m1 $tail_in [expr {[lindex $strips 0] - 0.295}] $tail_out [expr {[lindex $strips 1] + 0.295}]
rect m1 $head_in [expr {[lindex $strips 1] - 0.295}] $head_out [expr {[lindex $strips 2] + 0.295}]
rect m1 $tail_in [expr {[lindex $strips 2] - 0.295}] $tail_out [expr {[lindex $strips 3] + 0.295}]

# mg end up the left side to the mirror's bus, IBIAS end straight up into the cascode gate line
set y [lindex $strips 0]
via1 -47.9 $y
rect m2 -50.5 [expr {$y - 0.2}] -47.7 [expr {$y + 0.2}]
riser -50.3 $y $mirror_bus(mg)
rect m1 -47.15 [lindex $strips 3] -46.85 [expr {$cascode_y - 0.6}]

# SINK
# D, diode, sink, sink2, diode2, D: the diode's pair and the sink's pair share one centroid.
foreach {name x} {dummy5 -43.0 xdiode -25.8 xsink -8.6 xsink2 8.6 xdiode2 25.8 dummy6 43.0} {
    device $name sky130_fd_pr__nfet_01v8 $x 0.155 0 w 8 l 16 nf 1 guard 0 topc 1 botc 0
}

# gate line over all four, joined to the diode's drain (dump)
rect m1 -34.06 4.16 33.78 4.39
rect m1 -34.06 3.9 -33.83 4.39
# slow between the sink pair, VSS between sink2 and diode2
rect m1 -0.57 -4.0 0.57 4.0
rect m1 16.63 -5.0 17.77 4.0
# dlow from the diode to diode2
via1 -17.655 -2.0
via1 33.945 -2.0
track -2.0 -17.655 33.945
# dummies: every stripe and pad on VSS
foreach x {-43.0 43.0} {
    rect m1 [expr {$x - 8.26}] 3.9 [expr {$x + 8.26}] 4.39
    foreach side {-1 1} {
        set stripe [expr {$x + $side * 8.145}]
        rect m1 [expr {$stripe - 0.115}] -5.0 [expr {$stripe + 0.115}] -3.9
    }
}

# sink and dump up to the channel
via1 -16.745 2.0
riser -16.745 2.0 $bus(sink)
via1 19.0 4.275
riser 19.0 4.275 $bus(dump)

# VSS
# Tap rails under the sink and beside the switch nfets, up both sides to the plate sheet.
tap p -51.3 51.3 -5.2
rect m1 -$edge -5.4 $edge -5.0
tap p 21.0 51.3 4.8
foreach x [list -$vss_x $vss_x] {
    rect m3 [expr {$x - 0.4}] -5.6 [expr {$x + 0.4}] $sheet_bottom
    via1 $x -5.2
    via2 $x -5.2
}
via1 $vss_x 4.8
via2 $vss_x 4.8

# PORTS
pin VDD m1 0.0 $vdd_y
pin VSS m1 0.0 -5.2
pin IBIAS m1 -30.0 [expr {$cascode_y - 0.61}]
pin VCMH m2 43.0 $bus(VCMH)
pin RAMP m2 10.0 $bus(RAMP)
pin TWIN m2 10.0 $bus(TWIN)
pin RST m2 26.0 $gate_bus(RST)
pin RST_B m2 26.0 $p_gate_bus(RST_B)
pin RUN m2 44.0 $gate_bus(RUN)
pin RUN_B m2 44.0 $gate_bus(RUN_B)
pin DN m2 41.0 $gate_bus(DN)
pin DN_B m2 45.0 $gate_bus(DN_B)

select top cell
gds write ../ramp.gds
quit -noprompt
