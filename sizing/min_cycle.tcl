#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# min_cycle.tcl   shortest passing cycle of the pattern bench
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require maatilekit

namespace eval maatilekit::cycle_search {
    variable bits_expected 64
}

# ------------------------------------------------------------------------------
# Verdict of one run
# ------------------------------------------------------------------------------
# A run passes only where it printed each figure once, every bit was
# checked and no bit was wrong. Anything else fails.

proc maatilekit::cycle_search::verdict {figures} {
    variable bits_expected
    foreach name {errors bits_checked deselect_errors} {
        set value [maatilekit::spice::figure $figures $name]
        if {![string is double -strict $value]} {
            error "figure $name is not a number: $value"
        }
        set $name $value
    }
    return [expr {$errors == 0 && $deselect_errors == 0 && $bits_checked == $bits_expected}]
}

# ------------------------------------------------------------------------------
# One run of the bench at a period
# ------------------------------------------------------------------------------
# The sign-off run's deck is copied with its period, and its temperature
# where one is given, replaced. Each replaced line must appear exactly once.
# A deck typed out by benches/pattern_deck.tcl may take the place of the
# bench below the run's header, which ends at the include of its cells.
# Nets inside the extracted macro are flat there, so the dots of a path
# below xdut become underscores, as the sign-off command writes them.

proc maatilekit::cycle_search::splice {deck bench} {
    set marker ".include cells.spice\n"
    set index [string first $marker $deck]
    if {$index < 0 || [string first $marker $deck [expr {$index + 1}]] >= 0} {
        error "the run's deck does not include cells.spice exactly once"
    }
    set lines [split $bench \n]
    if {![string match "\\* pattern.sp *" [lindex $lines 0]]} {
        error "the bench does not start with the pattern deck's title line"
    }
    set body [join [lrange $lines 1 end] \n]
    set flat ""
    while {[regexp -indices {v\(xdut\.([^)]*)\)} $body whole path]} {
        append flat [string range $body 0 [expr {[lindex $path 0] - 1}]]
        append flat [string map {. _} [string range $body {*}$path]]
        set body [string range $body [expr {[lindex $path 1] + 1}] end]
    }
    append flat $body
    return [string cat [string range $deck 0 [expr {$index + [string length $marker] - 1}]] $flat]
}

proc maatilekit::cycle_search::run {source bench folder temp period} {
    set deck [maatilekit::search::read_run $source]
    if {$bench ne ""} {
        set handle [open $bench r]
        set deck [splice $deck [read $handle]]
        close $handle
    }
    set deck [maatilekit::search::replace $deck {^\.param period = .*$} \
        [format ".param period = %.4fn" $period]]
    set deck [maatilekit::search::point_at $deck $source $temp]

    # A run that ngspice voids counts as failing, which can only lengthen
    # the shortest cycle found.
    set run [file join $folder [format "period_%.4f" $period]]
    if {[catch {maatilekit::spice::run $deck $run} output]} {
        puts [format "%8.4f ns  fail  void run: %s" $period [lindex [split $output \n] 0]]
        flush stdout
        return 0
    }
    set figures [maatilekit::spice::figures $output]
    set passed [verdict $figures]
    set read [expr {[dict exists $figures t_read_ns] ? [maatilekit::spice::figure $figures t_read_ns] : "-"}]
    puts [format "%8.4f ns  %-4s  errors %s  deselect errors %s  bits %s  slowest read %s ns" $period \
        [expr {$passed ? "pass" : "fail"}] [maatilekit::spice::figure $figures errors] \
        [maatilekit::spice::figure $figures deselect_errors] \
        [maatilekit::spice::figure $figures bits_checked] $read]
    flush stdout
    return $passed
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc usage {} {
    puts stderr [join {
        "usage: tclsh sizing/min_cycle.tcl --source RUN --folder FOLDER --low NS --high NS --steps N"
        "                                  \[--temp C\] \[--deck BENCH\]"
        "RUN is a sign-off run folder of the pattern bench, holding run.sp and cells.spice."
        "BENCH is a deck typed out by benches/pattern_deck.tcl that replaces the run's bench."
    } \n]
    exit 2
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options [dict create --temp "" --deck ""]
    if {[llength $argv] % 2} {
        usage
    }
    foreach {option value} $argv {
        if {$option ni {--source --folder --low --high --steps --temp --deck}} {
            usage
        }
        dict set options $option $value
    }
    foreach option {--source --folder --low --high --steps} {
        if {![dict exists $options $option]} {
            usage
        }
    }
    set folder [dict get $options --folder]
    file mkdir $folder
    set trial [list maatilekit::cycle_search::run [dict get $options --source] \
        [dict get $options --deck] $folder [dict get $options --temp]]
    lassign [maatilekit::search::bisect $trial [dict get $options --low] \
        [dict get $options --high] [dict get $options --steps]] shortest longest
    puts [format "shortest passing cycle %.4f ns, longest failing %.4f ns" $shortest $longest]
}
