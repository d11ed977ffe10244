# ------------------------------------------------------------------------------
# all.tcl   runs every tcltest suite and totals the cases
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# ------------------------------------------------------------------------------
# Listed misses
# ------------------------------------------------------------------------------
# A case named in tests/misses fails without failing the run, and is printed
# as a miss. A listed case that passes is an error, so the list stays true.

set misses [dict create]
set path [file join $here misses]
if {[file exists $path]} {
    set handle [open $path r]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        dict set misses [lindex $line 0] [lrange $line 1 end]
    }
    close $handle
}

# ------------------------------------------------------------------------------
# Run each suite in its own interpreter
# ------------------------------------------------------------------------------
# Two suites run at a time, one for each core of the CI machine, and their
# outputs are judged in the order of the suite names once all have ended.

set passed    0
set failed    0
set missed    0
set broken    [list]
set jobs      2
set selection [lindex $argv 0]
if {$selection eq ""} {
    set selection *
}

proc reap {pipe suite} {
    global outputs running
    append outputs($suite) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} problem]} {
        append outputs($suite) "\n$problem"
    }
    incr running -1
}

set suites  [lsort [glob -directory $here $selection.test]]
set queue   $suites
set running 0
while {[llength $queue] > 0 || $running > 0} {
    while {[llength $queue] > 0 && $running < $jobs} {
        set suite [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set outputs($suite) ""
        set pipe [open |[list [info nameofexecutable] $suite -verbose e 2>@1] r]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list reap $pipe $suite]
        incr running
    }
    vwait running
}

foreach suite $suites {
    set name [file tail $suite]
    set output $outputs($suite)
    puts $output

    set summary ""
    foreach line [split $output \n] {
        if {[regexp {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
                $line -> total pass skip fail]} {
            set summary [list $total $pass $skip $fail]
        }
    }
    if {$summary eq ""} {
        lappend broken "$name printed no tcltest summary"
        incr failed
        continue
    }
    lassign $summary total pass skip fail
    if {$skip > 0} {
        lappend broken "$name skipped $skip cases"
        incr failed $skip
    }
    incr passed $pass

    foreach line [split $output \n] {
        if {[regexp {^==== (\S+) .* FAILED$} $line -> case]} {
            if {[dict exists $misses $case]} {
                puts "miss: $case ([dict get $misses $case])"
                incr missed
                incr fail -1
                dict set misses $case seen
            }
        }
    }
    incr failed $fail
}

# ------------------------------------------------------------------------------
# Listed misses that passed or never ran
# ------------------------------------------------------------------------------

if {$selection eq "*"} {
    foreach {case reason} $misses {
        if {$reason ne "seen"} {
            lappend broken "listed miss $case did not fail; remove it from tests/misses"
            incr failed
        }
    }
}

foreach line $broken {
    puts "error: $line"
}
if {$missed > 0} {
    puts "$missed listed misses, see tests/misses"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
