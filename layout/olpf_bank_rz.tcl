# PARAMETERS
# R_z and the fixed-unit trim are read from the schematic, because LVS does not compare resistor
# bodies, so an R_z drawn at another length would go unseen.
proc spice_param {path pattern name} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    foreach line $lines {
        if {[regexp $pattern $line] && [regexp "\\m${name}=(\[0-9.\]+)" $line -> value]} {
            return $value
        }
    }
    error "$path: no $name on a line matching $pattern"
}

set trim_pf [spice_param cells/olpf_core.spice {^xcl } trim_pf]    ;# taken out of XC5 and XC6
set rz_l [spice_param cells/olpf_bank_rz.spice {^\.subckt olpf_bank_rz } rz_l]
set rz_fixed_l [spice_param cells/olpf_bank_rz.spice {^\.subckt olpf_bank_rz } rz_fixed_l]

namespace eval olpf_bank {
    variable mim_side 29.85

    # Units per column, left to right (F is the fixed unit). Every group is centred on the array.
    variable columns {2 1 2 0 F 2 1 2}
    variable rows 7
    variable channel_width 3.0  ;# R_z channel left of each column
    variable row_gap 1.0        ;# metal3 between rows, keeps capm 1.4 um apart
    variable bus_height 5.0     ;# group buses and pin stubs under the array
}

# Same side formula as olpf_bank_unit, rounded to 10 nm so that the centred plate stays on grid
proc olpf_bank::trim_side {trim_pf} {
    set side [expr {(-0.76 + sqrt(0.5776 + 8 * (1804.7 - 500 * $trim_pf))) / 4}]
    return [expr {round(100.0 * $side) / 100.0}]
}

# HELPERS
proc olpf_bank::set_box {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}

# Pin boxes are handed on in um, rounded to the 5 nm grid
proc olpf_bank::round_um {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc olpf_bank::paint_box {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

proc olpf_bank::new_cell {name} {
    if {[cellname list exists $name] != 0} {
        cellname delete $name
    }
    cellname create $name
    load $name
}

# Bounding box of a cell in um
proc olpf_bank::cell_bbox {name} {
    load $name
    select top cell
    set bbox {}
    foreach value [box values] {
        lappend bbox [expr {round($value * [cif scale out] * 1000.0) / 1000.0}]
    }
    select clear
    return $bbox
}

# Places a cell with its own origin at x y
proc olpf_bank::place {cell instance x y} {
    set_box $x $y $x $y
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $instance
}

proc olpf_bank::mim_cell {name side} {
    new_cell $name
    set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $side l $side]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
}

proc olpf_bank::rz_cell {name length} {
    new_cell $name
    set parameters [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] [list l $length guard 0]]
    sky130::sky130_fd_pr__res_high_po_0p35_draw $parameters
}

# Metal1 to metal4 stack
proc olpf_bank::stack {x y} {
    paint_box m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    set_box [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint via1
    paint via2
    paint via3
}

proc olpf_bank::draw {trim_pf rz_l rz_fixed_l} {
    variable mim_side
    variable columns
    variable rows
    variable channel_width
    variable row_gap
    variable bus_height
    global olpf_pins

    # DEVICE CELLS
    mim_cell olpf_mim $mim_side
    mim_cell olpf_mim_trim [trim_side $trim_pf]
    rz_cell olpf_rz $rz_l
    rz_cell olpf_rz_fixed $rz_fixed_l

    set mim_bbox [cell_bbox olpf_mim]
    set trim_bbox [cell_bbox olpf_mim_trim]
    set mim_width [expr {[lindex $mim_bbox 2] - [lindex $mim_bbox 0]}]
    set mim_height [expr {[lindex $mim_bbox 3] - [lindex $mim_bbox 1]}]
    set trim_dx [expr {-([lindex $trim_bbox 0] + [lindex $trim_bbox 2]) / 2.0}]
    set trim_dy [expr {-([lindex $trim_bbox 1] + [lindex $trim_bbox 3]) / 2.0}]

    # The generator insets the top plate 0.395 um from the bottom plate and puts the bottom-plate
    # contact strip on metal4 at the right edge. A bar across that gap shorts a dummy.
    set plate_left [expr {[lindex $mim_bbox 0] + 0.395}]
    set plate_right [expr {[lindex $mim_bbox 2] - 1.855}]
    set strip_left [expr {[lindex $mim_bbox 2] - 0.5}]

    new_cell olpf_mim_dummy
    place olpf_mim XD 0 0
    paint_box m4 [expr {$plate_right - 0.5}] -1.0 [expr {$strip_left + 0.15}] 1.0

    # ARRAY GRID
    set column_pitch [expr {$mim_width + $channel_width}]
    set row_pitch [expr {$mim_height + $row_gap}]
    set column_count [expr {[llength $columns] + 2}]
    set row_count [expr {$rows + 2}]
    set array_bottom $bus_height
    for {set column 0} {$column < $column_count} {incr column} {
        lappend column_x [expr {($column + 0.5) * $mim_width + $column * $channel_width}]
        lappend channel_x [expr {$column * $column_pitch - $channel_width / 2.0}]
    }
    for {set row 0} {$row < $row_count} {incr row} {
        lappend row_y [expr {$array_bottom + ($row + 0.5) * $mim_height + $row * $row_gap}]
    }
    set array_right [expr {[lindex $column_x end] + $mim_width / 2.0}]
    set array_top [expr {[lindex $row_y end] + $mim_height / 2.0}]

    new_cell olpf_bank_rz_array

    # BOTTOM PLATES
    # One metal3 sheet under the whole array is RET, so every bottom plate and dummy returns there.
    paint_box m3 0.0 $array_bottom $array_right $array_top

    # MIMS AND DUMMIES
    for {set column 0} {$column < $column_count} {incr column} {
        for {set row 0} {$row < $row_count} {incr row} {
            set x [lindex $column_x $column]
            set y [lindex $row_y $row]
            if {$column == 0 || $row == 0 || $column == $column_count - 1 || $row == $row_count - 1} {
                place olpf_mim_dummy XD_${column}_$row $x $y
                continue
            }
            set unit [lindex $columns [expr {$column - 1}]]
            set device [expr {$row - 1}]
            if {$unit eq "F" && $device >= 5} {
                place olpf_mim_trim XC${device}_$column [expr {$x + $trim_dx}] [expr {$y + $trim_dy}]
            } else {
                place olpf_mim XC${device}_$column $x $y
            }
        }
    }

    # TOP PLATES
    # Metal4 bridges join the seven plates of a unit across the row gaps.
    for {set column 1} {$column < $column_count - 1} {incr column} {
        set x [lindex $column_x $column]
        for {set row 1} {$row < $row_count - 2} {incr row} {
            paint_box m4 [expr {$x - 1.0}] [lindex $row_y $row] [expr {$x + 1.0}] [lindex $row_y [expr {$row + 1}]]
        }
    }

    # R_Z
    # R_z sits in the channel left of its unit, group end at the bottom. Its unit end drops through a
    # hole in the RET sheet onto a metal3 island and climbs to the unit's top plate on metal4.
    # The island is kept 1.34 um from the capm (capm.11) and 0.4 um from the sheet (met3.3d).
    set rz_bottom [expr {[lindex $row_y 1] - $mim_height / 2.0 + 1.0}]
    set bus_g2 [expr {$array_bottom - 1.5}]
    set bus_g1 [expr {$array_bottom - 3.0}]
    set group_x [dict create]

    for {set column 1} {$column < $column_count - 1} {incr column} {
        set unit [lindex $columns [expr {$column - 1}]]
        set x [lindex $channel_x $column]
        if {$unit eq "F"} {
            set length $rz_fixed_l
            set cell olpf_rz_fixed
        } else {
            set length $rz_l
            set cell olpf_rz
        }
        set center [expr {$rz_bottom + $length / 2.0 + 2.28}]
        place $cell XZ_$column $x $center

        # Unit end
        set unit_y [expr {$center + $length / 2.0 + 1.0}]
        set_box [expr {$x - 0.75}] [expr {$unit_y - 0.75}] [expr {$x + 0.75}] [expr {$unit_y + 0.75}]
        erase m3
        stack $x $unit_y
        set row [expr {int(floor(($unit_y - $array_bottom) / $row_pitch))}]
        set plate_y [lindex $row_y $row]
        paint_box m4 [expr {$x - 0.3}] [expr {min($unit_y, $plate_y) - 0.3}] \
            [expr {$x + 0.3}] [expr {max($unit_y, $plate_y) + 0.3}]
        paint_box m4 [expr {$x - 0.3}] [expr {$plate_y - 1.0}] \
            [expr {[lindex $column_x $column] + $plate_left + 1.0}] [expr {$plate_y + 1.0}]

        # Group end
        set group_y [expr {$center - $length / 2.0 - 1.0}]
        paint_box via1 [expr {$x - 0.2}] [expr {$group_y - 0.2}] [expr {$x + 0.2}] [expr {$group_y + 0.2}]
        switch -- $unit {
            2 {set bus_y $bus_g2}
            1 {set bus_y $bus_g1}
            default {set bus_y ""}
        }
        if {$bus_y eq ""} {
            set wire_end 0.0
        } else {
            set wire_end [expr {$bus_y - 0.25}]
            paint_box via1 [expr {$x - 0.2}] [expr {$bus_y - 0.25}] [expr {$x + 0.2}] [expr {$bus_y + 0.25}]
        }
        paint_box m2 [expr {$x - 0.2}] $wire_end [expr {$x + 0.2}] [expr {$group_y + 0.2}]
        dict lappend group_x $unit $x
    }

    # GROUP BUSES
    set g2_x [dict get $group_x 2]
    set g1_x [dict get $group_x 1]
    paint_box m1 [expr {[lindex $g2_x 0] - 0.25}] [expr {$bus_g2 - 0.25}] [expr {[lindex $g2_x end] + 0.25}] [expr {$bus_g2 + 0.25}]
    paint_box m1 [expr {[lindex $g1_x 0] - 0.25}] [expr {$bus_g1 - 0.25}] [expr {[lindex $g1_x end] + 0.25}] [expr {$bus_g1 + 0.25}]

    # PINS
    # G1 and G2 leave from the wires of one of their units, G0 and TOP run straight down their channels.
    paint_box m2 [expr {[lindex $g1_x 0] - 0.2}] 0.0 [expr {[lindex $g1_x 0] + 0.2}] $bus_g1
    paint_box m2 [expr {[lindex $g2_x 1] - 0.2}] 0.0 [expr {[lindex $g2_x 1] + 0.2}] $bus_g2
    set pin_x [dict create \
        TOP [lindex [dict get $group_x F] 0] \
        G0 [lindex [dict get $group_x 0] 0] \
        G1 [lindex $g1_x 0] \
        G2 [lindex $g2_x 1]]
    dict for {name x} $pin_x {
        set olpf_pins(olpf_bank_rz_array,$name) [list metal2 [round_um [expr {$x - 0.5}]] 0.0 [round_um [expr {$x + 0.5}]] 1.0]
    }
    set ret_x [lindex $column_x 0]
    set olpf_pins(olpf_bank_rz_array,RET) [list metal3 [round_um [expr {$ret_x - 2.0}]] 0.0 [round_um [expr {$ret_x + 2.0}]] 1.0]
    paint_box m3 [expr {$ret_x - 2.0}] 0.0 [expr {$ret_x + 2.0}] $array_bottom

    foreach name {TOP G0 G1 G2 RET} {
        lassign $olpf_pins(olpf_bank_rz_array,$name) layer x1 y1 x2 y2
        paint_box $layer $x1 $y1 $x2 $y2
        label $name c $layer
        port make
    }
}

# DRAW
# The cell being edited before, if any, is loaded again, so that a caller can source this file mid-script.
set olpf_bank::previous [cellname list self]
set olpf_bank::drc_state [drc status]
drc off
olpf_bank::draw $trim_pf $rz_l $rz_fixed_l
if {$olpf_bank::previous ne "(UNNAMED)"} {
    load $olpf_bank::previous
}
if {$olpf_bank::drc_state} {
    drc on
}
