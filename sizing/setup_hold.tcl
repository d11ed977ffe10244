#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# setup_hold.tcl   setup and hold boundaries of the macro's inputs
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require maatilekit

namespace eval maatilekit::setup_hold {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # greatest difference between the offset asked for and the deck's own
    # measure of it, in ns
    variable tolerance 0.002
}

# ------------------------------------------------------------------------------
# Verdict of one run
# ------------------------------------------------------------------------------
# A run passes only where it printed each figure once, made exactly the
# deck's count of bit checks and found no error. Anything else fails.

proc maatilekit::setup_hold::verdict {figures checks} {
    foreach name {errors checked offset_ns} {
        set value [maatilekit::spice::figure $figures $name]
        if {![string is double -strict $value]} {
            error "figure $name is not a number: $value"
        }
        set $name $value
    }
    if {![string is integer -strict $checks] || $checks < 1} {
        error "bit check count $checks is not a positive whole number"
    }
    return [expr {$errors == 0 && $checked == $checks}]
}

# The deck measures the offset that it applied, so that an offset that was
# not put into the deck stops the search.
proc maatilekit::setup_hold::applied {figures offset} {
    variable tolerance
    set measured [maatilekit::spice::figure $figures offset_ns]
    if {![string is double -strict $measured]} {
        error "figure offset_ns is not a number: $measured"
    }
    if {abs($measured - $offset) > $tolerance} {
        error [format "the deck applied an offset of %.4f ns, not %.4f ns" $measured $offset]
    }
    return $measured
}

# ------------------------------------------------------------------------------
# The run's deck
# ------------------------------------------------------------------------------
# The sign-off run's deck is copied with its offset, and its temperature
# where one is given, replaced. Each replaced line must appear exactly once,
# as in a run folder of signoff sim. A row's run folder, which holds the
# row's offset on two more lines, is refused.

# The sign-off command keeps each run in spec/BENCH/CORNER and drops the
# deck's comments, so the bench is named by the folder and its count of bit
# checks comes from the generator's plan.

proc maatilekit::setup_hold::bench_of {source} {
    set bench [file tail [file dirname [file normalize $source]]]
    if {![regexp {^timing_(cs|addr|din|we)_(setup|hold)$} $bench -> input figure]} {
        error "run folder $source does not lie in the folder of a timing bench"
    }
    return [list $bench $input $figure]
}

proc maatilekit::setup_hold::checks {input} {
    variable root
    if {![namespace exists ::maatilekit::timing_deck]} {
        uplevel #0 [list source [file join $root benches timing_deck.tcl]]
    }
    lassign [maatilekit::timing_deck::expected $input] checks
    return [expr {[llength $checks] * $maatilekit::timing_deck::bits}]
}

# process and temperature from the title line of the run's deck
proc maatilekit::setup_hold::point {deck temp} {
    if {![regexp {^\* run at (\w+), [0-9.]+ V, (-?[0-9.]+) C(,[^\n]*)?\n} $deck -> process title_temp]} {
        error "the deck's title line names no point"
    }
    if {$temp eq ""} {
        set temp $title_temp
    }
    return [list $process $temp]
}

proc maatilekit::setup_hold::folder_of {folder offset} {
    return [file join $folder [format "offset_%+.4f" $offset]]
}

proc maatilekit::setup_hold::deck_text {source temp offset} {
    set deck [maatilekit::search::read_run $source]
    set deck [maatilekit::search::replace $deck {^\.param offset\s*=.*$} \
        [format ".param offset = %.4f" $offset]]
    return [maatilekit::search::point_at $deck $source $temp]
}

# ------------------------------------------------------------------------------
# One run of the bench at an offset
# ------------------------------------------------------------------------------
# A run that ngspice voids counts as failing, which can only raise the
# smallest passing offset found.

proc maatilekit::setup_hold::run {source folder temp offset} {
    set deck  [deck_text $source $temp $offset]
    set count [checks [lindex [bench_of $source] 1]]
    set run   [folder_of $folder $offset]
    if {[catch {maatilekit::spice::run $deck $run} output]} {
        puts [format "%8.4f ns  fail  void run: %s  %s" $offset [lindex [split $output \n] 0] $run]
        flush stdout
        return 0
    }
    set figures [maatilekit::spice::figures $output]
    set passed  [verdict $figures $count]
    set measured [applied $figures $offset]
    puts [format "%8.4f ns  %-4s  errors %s  checked %s of %s  offset_ns %.4f  %s" $offset \
        [expr {$passed ? "pass" : "fail"}] [format %.0f [maatilekit::spice::figure $figures errors]] \
        [format %.0f [maatilekit::spice::figure $figures checked]] $count $measured $run]
    flush stdout
    return $passed
}

# ------------------------------------------------------------------------------
# Reading the printouts of finished searches
# ------------------------------------------------------------------------------
# Each printout names its bench and point, the command that started it and
# its two closing offsets with their run folders, each exactly once.

proc maatilekit::setup_hold::line_of {text pattern what} {
    set matches [list]
    foreach line [split $text \n] {
        if {[regexp $pattern $line]} {
            lappend matches $line
        }
    }
    if {[llength $matches] != 1} {
        error "the printout holds [llength $matches] lines of $what, not one"
    }
    return [lrange [regexp -inline $pattern [lindex $matches 0]] 1 end]
}

proc maatilekit::setup_hold::summary {text} {
    set number {[-+]?[0-9]+\.[0-9]+}
    lassign [line_of $text {^bench (timing_\w+) at (\w+) (-?[0-9]+) C$} "bench and point"] bench process temp
    lassign [line_of $text {^command: (.+)$} "command"] command
    lassign [line_of $text "^smallest passing offset ($number) ns in (\\S+)\$" "smallest passing offset"] \
        passing passing_folder
    lassign [line_of $text "^largest failing offset ($number) ns in (\\S+)\$" "largest failing offset"] \
        failing failing_folder
    if {!($failing < $passing)} {
        error "the largest failing offset $failing ns is not below the smallest passing $passing ns"
    }
    return [dict create bench $bench point "$process $temp" command $command \
        passing $passing passing_folder $passing_folder failing $failing failing_folder $failing_folder]
}

# The point that needs the largest offset of a figure. A tie goes to the
# point listed first.
proc maatilekit::setup_hold::worst {results} {
    if {![llength $results]} {
        error "no result to pick the worst point from"
    }
    set worst [lindex $results 0]
    foreach result [lrange $results 1 end] {
        if {[dict get $result passing] > [dict get $worst passing]} {
            set worst $result
        }
    }
    return $worst
}

# ------------------------------------------------------------------------------
# Report of finished searches
# ------------------------------------------------------------------------------
# results is a list of summaries. Every bench must have a result at every
# point, and none twice.

proc maatilekit::setup_hold::report {results benches points {sim ""}} {
    set table [dict create]
    foreach result $results {
        set key [list [dict get $result bench] [dict get $result point]]
        if {[dict exists $table $key]} {
            error "two searches of [lindex $key 0] at [lindex $key 1]"
        }
        dict set table $key $result
    }
    foreach bench $benches {
        foreach point $points {
            if {![dict exists $table [list $bench $point]]} {
                error "no search of $bench at $point"
            }
        }
    }
    if {[dict size $table] != [llength $benches] * [llength $points]} {
        error "a search is of a bench or point outside the report"
    }

    set worsts [dict create]
    foreach bench $benches {
        dict set worsts $bench [worst [lmap point $points {dict get $table [list $bench $point]}]]
    }

    # results
    set lines [list "1 Results" ""]
    lappend lines \
        "Each search bisected one bench's offset at one point on the extracted" \
        "macro, between a failing and a passing bound, and stopped 10 ps from the" \
        "boundary. A setup offset is the time from the input's half-supply" \
        "crossing to CLK's, and a hold offset the time from CLK's crossing to the" \
        "input's. The bench passed (errors 0) at the passing offset and failed" \
        "(errors 1 or more) at the failing one. The worst point of a figure needs" \
        "the largest offset. The results are listed below." ""
    lappend lines [format "%-18s  %-8s  %12s  %12s  %s" Bench Point "Passing (ns)" "Failing (ns)" Worst]
    foreach bench $benches {
        foreach point $points {
            set result [dict get $table [list $bench $point]]
            set mark [expr {$point eq [dict get $worsts $bench point] ? "worst" : ""}]
            lappend lines [string trimright [format "%-18s  %-8s  %12.4f  %12.4f  %s" $bench $point \
                [dict get $result passing] [dict get $result failing] $mark]]
        }
    }

    # rows
    lappend lines "" "2 Rows at the worst points" "" \
        "The at values below give, for each figure at its worst point, a row just" \
        "inside the boundary, which must give errors 0, and one just outside," \
        "which must give errors of 1 or more." ""
    foreach bench $benches {
        set worst [dict get $worsts $bench]
        lassign [dict get $worst point] process temp
        foreach side {inside outside} key {passing failing} {
            lappend lines [format "%-18s  %-3s  %-7s  at = {temp = \[%s\], offset = \[%s\]}" $bench \
                $process $side $temp [number [dict get $worst $key]]]
        }
    }

    # folders and commands
    lappend lines "" "3 Run folders and commands" ""
    if {$sim ne ""} {
        lappend lines "The sign-off run folders that the searches started from were left by" \
                      "the command below, run from the project's root." "" "  $sim" ""
    }
    lappend lines "The run folders of both offsets and the command of each search are listed" \
                  "below." ""
    foreach bench $benches {
        foreach point $points {
            set result [dict get $table [list $bench $point]]
            lappend lines "$bench at $point" \
                          "  passing  [dict get $result passing_folder]" \
                          "  failing  [dict get $result failing_folder]" \
                          "  command  [dict get $result command]"
        }
    }
    return [join $lines \n]
}

# offset as a row gives it, without trailing zeros past the second decimal
proc maatilekit::setup_hold::number {value} {
    if {abs($value) < 5e-5} {
        set value 0.0
    }
    return [regsub {(\.\d\d\d*?)0+$} [format %.4f $value] {\1}]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc usage {} {
    puts stderr [join {
        "usage: tclsh sizing/setup_hold.tcl --source RUN --folder FOLDER --failing NS --passing NS --steps N"
        "                                   \[--temp C\]"
        "       tclsh sizing/setup_hold.tcl --report FOLDER --output FILE \[--sim COMMAND\]"
        "RUN is a sign-off run folder of one timing bench, holding run.sp and cells.spice."
        "FOLDER of --report holds the printouts of finished searches, one .log for each,"
        "and COMMAND is the sign-off command that left their run folders."
    } \n]
    exit 2
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] % 2} {
        usage
    }
    set options [dict create --temp ""]
    foreach {option value} $argv {
        if {$option ni {--source --folder --failing --passing --steps --temp --report --output --sim}} {
            usage
        }
        dict set options $option $value
    }

    # report of finished searches
    if {[dict exists $options --report]} {
        if {![dict exists $options --output]} {
            usage
        }
        set results [list]
        foreach path [lsort [glob -nocomplain -directory [dict get $options --report] *.log]] {
            set handle [open $path r]
            set text [read $handle]
            close $handle
            if {[catch {maatilekit::setup_hold::summary $text} result]} {
                error "$path: $result"
            }
            lappend results $result
        }
        set benches [list]
        foreach input {cs addr din we} {
            foreach figure {setup hold} {
                lappend benches timing_${input}_$figure
            }
        }
        set sim [expr {[dict exists $options --sim] ? [dict get $options --sim] : ""}]
        set text [maatilekit::setup_hold::report $results $benches {{ss -40} {ss 125} {ff -40} {tt 27}} $sim]
        set handle [open [dict get $options --output] w]
        puts $handle "generated by sizing/setup_hold.tcl --report [dict get $options --report]"
        puts $handle "\nSetup and hold of the sram64x4 inputs\n"
        puts $handle $text
        close $handle
        exit 0
    }

    # search
    foreach option {--source --folder --failing --passing --steps} {
        if {![dict exists $options $option]} {
            usage
        }
    }
    set source [dict get $options --source]
    set folder [dict get $options --folder]
    set temp   [dict get $options --temp]
    if {$temp ne "" && ![string is double -strict $temp]} {
        usage
    }
    file mkdir $folder
    set bench [lindex [maatilekit::setup_hold::bench_of $source] 0]
    lassign [maatilekit::setup_hold::point [maatilekit::setup_hold::deck_text $source $temp 0.0] $temp] \
        process temp
    puts "bench $bench at $process $temp C"
    puts "command: tclsh sizing/setup_hold.tcl [join $argv { }]"
    flush stdout

    set trial [list maatilekit::setup_hold::run $source $folder [dict get $options --temp]]
    lassign [maatilekit::search::bisect $trial [dict get $options --failing] \
        [dict get $options --passing] [dict get $options --steps]] passing failing trials
    puts [format "smallest passing offset %.4f ns in %s" $passing [maatilekit::setup_hold::folder_of $folder $passing]]
    puts [format "largest failing offset %.4f ns in %s" $failing [maatilekit::setup_hold::folder_of $folder $failing]]
}
