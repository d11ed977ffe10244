# ------------------------------------------------------------------------------
# spice.tcl   ngspice runs and figure parsing outside sign-off
# ------------------------------------------------------------------------------

namespace eval maatilekit::spice {
    # points of the specification, then the typical point of the comparisons
    variable points {
        {name tt_-40 process tt vdd 1.80 temp -40}
        {name tt_125 process tt vdd 1.80 temp 125}
        {name ss_-40 process ss vdd 1.62 temp -40}
        {name ss_125 process ss vdd 1.62 temp 125}
        {name ff_-40 process ff vdd 1.98 temp -40}
        {name ff_125 process ff vdd 1.98 temp 125}
        {name tt_27  process tt vdd 1.80 temp 27}
    }

    variable corners {
        tt {process tt vdd 1.80 temp 27}
        ss {process ss vdd 1.62 temp 125}
        ff {process ff vdd 1.98 temp -40}
    }
}

# ------------------------------------------------------------------------------
# One point by name
# ------------------------------------------------------------------------------

proc maatilekit::spice::point {name} {
    variable points
    foreach point $points {
        if {[dict get $point name] eq $name} {
            return $point
        }
    }
    error "no point named $name"
}

# ------------------------------------------------------------------------------
# Model header for one process, supply and temperature
# ------------------------------------------------------------------------------

proc maatilekit::spice::header {process vdd temp} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        error "model library $library is missing"
    }
    return [join [list \
        ".lib \"$library\" $process" \
        ".temp $temp" \
        ".param vdd=$vdd" \
        ".option seed=1"] \n]
}

# ------------------------------------------------------------------------------
# Run one deck in batch mode and return its output
# ------------------------------------------------------------------------------

# The run's own .spiceinit holds ngspice to one thread, to the HSPICE
# compatible parser and to the KLU solver. The default parser's subcircuit
# expansion grew as the square of the kit's device count (74 s against
# 2.8 s for 2,100 nfets), and KLU solved the extracted core's transient
# 3.5 times faster than the default sparse solver with the same figures.
proc maatilekit::spice::spiceinit {folder} {
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    puts $handle "set ngbehavior=hsa"
    puts $handle "option klu"
    close $handle
}

# ngspice exits 0 after many failures (a failed measure, a missing model),
# so its output is searched for error lines as well. The run works in its
# folder, so files that the deck writes land there, and reads the folder's
# .spiceinit, which holds it to one thread.
proc maatilekit::spice::run {deck folder} {
    file mkdir $folder
    set folder [file normalize $folder]
    set path [file join $folder deck.sp]
    set handle [open $path w]
    puts $handle $deck
    close $handle

    spiceinit $folder

    set here [pwd]
    cd $folder
    set status [catch {
        exec ngspice -b deck.sp 2>@1
    } output]
    cd $here
    set handle [open [file join $folder run.log] w]
    puts $handle $output
    close $handle
    if {$status} {
        error "ngspice failed in $folder: [lindex [split $output \n] end]"
    }
    check $output $folder
    return $output
}

proc maatilekit::spice::check {output folder} {
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b} $line]
                || [regexp {Error:} $line] || [regexp {failed} $line]} {
            error "ngspice reported '[string trim $line]' in $folder"
        }
    }
}

# ------------------------------------------------------------------------------
# Several decks at once, each in its own folder
# ------------------------------------------------------------------------------

# runs is a list of deck and folder pairs. At most jobs runs go at a time, each
# held to one thread, and the outputs come back in the order of runs.
proc maatilekit::spice::run_many {runs jobs} {
    variable pending
    variable finished
    if {$jobs < 1} {
        error "job count $jobs is less than one"
    }

    set folders [list]
    foreach {deck folder} [concat {*}$runs] {
        file mkdir $folder
        set folder [file normalize $folder]
        set handle [open [file join $folder deck.sp] w]
        puts $handle $deck
        close $handle
        spiceinit $folder
        lappend folders $folder
    }

    set queue   $folders
    set pending 0
    set finished [dict create]
    while {[llength $queue] > 0 || $pending > 0} {
        while {[llength $queue] > 0 && $pending < $jobs} {
            set folder [lindex $queue 0]
            set queue  [lrange $queue 1 end]
            set command [list sh -c "cd '$folder' && exec ngspice -b deck.sp > run.log 2>&1"]
            set pipe [open |$command r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list maatilekit::spice::reap $pipe $folder]
            incr pending
        }
        vwait maatilekit::spice::pending
    }

    set outputs [list]
    foreach folder $folders {
        set handle [open [file join $folder run.log] r]
        set output [read $handle]
        close $handle
        if {[dict get $finished $folder] ne ""} {
            error "ngspice failed in $folder: [dict get $finished $folder]"
        }
        check $output $folder
        lappend outputs $output
    }
    return $outputs
}

proc maatilekit::spice::reap {pipe folder} {
    variable pending
    variable finished
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set message ""
    if {[catch {close $pipe} problem]} {
        set message "exit status not zero ($problem)"
    }
    dict set finished $folder $message
    incr pending -1
}

# ------------------------------------------------------------------------------
# Figures printed as name = number
# ------------------------------------------------------------------------------

proc maatilekit::spice::figures {output} {
    set figures [dict create]
    set number  {[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?}
    foreach line [split $output \n] {
        if {[regexp "^\\s*(\[A-Za-z_\]\[A-Za-z0-9_\]*)\\s*=\\s*($number)\\s*\$" \
                $line -> name value]} {
            dict lappend figures $name $value
        }
    }
    return $figures
}

# ------------------------------------------------------------------------------
# One figure, failing where it is absent or printed twice
# ------------------------------------------------------------------------------

proc maatilekit::spice::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "figure $name was not printed"
    }
    set values [dict get $figures $name]
    if {[llength $values] != 1} {
        error "figure $name was printed [llength $values] times"
    }
    return [lindex $values 0]
}

# ------------------------------------------------------------------------------
# A bench deck on a given cell netlist at one point
# ------------------------------------------------------------------------------

# The deck's title line is kept first; the model header and the cell follow it,
# as the sign-off command supplies them.
proc maatilekit::spice::bench {deck cell process vdd temp folder} {
    foreach path [list $deck $cell] {
        if {![file readable $path]} {
            error "bench input $path is missing"
        }
    }
    set handle [open $deck r]
    set lines  [split [read $handle] \n]
    close $handle

    set text [join [list \
        [lindex $lines 0] \
        [header $process $vdd $temp] \
        ".include \"[file normalize $cell]\"" \
        [join [lrange $lines 1 end] \n]] \n]
    return [run $text $folder]
}

# ------------------------------------------------------------------------------
# Piecewise-linear source of a bench
# ------------------------------------------------------------------------------
# steps is a list of (time in ns, level) pairs, level 0 or 1 of VDD, and
# each change is drawn with the given edge time, four points to a line.

proc maatilekit::spice::pwl {steps initial edge} {
    set level  $initial
    set points [list "0 [expr {$level ? {{vdd}} : 0}]"]
    foreach {time next} $steps {
        if {$next == $level} {
            continue
        }
        lappend points [format "%.3fn %s" $time [expr {$level ? {{vdd}} : 0}]]
        lappend points [format "%.3fn %s" [expr {$time + $edge}] [expr {$next ? {{vdd}} : 0}]]
        set level $next
    }
    return [pwl_text $points]
}

proc maatilekit::spice::pwl_text {points} {
    set lines [list]
    for {set index 0} {$index < [llength $points]} {incr index 4} {
        lappend lines "+ [join [lrange $points $index [expr {$index + 3}]] {  }]"
    }
    return "PWL(\n[join $lines \n] )"
}

# ------------------------------------------------------------------------------
# Piecewise-linear source timed in clock periods
# ------------------------------------------------------------------------------
# steps is a list of (cycle, offset in ns, level) triples. A change is drawn
# at cycle times the deck's parameter period plus the offset, so that one
# deck runs at whatever period the deck sets. The cycle may be fractional
# (2.5 for the middle of the third cycle).

proc maatilekit::spice::pwl_cycles {steps initial edge} {
    set level  $initial
    set points [list "0 [expr {$level ? {{vdd}} : 0}]"]
    foreach {cycle offset next} $steps {
        if {$next == $level} {
            continue
        }
        foreach time [list $offset [expr {$offset + $edge}]] value [list $level $next] {
            lappend points [format "{%g*period+%.3fn} %s" $cycle $time \
                [expr {$value ? {{vdd}} : 0}]]
        }
        set level $next
    }
    return [pwl_text $points]
}

# ------------------------------------------------------------------------------
# Initial state of the macro's array and output latch
# ------------------------------------------------------------------------------
# memory maps each address to its word. Bit b of address a lives in slice
# pair b/2, half b%2, at row a/columns and column a%columns.

proc maatilekit::spice::memory_ic {memory latch rows columns bits} {
    set lines [list]
    for {set index 0} {$index < $bits} {incr index} {
        set cell "xdut.xcore.xs[expr {$index / 2}].x[expr {$index % 2}]"
        for {set row 0} {$row < $rows} {incr row} {
            set nodes [list]
            for {set column 0} {$column < $columns} {incr column} {
                set value [expr {([dict get $memory [expr {$columns * $row + $column}]] >> $index) & 1}]
                lappend nodes "v($cell.q${row}_$column)=[level $value]" \
                              "v($cell.qb${row}_$column)=[level [expr {!$value}]]"
            }
            lappend lines ".ic [join $nodes { }]"
        }
    }

    # RST_B is held low in the operating point as well, because a level
    # forced on ACTIVE alone leaves the cycle flop's inner latches as they
    # fall, and the flop can then start a cycle before the first edge.
    set nodes [list]
    for {set index 0} {$index < $bits} {incr index} {
        set value [expr {($latch >> $index) & 1}]
        lappend nodes "v(xdut.q$index)=[level $value]" "v(xdut.qb$index)=[level [expr {!$value}]]"
    }
    lappend lines ".ic [join $nodes { }] v(xdut.active)=0 v(xdut.rst_b)=0"
    return $lines
}

# ------------------------------------------------------------------------------
# Keep only the nets that a control block reads
# ------------------------------------------------------------------------------
# A .save card with every v() that the lines from the line ".control" on
# read goes in before that line. Keeping every node of an extracted cell
# made a run of the decode bench a tenth slower.

proc maatilekit::spice::save_read {lines} {
    set start [lsearch -exact $lines ".control"]
    if {$start < 0} {
        error "the deck has no control block"
    }
    set nets [lsort -unique [regexp -all -inline {v\([A-Za-z0-9_.]+\)} [join [lrange $lines $start end] \n]]]
    if {![llength $nets]} {
        error "the control block reads no net"
    }
    return [linsert $lines $start ".save [join $nets { }]" ""]
}

# ------------------------------------------------------------------------------
# Empty step lists of the macro's inputs
# ------------------------------------------------------------------------------
# The first names come first, then ADDR0 to ADDR5 and the DIN bits, which
# sets the order of the sources in a deck.

proc maatilekit::spice::input_steps {first bits} {
    set steps [dict create]
    foreach name $first {
        dict set steps $name {}
    }
    for {set index 0} {$index < 6} {incr index} {
        dict set steps ADDR$index {}
    }
    for {set index 0} {$index < $bits} {incr index} {
        dict set steps DIN$index {}
    }
    return $steps
}

# ------------------------------------------------------------------------------
# The macro under test with a load on each DOUT
# ------------------------------------------------------------------------------

proc maatilekit::spice::macro_instance {bits load} {
    set ports [list CLK CS WE ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5]
    for {set index 0} {$index < $bits} {incr index} {
        lappend ports DIN$index
    }
    for {set index 0} {$index < $bits} {incr index} {
        lappend ports DOUT$index
    }
    lappend ports VPWR VGND
    set nets  [lmap port $ports {expr {$port eq "VGND" ? "0" : [string tolower $port]}}]
    set lines [list "XDUT [join $nets { }] sram64x4"]
    for {set index 0} {$index < $bits} {incr index} {
        lappend lines [format "CDOUT%d  dout%d  0  %s" $index $index $load]
    }
    return $lines
}

proc maatilekit::spice::level {value} {
    return [expr {$value ? "{vdd}" : "0"}]
}
