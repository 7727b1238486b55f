source [file join [file dirname [info script]] common.tcl]

# The kit's SRAM library holds a cell of the same name, so the empty start cell is renamed
# instead of loading one.
drc off
cellname rename (UNNAMED) sense_amp
box 0 0 0 0

# HELPERS
# Coordinates are in um, with the block mirrored about x = 0. Metal 2 runs across, metal 3 runs
# up, and metal 4 carries the supplies.

# Unused gate pads are below the metal 1 minimum area, so each gets a short extension outwards.
proc fill {x edge direction} {
    rect m1 [expr {$x - 0.145}] [expr {min($edge, $edge + 0.15 * $direction)}] [expr {$x + 0.145}] [expr {max($edge, $edge + 0.15 * $direction)}]
}

# SUPPLY TRUNKS
set vss_x 15.6
set vdd_x 14.2
set riser_x 10.2
foreach side {-1 1} {
    vertical m4 [expr {$side * $vss_x}] -0.1 84.0 0.8
    vertical m4 [expr {$side * $vdd_x}] 18.6 84.0 0.8
}

# TAIL
# four bias units, sources on VSS outside, drains on tail inside
foreach x {-4.5 -1.5 1.5 4.5} index {1 2 3 4} {
    device xtail$index sky130_fd_pr__nfet_01v8 $x 2.0 0 w 2 l 2 nf 1 guard 0
}
rect m1 -5.48 3.16 5.48 3.39
rect m1 -7.0 3.16 -5.48 3.39
foreach x {-5.645 -2.645 2.645 5.645} {
    via1 $x 1.5
}
foreach x {-3.355 -0.355 0.355 3.355} {
    via1 $x 2.5
}
horizontal m2 1.5 -$vss_x $vss_x 0.4
horizontal m2 2.5 -3.6 3.6 0.4
tap p -14.8 14.8 0.1
rect m1 -15.8 -0.1 15.8 0.3
foreach side {-1 1} {
    stack [expr {$side * $vss_x}] 0.1 1 4
    stack [expr {$side * $vss_x}] 1.5 2 4
}

# INPUT PAIR
# ABBA with a dummy at each end, A = xinp and B = xinn. The right half is wired as the mirror
# of the left, so its drains take the even stripes. Gates are strapped at both ends, and A takes
# INP from the top strap while B takes INN from the bottom one.
set pair_y 10.0
set pitch 0.64
device xdummy1 sky130_fd_pr__nfet_01v8_lvt -9.015 $pair_y 0 w 8.06 l 0.35 nf 2 guard 0
device xinp1 sky130_fd_pr__nfet_01v8_lvt -5.985 $pair_y 0 w 8.06 l 0.35 nf 5 guard 0
device xinn1 sky130_fd_pr__nfet_01v8_lvt -1.995 $pair_y 0 w 8.06 l 0.35 nf 5 guard 0
device xinn2 sky130_fd_pr__nfet_01v8_lvt 1.995 $pair_y 0 w 8.06 l 0.35 nf 5 guard 0
device xinp2 sky130_fd_pr__nfet_01v8_lvt 5.985 $pair_y 0 w 8.06 l 0.35 nf 5 guard 0
device xdummy2 sky130_fd_pr__nfet_01v8_lvt 9.015 $pair_y 0 w 8.06 l 0.35 nf 2 guard 0
ring p -10.4 4.4 10.4 15.6
rect m1 -10.515 -0.1 -10.285 4.8
rect m1 10.285 -0.1 10.515 4.8

foreach centre {-5.985 -1.995 1.995 5.985} drain_y {11.2 8.8 8.8 11.2} input {top bottom bottom top} {
    rect m1 [expr {$centre - 1.435}] 14.19 [expr {$centre + 1.435}] 14.42
    rect m1 [expr {$centre - 1.435}] 5.58 [expr {$centre + 1.435}] 5.81
    if {$input eq "top"} {
        vertical m1 $centre 14.3 15.0 0.26
        via1 $centre 15.0
    } else {
        vertical m1 $centre 5.0 5.7 0.26
        via1 $centre 5.0
    }
    for {set stripe 0} {$stripe <= 5} {incr stripe} {
        set x [expr {$centre + ($stripe - 2.5) * $pitch}]
        set odd [expr {$stripe % 2}]
        if {$centre > 0} {
            set odd [expr {1 - $odd}]
        }
        if {$odd} {
            via1 $x $drain_y
        } else {
            via1 $x $pair_y
        }
    }
}
horizontal m2 15.0 -12.5 7.9 0.4
horizontal m2 5.0 -7.9 12.5 0.4
horizontal m2 11.2 -7.9 7.9 0.4
horizontal m2 8.8 -7.9 7.9 0.4
horizontal m2 $pair_y -7.9 7.9 0.4

# dummies: every pad and stripe on a metal 1 plate tied to the ring
rect m1 -10.515 5.58 -8.26 14.42
rect m1 8.26 5.58 10.515 14.42

# tail from the bias row
via2 0 2.5
via2 0 $pair_y
vertical m3 0 2.5 $pair_y 0.38

# CASCODES
# sources inside on mn and mp, drains outside on an and ap, gates on VDD
device xcasn sky130_fd_pr__nfet_01v8 -6.0 17.6 0 w 0.5 l 2 nf 1 guard 0
device xcasp sky130_fd_pr__nfet_01v8 6.0 17.6 0 w 0.5 l 2 nf 1 guard 0
foreach side {-1 1} {
    set drain_line [expr {$side < 0 ? 11.2 : 8.8}]
    stack [expr {$side * 4.855}] $drain_line 2 3
    vertical m3 [expr {$side * 4.855}] $drain_line 17.6 0.38
    stack [expr {$side * 4.855}] 17.6 1 3
    via1 [expr {$side * 7.145}] 17.6
    horizontal m2 17.6 [expr {$side * 7.145}] [expr {$side * $riser_x}]
    via2 [expr {$side * $riser_x}] 17.6
    rect m1 [expr {$side * 6.0 - 0.3}] 18.0 [expr {$side * 6.0 + 0.3}] 18.5
}
rect m1 -$vdd_x 18.4 $vdd_x 18.8
foreach side {-1 1} {
    stack [expr {$side * $vdd_x}] 18.6 1 4
}

# LOAD RESISTORS
# rcm rcm P N N P P N N P rcm rcm, four segments each in series
set resistor_y 22.2
set load_l 17.32            ;# segment_length() of the sizing, heads included
set common_l 17.75
set kinds {c c p n n p p n n p c c}
for {set index 0} {$index < 12} {incr index} {
    set x [expr {($index - 5.5) * 1.2}]
    set length [expr {[lindex $kinds $index] eq "c" ? $common_l : $load_l}]
    set centre [expr {$resistor_y + ($length + 4.56) / 2.0}]
    device xr$index sky130_fd_pr__res_high_po_0p69 $x $centre 0 w 0.69 l $length guard 0
    set resistor_x($index) $x
    set resistor_top($index) [expr {$resistor_y + $length + 4.56}]
}
set head_bottom [expr {$resistor_y + 1.28}]

# bridges between neighbouring heads
proc bridge {a b y} {
    global resistor_x
    rect m1 [expr {$resistor_x($a) - 0.295}] [expr {$y - 0.4}] [expr {$resistor_x($b) + 0.295}] [expr {$y + 0.4}]
}
bridge 5 6 $head_bottom
foreach {a b} {0 1 3 4 7 8 10 11} {
    bridge $a $b [expr {$resistor_top($a) - 1.28}]
}

# stubs from a head down or up to a metal 2 track
proc drop {index track} {
    global resistor_x head_bottom
    vertical m1 $resistor_x($index) $track $head_bottom 0.26
    via1 $resistor_x($index) $track
}
proc lift {index track} {
    global resistor_x resistor_top
    vertical m1 $resistor_x($index) [expr {$resistor_top($index) - 1.28}] $track 0.26
    via1 $resistor_x($index) $track
}
foreach index {2 8 11} {
    drop $index 21.7
}
horizontal m2 21.7 $resistor_x(2) $resistor_x(11)
foreach index {4 7} {
    drop $index 20.9
}
horizontal m2 20.9 $resistor_x(4) $resistor_x(7)
foreach index {1 10} {
    drop $index 20.1
}
horizontal m2 20.1 $resistor_x(1) $resistor_x(10)
foreach index {3 9} {
    drop $index 19.3
}
horizontal m2 19.3 $resistor_x(3) -$riser_x
horizontal m2 19.3 $resistor_x(9) $riser_x
vertical m1 $resistor_x(0) 18.6 $head_bottom 0.26
set top_track 45.8
foreach index {2 5 6 9} {
    lift $index $top_track
}
horizontal m2 $top_track $resistor_x(2) $resistor_x(5)
horizontal m2 $top_track $resistor_x(6) $resistor_x(9)

# OUTPUT CAPACITORS
# top plates on an and ap, bottom plates on VSS through metal 2 beside the MIM
# The top plate's contact is a metal 4 strip along its outer edge (ccov +3, which the generator
# widens to its smallest contact), not metal 4 over the whole plate. Magic adds metal 4 over the
# bottom plate as wiring beside the MIM model, which already holds it: 3.8 fF a capacitor with
# full metal 4, 0.8 fF with the strip.
device xcapn sky130_fd_pr__cap_mim_m3_1 -4.4 50.0 0 w 6.11 l 6.11 ccov +3
device xcapp sky130_fd_pr__cap_mim_m3_1 4.4 50.0 0 w 6.11 l 6.11 ccov +3
select cell xcapp
sideways
select clear
set strip_x 7.66         ;# inner edge of the top plate's strip
foreach side {-1 1} {
    rect m4 [expr {$side * $strip_x}] 49.4 [expr {$side * ($riser_x + 0.21)}] 50.6
    via3 [expr {$side * $riser_x}] 50.0
    for {set y 47.4} {$y < 53.0} {set y [expr {$y + 1.0}]} {
        via2 [expr {$side * 1.5}] $y
    }
    vertical m2 [expr {$side * 1.5}] 47.0 52.4
}
horizontal m2 47.0 -$vss_x $vss_x 0.4
foreach side {-1 1} {
    stack [expr {$side * $vss_x}] 47.0 2 4
}

# an and ap up the sides to the StrongARM gates, 1.34 um clear of the MIM
vertical m3 -$riser_x 17.6 71.0 0.38
vertical m3 $riser_x 17.6 71.0 0.38
via2 -$riser_x 19.3
via2 $riser_x 19.3

# STRONGARM PAIR
# two-by-two cross, sources outside on foot, drains in the middle column
set row_low 61.5
set row_high 67.9
set u 1.9
device xsap1 sky130_fd_pr__nfet_01v8_lvt -$u $row_high 0 w 2.91 l 1 nf 1 guard 0
device xsan1 sky130_fd_pr__nfet_01v8_lvt $u $row_high 0 w 2.91 l 1 nf 1 guard 0
device xsan2 sky130_fd_pr__nfet_01v8_lvt -$u $row_low 0 w 2.91 l 1 nf 1 guard 0
device xsap2 sky130_fd_pr__nfet_01v8_lvt $u $row_low 0 w 2.91 l 1 nf 1 guard 0
ring p -3.1 59.35 3.1 70.1

# gates: ap to the upper left and lower right, an to the upper right and lower left
vertical m1 -$u 69.63 70.3 0.26
via1 -$u 70.3
horizontal m2 70.3 -$u $riser_x
via2 $riser_x 70.3
vertical m1 $u 69.63 71.0 0.26
via1 $u 71.0
horizontal m2 71.0 $u -$riser_x
via2 -$riser_x 71.0
vertical m1 $u 59.0 59.77 0.26
via1 $u 59.0
horizontal m2 59.0 $u $riser_x
via2 $riser_x 59.0
vertical m1 -$u 59.0 59.77 0.26
via1 -$u 59.0
horizontal m2 59.0 -$u -$riser_x
via2 -$riser_x 59.0

# The drains cross once. Each net takes one metal 3 jog, and short stubs even out the lengths.
set c [expr {$u - 0.645}]
set g 0.7
via1 -$c [expr {$row_high - 1.0}]
via1 $c [expr {$row_high - 1.0}]
via1 -$c [expr {$row_low + 1.0}]
via1 $c [expr {$row_low + 1.0}]
# dp: upper left to lower right
vertical m2 -$c [expr {$row_high - 1.0}] 65.4 0.26
horizontal m2 65.4 -$c -$g
via2 -$g 65.4
vertical m3 -$g 65.4 64.0 0.38
via2 -$g 64.0
horizontal m2 64.0 -$g $c
vertical m2 $c [expr {$row_low + 1.0}] 64.0 0.26
# dn: upper right to lower left
vertical m2 $c [expr {$row_high - 1.0}] 65.4 0.26
horizontal m2 65.4 $c $g
via2 $g 65.4
vertical m3 $g 65.4 64.7 0.38
via2 $g 64.7
horizontal m2 64.7 $g -$c
vertical m2 -$c [expr {$row_low + 1.0}] 64.7 0.26
# stubs that give each net the other's extra length
vertical m3 $g 64.7 64.0 0.38
vertical m2 $c 64.0 64.7 0.26

# sources to foot down both sides
foreach side {-1 1} {
    set x [expr {$side * ($u + 0.645)}]
    stack $x $row_high 1 3
    stack $x $row_low 1 3
    vertical m3 $x $row_high 58.2 0.38
    via2 $x 58.2
}
horizontal m2 58.2 [expr {-$u - 0.645}] [expr {$u + 0.645}]

# FOOT
device xfoot sky130_fd_pr__nfet_01v8 0 56.0 0 w 2 l 0.15 nf 1 guard 0
fill 0 57.39 1
via1 -0.22 56.0
vertical m2 -0.22 56.0 58.2 0.26
via1 0.22 56.0
horizontal m2 56.0 0.22 $vss_x
horizontal m2 56.0 -3.1 -$vss_x
rect m1 -3.215 56.0 -2.985 59.75
rect m1 2.985 56.0 3.215 59.75
via1 -3.1 56.0
via1 3.1 56.0
foreach side {-1 1} {
    stack [expr {$side * $vss_x}] 56.0 2 4
}

# LATCH
# NMOS below, PMOS above, gates strapped between them; xp and xn cross in the middle
set n_row 74.5
set p_row 80.0
device xlnp sky130_fd_pr__nfet_01v8 -2.6 $n_row 0 w 3.92 l 0.6 nf 1 guard 0
device xlnn sky130_fd_pr__nfet_01v8 2.6 $n_row 0 w 3.92 l 0.6 nf 1 guard 0
device xlpp sky130_fd_pr__pfet_01v8 -2.6 $p_row 0 w 2 l 0.3 nf 1 guard 0
device xlpn sky130_fd_pr__pfet_01v8 2.6 $p_row 0 w 2 l 0.3 nf 1 guard 0
device xprexp sky130_fd_pr__pfet_01v8 -4.0 $p_row 0 w 0.5 l 0.15 nf 1 guard 0
device xprexn sky130_fd_pr__pfet_01v8 4.0 $p_row 0 w 0.5 l 0.15 nf 1 guard 0
device xpredp sky130_fd_pr__pfet_01v8 -5.2 $p_row 0 w 0.5 l 0.15 nf 1 guard 0
device xpredn sky130_fd_pr__pfet_01v8 5.2 $p_row 0 w 0.5 l 0.15 nf 1 guard 0

foreach side {-1 1} {
    set s $side
    # dp and dn up from the pair to the latch sources and precharge drains
    stack [expr {$s * $c}] [expr {$row_high + 1.0}] 1 3
    vertical m3 [expr {$s * $c}] [expr {$row_high + 1.0}] 73.2 0.38
    via2 [expr {$s * $c}] 73.2
    horizontal m2 73.2 [expr {$s * $c}] [expr {$s * 4.98}]
    via1 [expr {$s * 3.045}] 73.2
    vertical m2 [expr {$s * 4.98}] 73.2 $p_row 0.26
    via1 [expr {$s * 4.98}] $p_row

    # drain spine from the NMOS to the PMOS and the precharge
    via1 [expr {$s * 2.155}] 75.8
    via2 [expr {$s * 2.23}] 75.8
    horizontal m2 75.8 [expr {$s * 2.155}] [expr {$s * 2.23}] 0.26
    vertical m3 [expr {$s * 2.23}] 75.8 79.3 0.38
    via1 [expr {$s * 2.305}] 79.3
    via2 [expr {$s * 2.23}] 79.3
    horizontal m2 79.3 [expr {$s * 2.305}] [expr {$s * 3.78}] 0.26
    via1 [expr {$s * 3.78}] $p_row
    vertical m2 [expr {$s * 3.78}] 79.3 $p_row 0.26

    # gate strap
    rect m1 [expr {$s * 2.6 - 0.145}] 76.62 [expr {$s * 2.6 + 0.145}] 78.84
    fill [expr {$s * 2.6}] 81.39 1

    # VDD to the PMOS sources
    foreach x {2.895 4.22 5.42} {
        stack [expr {$s * $x}] $p_row 1 3
    }
}
# xp: left spine to the right gates
via2 -2.23 78.2
horizontal m2 78.2 -2.23 -0.8
via2 -0.8 78.2
vertical m3 -0.8 78.2 77.0 0.38
via2 -0.8 77.0
horizontal m2 77.0 -0.8 2.6
via1 2.6 77.0
# xn: right spine to the left gates
via2 2.23 78.2
horizontal m2 78.2 2.23 0.8
via2 0.8 78.2
vertical m3 0.8 78.2 77.6 0.38
via2 0.8 77.6
horizontal m2 77.6 0.8 -2.6
via1 -2.6 77.6
vertical m3 0.8 77.6 77.0 0.38

# CLK to the precharge gates and down to the foot
foreach x {-5.2 -4.0 4.0 5.2} {
    rect m1 [expr {$x - 0.13}] 80.41 [expr {$x + 0.13}] 81.13
    via1 $x 81.0
    fill $x [expr {$p_row - 0.64}] -1
}
horizontal m2 81.0 -5.2 5.2
via2 0 81.0
vertical m3 0 81.0 54.64 0.38
stack 0 54.64 1 3

# BUFFERS AND SR LATCH
# Each column is an NMOS under a PMOS with one gate strap. Sources go up to the metal 3 rails,
# drains join on metal 2, and signals reach the next strap on metal 3 through a jog outwards.
proc column {name x n_w p_w} {
    global n_row p_row
    if {$n_w > 0} {
        device ${name}n sky130_fd_pr__nfet_01v8 $x $n_row 0 w $n_w l 0.15 nf 1 guard 0
    }
    device ${name}p sky130_fd_pr__pfet_01v8 $x $p_row 0 w $p_w l 0.15 nf 1 guard 0
    set bottom [expr {$n_row + $n_w / 2.0 + 0.16}]
    set top [expr {$p_row - $p_w / 2.0 - 0.16}]
    rect m1 [expr {$x - 0.145}] $bottom [expr {$x + 0.145}] $top
    fill $x [expr {$n_row - $n_w / 2.0 - 0.39}] -1
    fill $x [expr {$p_row + $p_w / 2.0 + 0.39}] 1
}

proc jog {x outward y {top 3}} {
    rect m1 [expr {min($x, $x + $outward)}] [expr {$y - 0.13}] [expr {max($x, $x + $outward)}] [expr {$y + 0.13}]
    stack [expr {$x + $outward}] $y 1 $top
}

foreach side {-1 1} {
    set s $side
    column [expr {$s < 0 ? "first_p" : "first_n"}] [expr {$s * 6.8}] 0.5 1
    column [expr {$s < 0 ? "second_p" : "second_n"}] [expr {$s * 8.4}] 1 2
    column [expr {$s < 0 ? "set_z" : "reset_z"}] [expr {$s * 10.0}] 1 1
    column [expr {$s < 0 ? "set_q" : "reset_q"}] [expr {$s * 11.6}] 1 1

    # sources on the rails
    foreach x {7.02 8.62 11.82} {
        stack [expr {$s * $x}] $n_row 1 3
    }
    foreach x {7.02 8.62 10.22 11.82} {
        stack [expr {$s * $x}] $p_row 1 3
    }
    horizontal m3 $n_row [expr {$s * 6.5}] [expr {$s * $vss_x}] 0.33
    horizontal m3 $p_row [expr {$s * 2.895}] [expr {$s * $vdd_x}] 0.33
    via3 [expr {$s * $vss_x}] $n_row
    via3 [expr {$s * $vdd_x}] $p_row

    # outputs of the inverters and the NAND
    foreach x {6.58 8.18 9.78} {
        via1 [expr {$s * $x}] $n_row
        via1 [expr {$s * $x}] $p_row
        vertical m2 [expr {$s * $x}] $n_row $p_row 0.26
    }

    # xp or xn to the first inverter, then on to the second and the NAND
    horizontal m3 76.3 [expr {$s * 2.23}] [expr {$s * 7.25}] 0.33
    jog [expr {$s * 6.8}] [expr {$s * 0.45}] 76.3
    horizontal m3 77.0 [expr {$s * 6.58}] [expr {$s * 8.85}] 0.33
    via2 [expr {$s * 6.58}] 77.0
    jog [expr {$s * 8.4}] [expr {$s * 0.45}] 77.0
    horizontal m3 77.7 [expr {$s * 8.18}] [expr {$s * 10.45}] 0.33
    via2 [expr {$s * 8.18}] 77.7
    jog [expr {$s * 10.0}] [expr {$s * 0.45}] 77.7

    # series node of the NAND and its second pull-up
    via1 [expr {$s * 11.38}] $n_row
    via1 [expr {$s * 10.22}] $n_row
    horizontal m2 $n_row [expr {$s * 11.38}] [expr {$s * 10.22}] 0.26
    via1 [expr {$s * 11.38}] $p_row
    vertical m2 [expr {$s * 11.38}] $p_row 78.2 0.26
    horizontal m2 78.2 [expr {$s * 11.38}] [expr {$s * 9.78}] 0.26

    # substrate tap under the NMOS row
    tap p [expr {$s * 6.3}] [expr {$s * 13.9}] 72.8
    horizontal m1 72.8 [expr {$s * 13.9}] [expr {$s * $vss_x}] 0.23
    stack [expr {$s * $vss_x}] 72.8 1 4
}
column buffer -13.2 1 2
stack -13.42 $n_row 1 3
stack -13.42 $p_row 1 3
via1 -12.98 $n_row
via1 -12.98 $p_row
vertical m2 -12.98 $n_row $p_row 0.26

# q from the set side to the reset pair, qb back to the set pair and the output buffer
vertical m2 -9.78 $p_row 83.0 0.26
via2 -9.78 83.0
horizontal m3 83.0 -9.78 12.25 0.33
via2 12.25 83.0
vertical m2 12.25 83.0 77.0 0.26
jog 11.6 0.65 77.0 2
vertical m2 9.78 $p_row 83.7 0.26
via2 9.78 83.7
horizontal m3 83.7 9.78 -12.25 0.33
via2 -12.25 83.7
vertical m2 -12.25 83.7 77.0 0.26
jog -11.6 -0.65 77.0 2
rect m1 -13.2 76.87 -11.6 77.13

# NWELL AND ITS TAP
rect nwell -14.3 77.9 14.3 82.7
tap n -13.9 13.9 82.2
foreach side {-1 1} {
    horizontal m1 82.2 [expr {$side * 13.9}] [expr {$side * $vdd_x}] 0.23
    stack [expr {$side * $vdd_x}] 82.2 1 4
}

# PORTS
pin VSS metal4 -$vss_x 40.0
pin VDD metal4 -$vdd_x 40.0
pin VBN metal1 -6.5 3.27
pin INP metal2 -12.3 15.0
pin INN metal2 12.3 5.0
pin CLK metal2 -5.0 81.0
pin COMP metal2 -12.98 77.5

select top cell
gds write ../sense_amp.gds
quit -noprompt
