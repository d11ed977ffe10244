# ------------------------------------------------------------------------------
# search.tcl   bisection and run decks of the bench searches
# ------------------------------------------------------------------------------

namespace eval maatilekit::search {
    namespace export bisect replace parameter read_run point_at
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

# ------------------------------------------------------------------------------
# Decks of a sign-off run folder
# ------------------------------------------------------------------------------
# A search reruns the deck that the sign-off command left in a run folder,
# beside the extracted cells it includes. A line that replace rewrites must
# appear exactly once.

proc maatilekit::search::replace {text pattern line} {
    set count [regsub -all -line $pattern $text $line text]
    if {$count != 1} {
        error "the deck holds $count lines matching '$pattern', not one"
    }
    return $text
}

# The sign-off command writes a row's value of a parameter before and after
# the bench's own line, so every line of the parameter is replaced.

proc maatilekit::search::parameter {text name value} {
    set count [regsub -all -line "^\\.param $name\\s*=.*\$" $text ".param $name = $value" text]
    if {$count < 1} {
        error "the deck holds no line of the parameter $name"
    }
    return $text
}

proc maatilekit::search::read_run {source} {
    set deck [maatilekit::sizing::text [file join $source run.sp]]
    if {![file readable [file join $source cells.spice]]} {
        error "[file join $source cells.spice] is missing"
    }
    return $deck
}

# The deck's include of its cells is made absolute, so that it runs in
# another folder, and its temperature is replaced where one is given.

proc maatilekit::search::point_at {deck source temp} {
    set deck [replace $deck {^\.include cells\.spice$} \
        ".include \"[file normalize [file join $source cells.spice]]\""]
    if {$temp ne ""} {
        set deck [replace $deck {^\.temp .*$} ".temp $temp"]
    }
    return $deck
}
