# ------------------------------------------------------------------------------
# cycle.tcl   internal cycle timing of the macro
# ------------------------------------------------------------------------------

namespace eval maatilekit::cycle {

    # Intervals of the self-timed cycle in ns. The write window is the time
    # from the word line and WDEN rising to both falling, at half supply.
    variable plan {
        write_window  1.0
    }
}

# ------------------------------------------------------------------------------
# One interval by name
# ------------------------------------------------------------------------------

proc maatilekit::cycle::value {name} {
    variable plan
    if {![dict exists $plan $name]} {
        error "the cycle plan has no interval named $name"
    }
    return [dict get $plan $name]
}
