# PARAMETERS
set r1_unit_l 17.98      ;# um, 59 units in series, 1/40 of R1 each
set r1_taps {1 3 7 15 31}  ;# units between B and each switch node

namespace eval olpf_r1 {
    variable pitch 0.83      ;# the generator's own array pitch (0.35 um strip, 0.48 um space)
    variable head_extent 2.28  ;# body end to the far edge of the head implants
    variable pin_height 2.5  ;# pin stubs under the segments
    variable margin 0.635    ;# strip 0 to the edge of its implant
}

# HELPERS
proc olpf_r1::set_box {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}

# Pin boxes are handed on in um, rounded to the 5 nm grid
proc olpf_r1::round_um {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc olpf_r1::paint_box {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

proc olpf_r1::new_cell {name} {
    if {[cellname list exists $name] != 0} {
        cellname delete $name
    }
    cellname create $name
    load $name
}

proc olpf_r1::place {cell instance x y} {
    set_box $x $y $x $y
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $instance
}

proc olpf_r1::strip_x {strip} {
    variable pitch
    variable margin
    return [expr {$margin + $strip * $pitch}]
}

# Metal1 across the heads of segments first and last, at height y
proc olpf_r1::jumper {first last y} {
    paint_box m1 [expr {[strip_x $first] - 0.125}] [expr {$y - 0.5}] [expr {[strip_x $last] + 0.125}] [expr {$y + 0.5}]
}

proc olpf_r1::draw {length units taps} {
    variable head_extent
    variable pin_height
    global olpf_pins

    new_cell olpf_r1_segment
    set parameters [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] [list l $length guard 0]]
    sky130::sky130_fd_pr__res_high_po_0p35_draw $parameters

    # SEGMENTS
    # Strips 0 and units + 1 are dummies. Unit j runs from node U(j-1) to Uj, with U0 = B and the
    # last node A, so the odd units start at the top and every switch node ends an odd unit at the bottom.
    new_cell olpf_r1_trim
    set center [expr {$pin_height + $length / 2.0 + $head_extent}]
    set bottom [expr {$center - $length / 2.0 - 1.0}]
    set top [expr {$center + $length / 2.0 + 1.0}]
    set last [expr {$units + 1}]
    place olpf_r1_segment XD0 [strip_x 0] $center
    for {set j 1} {$j <= $units} {incr j} {
        place olpf_r1_segment XU$j [strip_x $j] $center
    }
    place olpf_r1_segment XD1 [strip_x $last] $center

    # SERIES LINKS
    for {set j 1} {$j < $units} {incr j} {
        jumper $j [expr {$j + 1}] [expr {$j % 2 ? $bottom : $top}]
    }

    # DUMMIES
    # Each dummy is shorted end to end by metal1 along its body and tied to the string's end beside
    # it. The dummy at B carries B down to its pin.
    foreach strip [list 0 $last] {
        set x [strip_x $strip]
        paint_box m1 [expr {$x - 0.125}] [expr {$bottom - 0.5}] [expr {$x + 0.125}] [expr {$top + 0.5}]
    }
    jumper 0 1 $top
    jumper $units $last $bottom

    # PINS
    # B on its dummy, each switch node beside the unit that ends on it, A on the last unit.
    set pins [list B 0 A $units]
    foreach tap $taps {lappend pins U$tap [expr {$tap + 1}]}
    foreach {name strip} $pins {
        set x [strip_x $strip]
        paint_box via1 [expr {$x - 0.2}] [expr {$bottom - 0.2}] [expr {$x + 0.2}] [expr {$bottom + 0.2}]
        paint_box m2 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] [expr {$bottom + 0.2}]
        set olpf_pins(olpf_r1_trim,$name) [list metal2 [round_um [expr {$x - 0.4}]] 0.0 [round_um [expr {$x + 0.4}]] 1.0]
        lassign $olpf_pins(olpf_r1_trim,$name) layer x1 y1 x2 y2
        paint_box $layer $x1 $y1 $x2 $y2
        label $name c $layer
        port make
    }
}

# DRAW
# The cell being edited before, if any, is loaded again, so that a caller can source this file mid-script.
set olpf_r1::previous [cellname list self]
set olpf_r1::drc_state [drc status]
drc off
olpf_r1::draw $r1_unit_l 59 $r1_taps
if {$olpf_r1::previous ne "(UNNAMED)"} {
    load $olpf_r1::previous
}
if {$olpf_r1::drc_state} {
    drc on
}
