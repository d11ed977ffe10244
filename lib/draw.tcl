# ------------------------------------------------------------------------------
# draw.tcl   Magic painting helpers in microns
# ------------------------------------------------------------------------------

namespace eval maatilekit::draw {
    namespace export snap rect square pin pin_at tag new_cell boundary place write

    # manufacturing grid, um
    variable grid 0.005

    # drawn sizes of Magic contact types, um
    variable cuts {
        pc      0.17
        ndc     0.17
        pdc     0.17
        psc     0.17
        nsc     0.17
        mcon    0.17
        via1    0.26
        via2    0.28
        via3    0.32
    }
}

# ------------------------------------------------------------------------------
# Coordinates
# ------------------------------------------------------------------------------

proc maatilekit::draw::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# Named area so that Magic's box stays reachable, since Magic refuses ::box.
proc maatilekit::draw::area {x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty box $x1 $y1 $x2 $y2"
    }
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
}

# ------------------------------------------------------------------------------
# Paint
# ------------------------------------------------------------------------------

proc maatilekit::draw::rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# A contact square of the type's drawn size, centred on x y.
proc maatilekit::draw::square {layer x y} {
    variable cuts
    if {![dict exists $cuts $layer]} {
        error "no drawn size for contact type $layer"
    }
    set half [expr {[dict get $cuts $layer] / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
                [expr {$x + $half}] [expr {$y + $half}]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

proc maatilekit::draw::pin {name layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# A label that names an inner net, with no port.
proc maatilekit::draw::tag {name layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
}

# A port on a square of side 2 half, centred on x and y.
proc maatilekit::draw::pin_at {name layer x y {half 0.1}} {
    pin $name $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

proc maatilekit::draw::new_cell {name} {
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        error "cell $name is already drawn in this session"
    }
    cellname create $name
    load $name
}

# The abutment box that the tiler steps by, independent of overhanging paint.
# Magic parses property values in the current units, so internal units are set
# for the call and the previous setting restored.
proc maatilekit::draw::boundary {width height} {
    area 0 0 $width $height
    set bounds   [box values]
    set previous [lindex [units] 0]
    units internal
    property FIXED_BBOX $bounds
    units $previous
}

# Place cell with its origin at x y, mirrored by transform (none, h, v or 180).
proc maatilekit::draw::place {cell x y transform} {
    set at [list child 0 0 parent [snap $x]um [snap $y]um]
    if {$transform eq "none"} {
        getcell $cell {*}$at
    } else {
        getcell $cell {*}$at $transform
    }
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

proc maatilekit::draw::write {cell folder} {
    load $cell
    file mkdir [file join $folder gds] [file join $folder mag]
    gds write [file join $folder gds $cell]

    # Saving under a path renames the cell in memory, so it comes last.
    save [file join $folder mag $cell]
}
