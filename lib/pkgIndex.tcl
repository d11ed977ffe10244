# ------------------------------------------------------------------------------
# pkgIndex.tcl   package index of the maatilekit library
# ------------------------------------------------------------------------------

package ifneeded maatilekit 0.1 [list apply {{dir} {
    source [file join $dir sizing.tcl]
    source [file join $dir spice.tcl]
    source [file join $dir search.tcl]
    source [file join $dir cycle.tcl]
    source [file join $dir pattern.tcl]
    package provide maatilekit 0.1
}} $dir]

package ifneeded maatilekit::layout 0.1 [list apply {{dir} {
    package require maatilekit
    source [file join $dir draw.tcl]
    source [file join $dir rows.tcl]
    source [file join $dir bitcell.tcl]
    source [file join $dir senseamp.tcl]
    source [file join $dir periphery.tcl]
    source [file join $dir tiler.tcl]
    source [file join $dir slice.tcl]
    source [file join $dir core.tcl]
    source [file join $dir control.tcl]
    package provide maatilekit::layout 0.1
}} $dir]
