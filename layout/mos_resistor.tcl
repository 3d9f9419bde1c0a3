# mos_resistor: MA1 in an isolated p-well over deep n-well, MA2 in the substrate beside it

# Magic exits 0 after an uncaught error in its start-up script, so a failed source must exit here
if {[catch {source [file join [file dirname [info script]] common.tcl]} message]} {
    puts stderr "mos_resistor: $message"
    exit 1
}

# Kit device of one unit, gate contact on top only so that the sources can leave downwards
proc unit_cell {name device} {
    if {[dict get $device model] ne "nfet_01v8"} {
        error "$name must be an nfet_01v8, not [dict get $device model]"
    }
    return [breve::fet_cell [dict get $device model] [dict get $device w] [dict get $device l] \
        [dict get $device nf] topc 1 botc 0]
}

# Width of a row of units, from the first unit's bounding box to the last one's
proc row_width {master units gap} {
    lassign [dict get [breve::fet_geometry $master] bbox] x0 y0 x1 y1
    return [expr {$units * ($x1 - $x0) + ($units - 1) * $gap}]
}

# Places a row of units from x_left with their origins on y = 0. Drains are joined to the
# gate bar on metal1 and sources drop on li into the ring whose inner tap edge is
# ring_bottom. Returns the first drain contact centre.
proc draw_row {master units prefix x_left gap ring_bottom} {
    set strip 0.115
    set geometry [breve::fet_geometry $master]
    lassign [dict get $geometry bbox] box_x0 box_y0 box_x1 box_y1
    lassign [dict get $geometry diff] diff_x0 diff_y0 diff_x1 diff_y1
    lassign [dict get $geometry gate_top] gate_x0 gate_y0 gate_x1 gate_y1
    set bar_y0 [expr {$gate_y0 - 0.03}]
    set bar_y1 [expr {$gate_y1 + 0.03}]
    set pitch [expr {$box_x1 - $box_x0 + $gap}]

    set contacts {}
    for {set unit 0} {$unit < $units} {incr unit} {
        set x [expr {$x_left - $box_x0 + $unit * $pitch}]
        breve::place $master $x 0 0 ${prefix}_$unit

        # The generator puts a drain at the left end, then alternates source and drain
        set index 0
        foreach offset [dict get $geometry sd] {
            set cx [expr {$x + $offset}]
            lappend contacts $cx
            if {$index % 2 == 0} {
                breve::rect m1 [expr {$cx - $strip}] $diff_y1 [expr {$cx + $strip}] $bar_y1
            } else {
                breve::rect li [expr {$cx - 0.085}] [expr {$ring_bottom - 0.1}] \
                    [expr {$cx + 0.085}] [expr {$diff_y0 + 0.1}]
            }
            incr index
        }
    }
    breve::rect m1 [expr {[lindex $contacts 0] - $strip}] $bar_y0 \
        [expr {[lindex $contacts end] + $strip}] $bar_y1
    return [list [lindex $contacts 0] [expr {($diff_y0 + $diff_y1) / 2.0}]]
}

breve::main {
    set cell mos_resistor
    set sizes [breve::read_sizes]
    set upper [breve::device $sizes MA1]
    set lower [breve::device $sizes MA2]

    # Layout constants
    set unit_gap 0.28
    set ring_width 0.41
    set tap_space_x 0.28
    set tap_space_y 0.2
    set well_space 0.13
    set track_width 0.32

    # The n-well band overlaps the deep n-well edge by 1.03 um inside and 0.4 um outside,
    # and holds the n+ ring 0.215 um in from its outer edge
    set dnwell_inside 1.03
    set band [expr {$dnwell_inside + 0.4}]
    set band_tap 0.215

    breve::new_cell $cell
    set upper_cell [unit_cell MA1 $upper]
    set lower_cell [unit_cell MA2 $lower]

    # Ring heights, from the taller of the two units
    set box_y0 0.0
    set box_y1 0.0
    foreach master [list $upper_cell $lower_cell] {
        lassign [dict get [breve::fet_geometry $master] bbox] x0 y0 x1 y1
        set box_y0 [expr {min($box_y0, $y0)}]
        set box_y1 [expr {max($box_y1, $y1)}]
    }
    set inner_y0 [expr {$box_y0 - $tap_space_y}]
    set inner_y1 [expr {$box_y1 + $tap_space_y}]
    set ring_y0 [expr {$inner_y0 - $ring_width}]
    set ring_y1 [expr {$inner_y1 + $ring_width}]
    set well_y0 [expr {$ring_y0 - $well_space}]
    set well_y1 [expr {$ring_y1 + $well_space}]
    set cell_y0 [expr {$well_y0 - $band}]
    set cell_y1 [expr {$well_y1 + $band}]

    # Columns from the left: n-well band, MA1 ring, MA1, MA1 ring, band, MA2 ring, MA2, MA2 ring
    set cell_x0 0.0
    set well_x0 [expr {$cell_x0 + $band}]
    set upper_ring_x0 [expr {$well_x0 + $well_space}]
    set upper_x0 [expr {$upper_ring_x0 + $ring_width + $tap_space_x}]
    set upper_x1 [expr {$upper_x0 + [row_width $upper_cell [dict get $upper units] $unit_gap]}]
    set upper_ring_x1 [expr {$upper_x1 + $tap_space_x + $ring_width}]
    set well_x1 [expr {$upper_ring_x1 + $well_space}]
    set lower_ring_x0 [expr {$well_x1 + $band + $well_space}]
    set lower_x0 [expr {$lower_ring_x0 + $ring_width + $tap_space_x}]
    set lower_x1 [expr {$lower_x0 + [row_width $lower_cell [dict get $lower units] $unit_gap]}]
    set lower_ring_x1 [expr {$lower_x1 + $tap_space_x + $ring_width}]

    # MA1 in the isolated p-well, p+ ring on X
    set upper_drain [draw_row $upper_cell [dict get $upper units] MA1 $upper_x0 $unit_gap $inner_y0]
    breve::guard_ring p $upper_ring_x0 $ring_y0 $upper_ring_x1 $ring_y1 $ring_width

    # Deep n-well with its n-well band and n+ ring on VDD
    breve::rect dnwell [expr {$well_x0 - $dnwell_inside}] [expr {$well_y0 - $dnwell_inside}] \
        [expr {$well_x1 + $dnwell_inside}] [expr {$well_y1 + $dnwell_inside}]
    set band_x1 [expr {$well_x1 + $band}]
    breve::rect nwell $cell_x0 $cell_y0 $well_x0 $cell_y1
    breve::rect nwell $well_x1 $cell_y0 $band_x1 $cell_y1
    breve::rect nwell $well_x0 $cell_y0 $well_x1 $well_y0
    breve::rect nwell $well_x0 $well_y1 $well_x1 $cell_y1
    set vdd_x0 [expr {$cell_x0 + $band_tap}]
    set vdd_y0 [expr {$cell_y0 + $band_tap}]
    set vdd_y1 [expr {$cell_y1 - $band_tap}]
    breve::guard_ring n $vdd_x0 $vdd_y0 [expr {$band_x1 - $band_tap}] $vdd_y1 $ring_width

    # MA2 in the substrate, p+ ring on VSS
    set lower_drain [draw_row $lower_cell [dict get $lower units] MA2 $lower_x0 $unit_gap $inner_y0]
    breve::guard_ring p $lower_ring_x0 $ring_y0 $lower_ring_x1 $ring_y1 $ring_width

    # VDD: MA1 drains and gates across the X ring on metal2 to the n+ ring
    set half_track [expr {$track_width / 2.0}]
    lassign $upper_drain drain_x drain_y
    set vdd_x [expr {$vdd_x0 + $ring_width / 2.0}]
    breve::via_at via1 $drain_x $drain_y
    breve::via_at via1 $vdd_x $drain_y
    breve::rect m2 [expr {$vdd_x - $half_track}] [expr {$drain_y - $half_track}] \
        [expr {$drain_x + $half_track}] [expr {$drain_y + $half_track}]

    # X: MA2 drains and gates on metal2 to the east side of the X ring, and a metal2
    # strip over that side from the bottom edge of the cell to the top
    lassign $lower_drain drain_x drain_y
    set x_x [expr {$upper_ring_x1 - $ring_width / 2.0}]
    breve::via_at via1 $drain_x $drain_y
    breve::via_at via1 $x_x $drain_y
    breve::rect m2 [expr {$x_x - $half_track}] [expr {$drain_y - $half_track}] \
        [expr {$drain_x + $half_track}] [expr {$drain_y + $half_track}]
    breve::rect m2 [expr {$x_x - $half_track}] $cell_y0 [expr {$x_x + $half_track}] $cell_y1

    # Ports
    breve::port_label VDD 1 m1 $vdd_x0 $vdd_y0 [expr {$vdd_x0 + $ring_width}] $vdd_y1 power
    breve::port_label VSS 2 m1 [expr {$lower_ring_x1 - $ring_width}] $ring_y0 $lower_ring_x1 $ring_y1 ground
    breve::port_label X 3 m2 [expr {$x_x - $half_track}] $cell_y0 [expr {$x_x + $half_track}] $cell_y1

    breve::write_gds $cell

    # Magic reports GDS generation problems only as feedback areas
    if {[feedback count] > 0} {
        feedback find 1
        feedback why
        error "GDS output of $cell reported [feedback count] problems"
    }
}
