# ------------------------------------------------------------------------------
# search.test   bisection shared by the cycle, recovery and timing searches
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] harness.tcl]
package require maatilekit

# ------------------------------------------------------------------------------
# Offsets
# ------------------------------------------------------------------------------
# A stand-in trial passes at and above a boundary of 0.305 ns.

proc offset_trial {offset} {
    return [expr {$offset >= 0.305}]
}

test search-bisect-1 {the search closes on the boundary in 10 ps} -body {
    lassign [maatilekit::search::bisect offset_trial -1.0 1.56 8] passing failing trials
    list [format %.4f $passing] [format %.4f $failing] [llength $trials] \
        [lmap trial [lrange $trials 0 1] {format "%.2f %d" {*}$trial}]
} -result {0.3100 0.3000 10 {{1.56 1} {-1.00 0}}}

test search-bisect-2 {a passing bound that fails is refused} -body {
    maatilekit::search::bisect offset_trial -1.0 0.30 4
} -returnCodes error -result {the trial fails at the passing bound of 0.30 ns}

test search-bisect-3 {a failing bound that passes is refused} -body {
    maatilekit::search::bisect offset_trial 0.31 1.56 4
} -returnCodes error -result {the trial passes at the failing bound of 0.31 ns}

test search-bisect-4 {bounds in the wrong order are refused} -body {
    maatilekit::search::bisect offset_trial 1.56 -1.0 4
} -returnCodes error -result {the failing bound 1.56 ns is not below the passing bound -1.0 ns}

test search-bisect-5 {a step count of zero is refused} -body {
    maatilekit::search::bisect offset_trial -1.0 1.56 0
} -returnCodes error -result {step count 0 is not a positive whole number}

test search-bisect-6 {a garbled failing bound is refused} -body {
    maatilekit::search::bisect offset_trial -1.0ns 1.56 4
} -returnCodes error -result {the bounds -1.0ns and 1.56 are not both numbers}

test search-bisect-7 {a garbled passing bound is refused} -body {
    maatilekit::search::bisect offset_trial -1.0 "" 4
} -returnCodes error -result {the bounds -1.0 and  are not both numbers}

test search-bisect-8 {a garbled step count is refused} -body {
    maatilekit::search::bisect offset_trial -1.0 1.56 four
} -returnCodes error -result {step count four is not a positive whole number}

# ------------------------------------------------------------------------------
# Periods
# ------------------------------------------------------------------------------
# A stand-in trial passes at and above a cycle of 6.30 ns. The greatest
# failing value must stay below the least passing one, both within one
# last step of the boundary.

proc period_trial {period} {
    return [expr {$period >= 6.3}]
}

test search-bisect-9 {the search closes on a cycle from both sides} -body {
    lassign [maatilekit::search::bisect period_trial 4.0 9.0 8] shortest longest trials
    set step [expr {5.0 / 256}]
    list [expr {$shortest >= 6.3 && $shortest - 6.3 < $step + 1e-9}] \
        [expr {$longest < 6.3 && 6.3 - $longest < $step + 1e-9}] \
        [format %.6f [expr {$shortest - $longest}]] [llength $trials]
} -result {1 1 0.019531 10}

test search-bisect-10 {the greatest failing trial is returned, not the last} -body {
    lassign [maatilekit::search::bisect period_trial 6.0 9.0 2] shortest longest trials
    list $shortest $longest [lmap trial $trials {lindex $trial 0}]
} -result {6.75 6.0 {9.0 6.0 7.5 6.75}}

test search-bisect-11 {a trial that errs stops the search} -body {
    proc broken_trial {period} {
        error "ngspice did not start"
    }
    maatilekit::search::bisect broken_trial 4.0 9.0 4
} -returnCodes error -result {ngspice did not start}

cleanupTests
