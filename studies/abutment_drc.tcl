# Two mos_resistor copies abutted at the bounding box, checked with Magic's full DRC deck

proc fail {message} {
    puts stderr "abutment_drc: $message"
    exit 1
}

# Magic falls back to its own technology without a word when the kit's rc file is missing
if {![string match sky130* [tech name]]} {
    fail "Magic has loaded the [tech name] technology, not sky130A"
}

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists ::env(BREVE_GDS)]} {
    set gds $::env(BREVE_GDS)
} else {
    set gds [file join $root build gds mos_resistor.gds]
}
if {![file isfile $gds]} {
    fail "no GDS at $gds"
}

# Cell under test
snap internal
drc style drc(full)
if {[drc list style] ne "drc(full)"} {
    fail "Magic has no drc(full) style"
}
gds read $gds
if {[lsearch -exact [cellname list allcells] mos_resistor] < 0} {
    fail "$gds holds no mos_resistor cell"
}
load mos_resistor
select top cell
lassign [box values] cell_x0 cell_y0 cell_x1 cell_y1
set width [expr {$cell_x1 - $cell_x0}]
set height [expr {$cell_y1 - $cell_y0}]
puts [format "mos_resistor from %s, abutted at box %.3f %.3f %.3f %.3f um" $gds \
    [magic::i2u $cell_x0] [magic::i2u $cell_y0] [magic::i2u $cell_x1] [magic::i2u $cell_y1]]

# Centre of the X port, where the net of the first copy is picked up
box values 0 0 0 0
findlabel X
lassign [box values] label_x0 label_y0 label_x1 label_y1
if {$label_x1 == 0 && $label_y1 == 0} {
    fail "mos_resistor has no X label"
}
set probe_x [expr {($label_x0 + $label_x1) / 2}]
set probe_y [expr {($label_y0 + $label_y1) / 2}]

# Offset of each orientation's bounding box from the instance origin, from a trial placement
# in a cell of its own, because Magic refuses a copy placed exactly on another
cellname create placement_trial
load placement_trial
set offsets [dict create]
foreach orientation {0 h v} {
    box values 0 0 0 0
    set trial [getcell mos_resistor $orientation child 0 0 parent 0 0]
    lassign [box values] placed_x0 placed_y0
    dict set offsets $orientation [list $placed_x0 $placed_y0]
    select cell $trial
    delete
}

# Places a copy in the edit cell with its bounding box's lower-left corner at x y (internal units)
proc place_copy {name orientation x y} {
    lassign [dict get $::offsets $orientation] placed_x0 placed_y0
    box values 0 0 0 0
    set instance [getcell mos_resistor $orientation child 0 0 parent \
        [expr {$x - $placed_x0}]i [expr {$y - $placed_y0}]i]
    lassign [box values] x0 y0
    if {$x0 != $x || $y0 != $y} {
        fail "$name placed at $x0 $y0, not $x $y"
    }
    select cell $instance
    identify $name
    select clear
}

# Second copy of each arrangement: orientation and lower-left corner, the first copy at the origin.
# h mirrors left to right and v top to bottom. MA1 and its deep n-well sit on the west side.
set arrangements [list \
    lone {} \
    side_by_side [list 0 $width 0] \
    stacked [list 0 0 $height] \
    stacked_flipped [list v 0 $height] \
    mirrored_ma1_facing [list h [expr {-$width}] 0] \
    mirrored_ma2_facing [list h $width 0]]

foreach {arrangement second} $arrangements {
    cellname create $arrangement
    load $arrangement
    place_copy first 0 $cell_x0 $cell_y0
    if {$second ne {}} {
        lassign $second orientation x y
        place_copy second $orientation [expr {$cell_x0 + $x}] [expr {$cell_y0 + $y}]
    }

    # Flat copy, so that every error is counted in one cell
    flatten ${arrangement}_flat
    load ${arrangement}_flat
    select top cell
    drc check
    drc catchup
    set found [drc listall why]

    set total 0
    set rules [dict create]
    foreach {why boxes} $found {
        if {![regexp {\(([^()]+)\)\s*$} $why -> rule]} {
            set rule $why
        }
        dict incr rules $rule [llength $boxes]
        incr total [llength $boxes]
    }

    # X joined when the second copy's X label is on the first copy's X net
    set joined -
    if {$second ne {}} {
        box values $probe_x $probe_y [expr {$probe_x + 1}] [expr {$probe_y + 1}]
        select net
        set labels [lindex [what -list] 1]
        select clear
        set joined no
        foreach label $labels {
            if {[lindex $label 0] eq "second.X"} {
                set joined yes
            }
        }
    }

    puts [format "%-20s errors %3d  X joined %s" $arrangement $total $joined]
    dict for {rule count} $rules {
        puts [format "    %-12s %3d" $rule $count]
    }
}

quit -noprompt
