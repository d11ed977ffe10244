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

# ------------------------------------------------------------------------------
# Decks of a run folder
# ------------------------------------------------------------------------------

set folder [scratch search]

proc run_folder {name files} {
    set path [file join $::folder $name]
    file delete -force $path
    file mkdir $path
    foreach {file text} $files {
        set handle [open [file join $path $file] w]
        puts -nonewline $handle $text
        close $handle
    }
    return $path
}

set run_deck "* run at ss\n.temp 125\n.include cells.spice\n.param period = 8n\n.end\n"

test search-deck-1 {the deck is read, pointed at its cells and its temperature replaced} -body {
    set source [run_folder whole [list run.sp $run_deck cells.spice "* cells\n"]]
    set deck [maatilekit::search::point_at [maatilekit::search::read_run $source] $source -40]
    list [string match "*\n.temp -40\n*" $deck] \
        [string match "*.include \"[file join $source cells.spice]\"*" $deck] \
        [string match "*.temp 125*" $deck]
} -result {1 1 0}

test search-deck-2 {an empty temperature keeps the run's own} -body {
    set source [run_folder whole [list run.sp $run_deck cells.spice "* cells\n"]]
    set deck [maatilekit::search::point_at [maatilekit::search::read_run $source] $source ""]
    string match "*\n.temp 125\n*" $deck
} -result 1

test search-deck-3 {a run folder without its cells fails} -body {
    set source [run_folder bare [list run.sp $run_deck]]
    maatilekit::search::read_run $source
} -returnCodes error -match glob -result {*bare/cells.spice is missing}

test search-deck-4 {a run folder without its deck fails} -body {
    set source [run_folder empty [list cells.spice "* cells\n"]]
    maatilekit::search::read_run $source
} -returnCodes error -match glob -result {*empty/run.sp is missing}

test search-deck-5 {a line that is not there fails} -body {
    maatilekit::search::replace $run_deck {^\.param offset = .*$} ".param offset = 0.3"
} -returnCodes error -result {the deck holds 0 lines matching '^\.param offset = .*$', not one}

test search-deck-6 {a line that stands twice fails} -body {
    maatilekit::search::replace "$run_deck.temp 27\n" {^\.temp .*$} ".temp -40"
} -returnCodes error -result {the deck holds 2 lines matching '^\.temp .*$', not one}

test search-deck-7 {a deck without a temperature line fails where one is given} -body {
    set source [run_folder whole [list run.sp $run_deck cells.spice "* cells\n"]]
    maatilekit::search::point_at "* run\n.include cells.spice\n" $source -40
} -returnCodes error -result {the deck holds 0 lines matching '^\.temp .*$', not one}

test search-deck-8 {every line of a parameter is replaced} -body {
    set text ".param offset=0.27\n.param offset = 1.000\n* bench\n.param offset=0.27\n"
    maatilekit::search::parameter $text offset 0.3000
} -result ".param offset = 0.3000\n.param offset = 0.3000\n* bench\n.param offset = 0.3000\n"

test search-deck-9 {a parameter that is not there fails} -body {
    maatilekit::search::parameter $run_deck offset 0.3000
} -returnCodes error -result {the deck holds no line of the parameter offset}

test search-deck-10 {a parameter whose name only begins the same is left} -body {
    maatilekit::search::parameter ".param offsets = 2\n.param offset = 1\n" offset 0.5
} -result ".param offsets = 2\n.param offset = 0.5\n"

cleanupTests
