# PARAMETERS
set r1_segment_l 188.5   ;# um, four in series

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

proc olpf_r1::draw {length} {
    variable head_extent
    variable pin_height
    global olpf_pins

    new_cell olpf_r1_segment
    set parameters [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] [list l $length guard 0]]
    sky130::sky130_fd_pr__res_high_po_0p35_draw $parameters

    # SEGMENTS
    # Strip 0 and strip 5 are dummies, strips 1 to 4 run A - r1_1 - r1_2 - r1_3 - B.
    new_cell olpf_r1
    set center [expr {$pin_height + $length / 2.0 + $head_extent}]
    set bottom [expr {$center - $length / 2.0 - 1.0}]
    set top [expr {$center + $length / 2.0 + 1.0}]
    foreach strip {0 1 2 3 4 5} name {XD0 XR1A XR1B XR1C XR1D XD1} {
        place olpf_r1_segment $name [strip_x $strip] $center
    }

    # SERIES LINKS
    jumper 1 2 $top
    jumper 2 3 $bottom
    jumper 3 4 $top

    # DUMMIES
    # Each dummy is shorted end to end by metal1 along its body and tied to its neighbour's pin.
    foreach strip {0 5} {
        set x [strip_x $strip]
        paint_box m1 [expr {$x - 0.125}] [expr {$bottom - 0.5}] [expr {$x + 0.125}] [expr {$top + 0.5}]
    }
    jumper 0 1 $bottom
    jumper 4 5 $bottom

    # PINS
    foreach name {A B} strip {1 4} {
        set x [strip_x $strip]
        paint_box via1 [expr {$x - 0.2}] [expr {$bottom - 0.2}] [expr {$x + 0.2}] [expr {$bottom + 0.2}]
        paint_box m2 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] [expr {$bottom + 0.2}]
        set olpf_pins(olpf_r1,$name) [list metal2 [round_um [expr {$x - 0.4}]] 0.0 [round_um [expr {$x + 0.4}]] 1.0]
        lassign $olpf_pins(olpf_r1,$name) layer x1 y1 x2 y2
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
olpf_r1::draw $r1_segment_l
if {$olpf_r1::previous ne "(UNNAMED)"} {
    load $olpf_r1::previous
}
if {$olpf_r1::drc_state} {
    drc on
}
