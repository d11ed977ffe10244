# ------------------------------------------------------------------------------
# decode.test   decode bench on the stand-in and core schematic
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] harness.tcl]

set benches [file join $::root benches]
set cells   [file join $::root cells]
set cases   [file join $::root tests cases]
set folder  [scratch decode]
set kit     [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

# ------------------------------------------------------------------------------
# Cores with changes
# ------------------------------------------------------------------------------
# Each variant is a netlist with some lines replaced, its includes pointed
# back at the netlist's own folder, so that the bench can be run on a core
# that is known to misbehave.

proc variant {name source changes} {
    set handle [open $source r]
    set text [read $handle]
    close $handle
    foreach {old new} $changes {
        if {[string first $old $text] < 0} {
            error "line '$old' is not in [file tail $source]"
        }
        set text [string map [list $old $new] $text]
    }
    set here [file dirname [file normalize $source]]
    regsub -all -line {^\.include (\S+)$} $text ".include \"$here/\\1\"" text
    set path [file join $::folder $name.spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc standin {name args} {
    return [variant $name [file join $::cases decode_core.spice] $args]
}

# The deck's title line stays first, then the models, the kit's gates and
# the core, as the sign-off command supplies them.
proc deck {core {bench ""}} {
    if {$bench eq ""} {
        set bench [file join $::benches decode.sp]
    }
    if {![file readable $::kit]} {
        error "gate library $::kit is missing"
    }
    set handle [open $bench r]
    set lines [split [read $handle] \n]
    close $handle
    return [join [list [lindex $lines 0] \
        [maatilekit::spice::header tt 1.80 27] \
        ".include \"$::kit\"" \
        ".include \"$core\"" \
        [join [lrange $lines 1 end] \n]] \n]
}

# A decode deck typed out by the generator with other arguments.
proc generated {name args} {
    set path [file join $::folder $name.sp]
    exec [info nameofexecutable] [file join $::benches decode_deck.tcl] {*}$args --output $path
    return $path
}

# A word line driven by a source at a fraction of its driver's output, or
# held at a fraction of VDD while its driver is low.
proc driver {row} {
    return "XWL$row PA[expr {$row % 4}] PB[expr {$row / 4}] WLEN VGND VGND VPWR VPWR WL$row sky130_fd_sc_hd__and3_4"
}
proc scaled {row fraction} {
    set line [driver $row]
    return [list $line "[string map [list " WL$row " " DRIVE$row "] $line]\nBWL$row WL$row VGND V=$fraction*V(DRIVE$row)"]
}
proc lifted {row fraction} {
    set line [driver $row]
    return [list $line "[string map [list " WL$row " " DRIVE$row "] $line]\nBWL$row WL$row VGND V=$fraction*V(VPWR)+[expr {1 - $fraction}]*V(DRIVE$row)"]
}

# The same for a column select, driven at a fraction of its gate's output.
proc select_gate {column} {
    return [dict get {
        0 "XCS0 CP0 COLEN VGND VGND VPWR VPWR CSEL0 sky130_fd_sc_hd__and2_2"
        1 "XCS1 ADDR1 ADDR0 COLEN VGND VGND VPWR VPWR CSEL1 sky130_fd_sc_hd__and3b_2"
        2 "XCS2 ADDR0 ADDR1 COLEN VGND VGND VPWR VPWR CSEL2 sky130_fd_sc_hd__and3b_2"
        3 "XCS3 ADDR1 ADDR0 COLEN VGND VGND VPWR VPWR CSEL3 sky130_fd_sc_hd__and3_2"
    } $column]
}
proc scaled_select {column fraction} {
    set line [select_gate $column]
    return [list $line "[string map [list " CSEL$column " " DRIVESEL$column "] $line]\nBCSEL$column CSEL$column VGND V=$fraction*V(DRIVESEL$column)"]
}

# Every column is addressed in four cycles, one in each quarter of the rows.
# The extra load is switched onto the select by a row predecode, so that
# only the one cycle of that quarter is slow.
proc switched_load {column predecode} {
    set line [format "CCSEL%d   CSEL%d   VGND  20f" $column $column]
    return [list $line [join [list $line \
        "SLOAD$column CSEL$column LOAD$column $predecode VGND row_switch" \
        "CLOAD$column LOAD$column VGND 60f" \
        ".model row_switch sw vt=0.9 vh=0.1 ron=100 roff=1e12"] \n]]
}

# ------------------------------------------------------------------------------
# Runs at tt, 1.80 V and 27 C
# ------------------------------------------------------------------------------
# Row 5 is addressed in cycle 5, row 6 in cycle 6, and so on. A slow row is
# given five times the word-line load and a slow select four times its own.
# Column 2 is addressed in cycles 2, 6, 10 and 14, column 1 in cycles 1, 5,
# 9 and 13.

set standins [dict create \
    clean             [standin clean] \
    double            [standin double "XWL6 PA2 PB1 WLEN" "XWL6 PA1 PB1 WLEN"] \
    complement        [standin complement "XCSB2 CSEL2 " "XCSB2 CSEL3 "] \
    early             [standin early "XWL9 PA1 PB2 WLEN" "XWL9 PA1 PB2 VPWR"] \
    high              [standin high {*}[scaled 5 0.895] {*}[scaled 9 0.905]] \
    low               [standin low {*}[lifted 7 0.105] {*}[lifted 11 0.095]] \
    slow_early        [standin slow_early "CWL2   WL2   VGND  40f" "CWL2   WL2   VGND  200f"] \
    slow_late         [standin slow_late "CWL13  WL13  VGND  40f" "CWL13  WL13  VGND  200f"] \
    never             [standin never " WLEN VGND VGND VPWR VPWR WL" " VGND VGND VGND VPWR VPWR WL"] \
    select_slow_early [standin select_slow_early {*}[switched_load 2 PB0]] \
    select_slow_late  [standin select_slow_late {*}[switched_load 1 PB3]] \
    select_never      [standin select_never " COLEN VGND VGND VPWR VPWR CSEL" " VGND VGND VGND VPWR VPWR CSEL"] \
    select_high       [standin select_high {*}[scaled_select 1 0.895] {*}[scaled_select 2 0.905]] \
    select_early      [standin select_early [select_gate 3] [string map {COLEN VPWR} [select_gate 3]]]]

set list [list]
dict for {name core} $standins {
    lappend list [list [deck $core] [file join $folder $name]]
}
set outputs [dict create]
set logs    [dict create]
foreach name [dict keys $standins] output [maatilekit::spice::run_many $list 4] {
    dict set outputs $name [maatilekit::spice::figures $output]
    dict set logs    $name $output
}

proc figure {run name} {
    return [maatilekit::spice::figure [dict get $::outputs $run] $name]
}

proc count {run name} {
    return [expr {int([figure $run $name])}]
}

# The min and max measures print their level with the time it was found.
proc level {run name} {
    if {![regexp -line "^$name\\s+=\\s+(\\S+)\\s+at=" [dict get $::logs $run] -> value]} {
        error "measure $name was not printed"
    }
    return $value
}

# One cycle's decode and rise times in ns from its printed crossings.
proc times {run} {
    set decode [list]
    set rise   [list]
    for {set cycle 0} {$cycle < 16} {incr cycle} {
        set high [figure $run high$cycle]
        lappend decode [expr {1e9 * ($high - [figure $run wlen$cycle])}]
        lappend rise   [expr {1e9 * ($high - [figure $run low$cycle])}]
    }
    return [list $decode $rise]
}

# One cycle's select time in ns from its printed crossings.
proc select_times {run} {
    set select [list]
    for {set cycle 0} {$cycle < 16} {incr cycle} {
        lappend select [expr {1e9 * ([figure $run select_high$cycle] - [figure $run colen$cycle])}]
    }
    return $select
}

# The index of the greatest value.
proc greatest {values} {
    set index 0
    for {set position 1} {$position < [llength $values]} {incr position} {
        if {[lindex $values $position] > [lindex $values $index]} {
            set index $position
        }
    }
    return $index
}

# The core schematic runs alone, so that a missing or failing netlist fails
# only its own case.
set full [file join $cells sram64x4_core.spice]
set full_status [catch {
    set core [variant full $full {}]
    set output [lindex [maatilekit::spice::run_many \
        [list [list [deck $core] [file join $folder full_run]]] 1] 0]
    dict set outputs full [maatilekit::spice::figures $output]
} full_problem]

# ------------------------------------------------------------------------------
# Generated deck
# ------------------------------------------------------------------------------

test decode-deck-1 {the committed deck equals the generator's output} -body {
    set handle [open [generated fresh] r]
    set fresh [read $handle]
    close $handle
    set handle [open [file join $benches decode.sp] r]
    set committed [read $handle]
    close $handle
    expr {$fresh eq $committed}
} -result 1

test decode-deck-2 {cycle k addresses word 4k + k mod 4, every row once and every column four times} -body {
    set handle [open [file join $benches decode.sp] r]
    set text [read $handle]
    close $handle
    set wrong 0
    set rows    [list]
    set columns [dict create]
    foreach {-> cycle address row column} \
            [regexp -all -inline {\* Cycle (\d+): address (\d+), row (\d+), column (\d)} $text] {
        if {$address != 4 * $cycle + $cycle % 4 || $row != $address >> 2 || $column != ($address & 3)} {
            incr wrong
        }
        lappend rows $row
        dict incr columns $column
    }
    list $wrong [lsort -integer -unique $rows] [llength $rows] [dict get $columns 0] \
        [dict get $columns 1] [dict get $columns 2] [dict get $columns 3]
} -result {0 {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} 16 4 4 4 4}

test decode-deck-3 {an unknown or garbled option and a missing value fail} -body {
    set script [file join $benches decode_deck.tcl]
    set out [file join $folder unused.sp]
    list [catch {exec [info nameofexecutable] $script --outptu $out} first] \
        [string match "*unknown option --outptu*" $first] \
        [catch {exec [info nameofexecutable] $script --output} second] \
        [string match "*option --output has no value*" $second] \
        [catch {exec [info nameofexecutable] $script -output $out} third] \
        [string match "*unknown option -output*" $third] \
        [file exists $out]
} -result {1 1 1 1 1 1 0}

# ------------------------------------------------------------------------------
# Decode checks on the stand-in
# ------------------------------------------------------------------------------

test decode-bench-1 {the stand-in decodes every address} -body {
    set decode [figure clean t_decode_ns]
    set rise   [figure clean t_rise_ns]
    puts [format "stand-in: t_decode_ns %.4f, t_rise_ns %.4f" $decode $rise]
    list [count clean decode_errors] [count clean lines_checked] \
        [expr {$decode > 0 && $decode < 1}] [expr {$rise > 0 && $rise < 1}]
} -result {0 768 1 1}

test decode-bench-2 {a driver on the wrong PA fails both cycles of its two rows} -body {
    list [expr {[count double decode_errors] > 0}] [count double decode_errors] \
        [count double lines_checked]
} -result {1 2 768}

test decode-bench-3 {a CSELB that is not the complement of its CSEL fails} -body {
    list [expr {[count complement decode_errors] > 0}] [count complement decode_errors]
} -result {1 8}

# Word line 9 rises with the address of cycle 9, near the end of the idle
# window before the pulse, and stays high after the pulse until the next
# address, so the idle window after the pulse is the certain error.
test decode-bench-4 {a word line that rises while WLEN is low fails} -body {
    list [expr {[count early decode_errors] > 0}] \
        [expr {[level early quiet9_wl9] > 0.9 * 1.8}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Thresholds
# ------------------------------------------------------------------------------
# Word line 5 reaches 89.5 % of VDD when addressed and word line 9 90.5 %,
# so only the first is an error. Word line 7 idles at 10.5 % and word line
# 11 at 9.5 %, so only the first is an error, in the 15 pulses of other rows
# and in all 16 idle windows.

test decode-bound-1 {an addressed word line just below 90 % fails and one just above passes} -body {
    set below [expr {[level high late5_wl5] / 1.8}]
    set above [expr {[level high late9_wl9] / 1.8}]
    list [count high decode_errors] [expr {$below > 0.894 && $below < 0.9}] \
        [expr {$above > 0.9 && $above < 0.906}]
} -result {1 1 1}

test decode-bound-2 {an idle word line just above 10 % fails and one just below passes} -body {
    set above [expr {[level low quiet0_wl7] / 1.8}]
    set below [expr {[level low quiet0_wl11] / 1.8}]
    list [count low decode_errors] [expr {$above > 0.1 && $above < 0.106}] \
        [expr {$below > 0.094 && $below < 0.1}]
} -result {31 1 1}

# ------------------------------------------------------------------------------
# Decode and rise times
# ------------------------------------------------------------------------------

test decode-time-1 {a slow row in an early cycle sets t_decode_ns and t_rise_ns} -body {
    lassign [times slow_early] decode rise
    list [count slow_early decode_errors] [greatest $decode] [greatest $rise] \
        [expr {abs([figure slow_early t_decode_ns] - [lindex $decode 2]) < 1e-3}] \
        [expr {abs([figure slow_early t_rise_ns] - [lindex $rise 2]) < 1e-3}] \
        [expr {[figure slow_early t_decode_ns] > [figure clean t_decode_ns] + 0.05}]
} -result {0 2 2 1 1 1}

test decode-time-2 {a slow row in a late cycle sets t_decode_ns and t_rise_ns} -body {
    lassign [times slow_late] decode rise
    list [count slow_late decode_errors] [greatest $decode] [greatest $rise] \
        [expr {abs([figure slow_late t_decode_ns] - [lindex $decode 13]) < 1e-3}] \
        [expr {abs([figure slow_late t_rise_ns] - [lindex $rise 13]) < 1e-3}] \
        [expr {[figure slow_late t_decode_ns] > [figure clean t_decode_ns] + 0.05}]
} -result {0 13 13 1 1 1}

test decode-time-3 {the clean stand-in's figures are the greatest over its cycles} -body {
    lassign [times clean] decode rise
    list [expr {abs([figure clean t_decode_ns] - [tcl::mathfunc::max {*}$decode]) < 1e-3}] \
        [expr {abs([figure clean t_rise_ns] - [tcl::mathfunc::max {*}$rise]) < 1e-3}]
} -result {1 1}

test decode-time-4 {word lines that never rise leave t_decode_ns unprinted} -body {
    list [count never decode_errors] [catch {figure never t_rise_ns} message] $message \
        [catch {figure never t_decode_ns} message] $message
} -result {16 1 {figure t_rise_ns was not printed} 1 {figure t_decode_ns was not printed}}

test decode-time-5 {a word line high before its pulse leaves t_decode_ns unprinted} -body {
    figure early t_decode_ns
} -returnCodes error -result {figure t_decode_ns was not printed}

# Word line 5 peaks just below 90 % in the pulse, and above it only in the
# kick of its driver as WLEN falls, which is not a crossing to time.
test decode-time-6 {an addressed word line just below 90 % leaves t_decode_ns unprinted} -body {
    list [catch {figure high t_decode_ns} message] $message \
        [string match "*word line of 1 cycles did not rise*" [dict get $logs high]] \
        [catch {figure high high5}] [catch {figure high high9}]
} -result {1 {figure t_decode_ns was not printed} 1 1 0}

# ------------------------------------------------------------------------------
# Select time
# ------------------------------------------------------------------------------

test decode-select-1 {the clean stand-in's t_select_ns is the greatest over its cycles} -body {
    set select [figure clean t_select_ns]
    puts [format "stand-in: t_select_ns %.4f" $select]
    list [expr {$select > 0 && $select < 1}] \
        [expr {abs($select - [tcl::mathfunc::max {*}[select_times clean]]) < 1e-3}]
} -result {1 1}

test decode-select-2 {a slow select in an early cycle sets t_select_ns} -body {
    set select [select_times select_slow_early]
    list [count select_slow_early decode_errors] [greatest $select] \
        [expr {abs([figure select_slow_early t_select_ns] - [lindex $select 2]) < 1e-3}] \
        [expr {[figure select_slow_early t_select_ns] > [figure clean t_select_ns] + 0.05}] \
        [expr {abs([lindex $select 6] - [lindex [select_times clean] 6]) < 0.01}]
} -result {0 2 1 1 1}

test decode-select-3 {a slow select in a late cycle sets t_select_ns} -body {
    set select [select_times select_slow_late]
    list [count select_slow_late decode_errors] [greatest $select] \
        [expr {abs([figure select_slow_late t_select_ns] - [lindex $select 13]) < 1e-3}] \
        [expr {[figure select_slow_late t_select_ns] > [figure clean t_select_ns] + 0.05}] \
        [expr {abs([lindex $select 1] - [lindex [select_times clean] 1]) < 0.01}]
} -result {0 13 1 1 1}

test decode-select-4 {selects that never rise leave t_select_ns unprinted} -body {
    list [count select_never decode_errors] [catch {figure select_never t_select_ns} message] $message \
        [expr {[figure select_never t_decode_ns] > 0}] \
        [string match "*select time: the addressed column select of 16 cycles did not rise*" \
            [dict get $logs select_never]]
} -result {32 1 {figure t_select_ns was not printed} 1 1}

# Select 1 reaches 89.5 % of VDD in its four cycles and select 2 90.5 %, so
# only the first leaves its cycles untimed.
test decode-select-5 {an addressed select just below 90 % is untimed and one just above is timed} -body {
    set below [expr {[level select_high late1_csel1] / 1.8}]
    set above [expr {[level select_high late2_csel2] / 1.8}]
    list [count select_high decode_errors] [expr {$below > 0.894 && $below < 0.9}] \
        [expr {$above > 0.9 && $above < 0.906}] \
        [catch {figure select_high select_high1}] [catch {figure select_high select_high2}] \
        [catch {figure select_high t_select_ns}] \
        [string match "*column select of 4 cycles did not rise*" [dict get $logs select_high]]
} -result {4 1 1 1 0 1 1}

test decode-select-6 {a select high before its pulse leaves t_select_ns unprinted} -body {
    list [expr {[count select_early decode_errors] > 0}] \
        [catch {figure select_early t_select_ns} message] $message \
        [expr {[figure select_early t_decode_ns] > 0}]
} -result {1 1 {figure t_select_ns was not printed} 1}

# ------------------------------------------------------------------------------
# Missing inputs
# ------------------------------------------------------------------------------

test decode-input-1 {a missing core netlist fails the run} -body {
    set run [file join $folder absent]
    set status [catch {maatilekit::spice::run_many [list [list \
        [deck [file join $folder absent.spice]] $run]] 1} message]
    set handle [open [file join $run run.log] r]
    set log [read $handle]
    close $handle
    list $status [string match "ngspice failed in *" $message] \
        [string match "*Could not find include file*absent.spice*" $log]
} -result {1 1 1}

# ngspice's error lines fail the run. The deck's own figures, read from the
# log, count the 32 checks of the missing line as errors and leave cycle 5
# untimed, for a reader that takes the figures alone.
test decode-input-2 {a core without the net WL5 fails the run and every check of WL5} -body {
    set core [standin unnamed " WL5 " " WORD5 "]
    set run  [file join $folder unnamed]
    set status [catch {maatilekit::spice::run_many [list [list [deck $core] $run]] 1} message]
    set handle [open [file join $run run.log] r]
    set figures [maatilekit::spice::figures [read $handle]]
    close $handle
    list $status [string match "ngspice reported *" $message] \
        [expr {int([maatilekit::spice::figure $figures decode_errors])}] \
        [catch {maatilekit::spice::figure $figures t_decode_ns}]
} -result {1 1 32 1}

test decode-input-3 {a missing deck or core fails the bench} -body {
    list [catch {maatilekit::spice::bench [file join $folder absent.sp] [standin clean] \
            tt 1.80 27 [file join $folder absent_deck]} first] \
        [string match "bench input * is missing" $first] \
        [catch {maatilekit::spice::bench [file join $benches decode.sp] \
            [file join $folder absent.spice] tt 1.80 27 [file join $folder absent_core]} second] \
        [string match "bench input * is missing" $second]
} -result {1 1 1 1}

# ------------------------------------------------------------------------------
# Core schematic
# ------------------------------------------------------------------------------

test decode-core-1 {the core schematic decodes every address} -body {
    if {$full_status} {
        error "core schematic run: $full_problem"
    }
    puts [format "core schematic: t_decode_ns %.4f, t_rise_ns %.4f, t_select_ns %.4f" \
        [figure full t_decode_ns] [figure full t_rise_ns] [figure full t_select_ns]]
    list [count full decode_errors] [count full lines_checked]
} -result {0 768}

cleanupTests
