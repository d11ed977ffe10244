#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# recovery_edge.tcl   edge spacing at which the reset-recovery edge is served
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require maatilekit

namespace eval maatilekit::recovery_edge {
    variable figures {errors served gated word edge_after_reset_ns t_gclk1_ns}
    variable gated_figures {t_gclk2_ns gclk_shift_ns}
}

# ------------------------------------------------------------------------------
# Figures of one run
# ------------------------------------------------------------------------------
# A run must print each figure once as a number, and served and gated must
# be 0 or 1. An edge that is gated must also print its GCLK delay and its
# shift. Anything else is an error, never a verdict.

proc maatilekit::recovery_edge::read_figures {output} {
    variable figures
    variable gated_figures
    set parsed [maatilekit::spice::figures $output]
    set result [dict create]
    foreach name $figures {
        dict set result $name [number $parsed $name]
    }
    foreach name {served gated} {
        set value [dict get $result $name]
        if {$value != 0 && $value != 1} {
            error "figure $name is $value, not 0 or 1"
        }
    }
    foreach name $gated_figures {
        if {[dict get $result gated] == 1} {
            dict set result $name [number $parsed $name]
        } else {
            dict set result $name nan
        }
    }
    return $result
}

proc maatilekit::recovery_edge::number {parsed name} {
    set value [maatilekit::spice::figure $parsed $name]
    if {![string is double -strict $value]} {
        error "figure $name is not a number: $value"
    }
    return $value
}

# ------------------------------------------------------------------------------
# One run at a gap
# ------------------------------------------------------------------------------
# The sign-off run's deck is copied with every line of the gap parameter
# replaced, since the command writes the row's value before and after the
# bench's own line. The temperature is replaced where one is given.

proc maatilekit::recovery_edge::deck {source gap temp} {
    set text [maatilekit::search::read_run $source]
    set text [maatilekit::search::parameter $text gap [format %.4fn $gap]]
    return [maatilekit::search::point_at $text $source $temp]
}

proc maatilekit::recovery_edge::run {source folder temp gap} {
    set text [deck $source $gap $temp]
    set run [file join $folder [format "gap_%.4f" $gap]]
    set output [maatilekit::spice::run $text $run]
    set result [read_figures $output]
    set second "no second GCLK pulse"
    if {[dict get $result gated]} {
        set second [format "then %.4f ns, shift %+.4f ns" [dict get $result t_gclk2_ns] \
            [dict get $result gclk_shift_ns]]
    }
    puts [format "%9.4f ns  %-7s  errors %d  word %d  edge after RST_B %+.4f ns  GCLK %.4f ns %s" \
        $gap [expr {[dict get $result served] ? "served" : "refused"}] \
        [expr {int([dict get $result errors])}] [expr {int([dict get $result word])}] \
        [dict get $result edge_after_reset_ns] [dict get $result t_gclk1_ns] $second]
    flush stdout
    return [expr {int([dict get $result served])}]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc usage {} {
    puts stderr [join {
        "usage: tclsh sizing/recovery_edge.tcl --source RUN --folder FOLDER --low NS --high NS --steps N"
        "                                      \[--temp C\]"
        "RUN is a sign-off run folder of the recovery bench, holding run.sp and cells.spice."
        "LOW must give an edge that is refused and HIGH one that is served."
    } \n]
    exit 2
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options [dict create --temp ""]
    if {[llength $argv] % 2} {
        usage
    }
    foreach {option value} $argv {
        if {$option ni {--source --folder --low --high --steps --temp}} {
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
    set trial [list maatilekit::recovery_edge::run [dict get $options --source] $folder \
        [dict get $options --temp]]
    lassign [maatilekit::search::bisect $trial [dict get $options --low] \
        [dict get $options --high] [dict get $options --steps]] served refused
    puts [format "shortest gap served %.4f ns, longest refused %.4f ns" $served $refused]
}
