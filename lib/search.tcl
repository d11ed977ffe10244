# ------------------------------------------------------------------------------
# search.tcl   bisection between a failing and a passing bench value
# ------------------------------------------------------------------------------

namespace eval maatilekit::search {
    namespace export bisect
}

# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------
# trial is a command that takes a value in ns and returns 1 where the bench
# passes. The failing bound must lie below the passing one. Both bounds are
# tried first, and the search stops after steps halvings. It assumes one
# boundary between failing and passing values, which it cannot prove. It
# returns the least passing value, the greatest failing one and the trials
# as {value verdict} pairs.

proc maatilekit::search::bisect {trial failing passing steps} {
    if {![string is double -strict $failing] || ![string is double -strict $passing]} {
        error "the bounds $failing and $passing are not both numbers"
    }
    if {!($failing < $passing)} {
        error "the failing bound $failing ns is not below the passing bound $passing ns"
    }
    if {![string is integer -strict $steps] || $steps < 1} {
        error "step count $steps is not a positive whole number"
    }

    set trials [list]
    set passed [{*}$trial $passing]
    lappend trials [list $passing $passed]
    if {!$passed} {
        error "the trial fails at the passing bound of $passing ns"
    }
    set passed [{*}$trial $failing]
    lappend trials [list $failing $passed]
    if {$passed} {
        error "the trial passes at the failing bound of $failing ns"
    }

    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($failing + $passing) / 2.0}]
        set passed [{*}$trial $middle]
        lappend trials [list $middle $passed]
        if {$passed} {
            set passing $middle
        } else {
            set failing $middle
        }
    }
    return [list $passing $failing $trials]
}
