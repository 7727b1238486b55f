# GEOMETRY
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc centred {x y w h} {
    box [um [expr {$x - $w / 2.0}]] [um [expr {$y - $h / 2.0}]] [um [expr {$x + $w / 2.0}]] [um [expr {$y + $h / 2.0}]]
}

proc horizontal {layer y x1 x2 {w 0.3}} {
    rect $layer [expr {min($x1, $x2) - $w / 2.0}] [expr {$y - $w / 2.0}] [expr {max($x1, $x2) + $w / 2.0}] [expr {$y + $w / 2.0}]
}

proc vertical {layer x y1 y2 {w 0.3}} {
    rect $layer [expr {$x - $w / 2.0}] [expr {min($y1, $y2) - $w / 2.0}] [expr {$x + $w / 2.0}] [expr {max($y1, $y2) + $w / 2.0}]
}

# port label at a point, or over the rectangle up to a second corner
proc pin {name layer x1 y1 {x2 {}} {y2 {}}} {
    if {$x2 eq ""} {
        set x2 $x1
        set y2 $y1
    }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# DEVICES
# gencell puts a device's bounding box, not its origin, at the box corner, so place moves the
# device until the centre of that box lands on (x, y). A flipped device is mirrored about its own
# vertical centre line first.
proc place {generator name x y flip args} {
    box 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    if {$flip} {
        sideways
        select cell $name
    }
    set bounds [box values]
    set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 2.0}]
    set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 2.0}]
    move to [um [expr {$x - $width / 200.0}]] [um [expr {$y - $height / 200.0}]]
    select clear
}

# device puts the origin on (x, y) instead. The generators centre a device on its origin when both
# gate contacts are drawn. With one contact only, the diffusion is off the origin by half a
# contact: 0.155 um for an nfet and 0.18 um for a pfet.
proc device {name generator x y orientation args} {
    box 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    set def [instance list celldef $name]
    delete
    getcell $def $orientation child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# VIAS
proc via1 {x y} {
    centred $x $y 0.26 0.36
    paint m1
    paint m2
    centred $x $y 0.26 0.26
    paint via1
}

proc via2 {x y} {
    centred $x $y 0.28 0.38
    paint m2
    centred $x $y 0.38 0.33
    paint m3
    centred $x $y 0.28 0.28
    paint via2
}

proc via3 {x y} {
    centred $x $y 0.42 0.32
    paint m3
    centred $x $y 0.33 0.33
    paint m4
    centred $x $y 0.32 0.32
    paint via3
}

proc via4 {x y} {
    centred $x $y 1.18 1.18
    paint m4
    paint via4
}

# Vias from metal FROM up to metal TO. A stack through metal 3 gets a 0.5 um pad there, because
# the metal 3 of its two vias alone is under the minimum area.
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via$level $x $y
    }
    if {$from < 3 && $to > 3} {
        centred $x $y 0.5 0.5
        paint m3
    }
}

# TAPS
# tap strip under a metal 1 rail
proc tap {kind x1 x2 y} {
    if {$kind eq "p"} {
        set contact psc
        set diffusion psd
    } else {
        set contact nsc
        set diffusion nsd
    }
    rect $diffusion [expr {$x1 - 0.12}] [expr {$y - 0.085}] [expr {$x2 + 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect $contact $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect m1 [expr {$x1 - 0.06}] [expr {$y - 0.115}] [expr {$x2 + 0.06}] [expr {$y + 0.115}]
    rect mcon $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

# tap ring on its centre line, with metal 1 down both sides
proc ring {kind x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    if {$kind eq "p"} {
        sky130::guard_ring_draw psc psd
    } else {
        sky130::guard_ring_draw nsc nsd
    }
    foreach x [list $x1 $x2] {
        box [um [expr {$x - 0.085}]] [um [expr {$y1 + 0.4}]] [um [expr {$x + 0.085}]] [um [expr {$y2 - 0.4}]]
        sky130::mcon_draw vert
    }
}
