# ------------------------------------------------------------------------------
# slice.test   slice and write-time benches on the slice schematic
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] harness.tcl]

set benches [file join $::root benches]
set cells   [file join $::root cells]
set folder  [scratch slice]

# ------------------------------------------------------------------------------
# Slice netlists with one change
# ------------------------------------------------------------------------------
# Each variant is the committed slice schematic with one line replaced, its
# includes pointed back at cells/, so that a bench can be run on a slice that
# is known to misbehave.

proc variant {name old new} {
    set handle [open [file join $::cells bit_slice.spice] r]
    set text [read $handle]
    close $handle
    if {$old ne "" && [string first $old $text] < 0} {
        error "line '$old' is not in the slice schematic"
    }
    set text [string map [list $old $new] $text]
    regsub -all -line {^\.include (\S+)$} $text ".include \"$::cells/\\1\"" text
    set path [file join $::folder $name.spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc deck {bench cell} {
    if {[file pathtype $bench] ne "absolute"} {
        set bench [file join $::benches $bench]
    }
    set handle [open $bench r]
    set lines [split [read $handle] \n]
    close $handle
    return [join [list [lindex $lines 0] \
        [maatilekit::spice::header tt 1.80 27] \
        ".include \"$cell\"" \
        [join [lrange $lines 1 end] \n]] \n]
}

# A slice deck typed out by the generator with other arguments.
proc generated {name args} {
    set path [file join $::folder $name.sp]
    exec [info nameofexecutable] [file join $::benches slice_deck.tcl] {*}$args --output $path
    return $path
}

# The runs are made in two batches at tt, 1.80 V and 27 C, and read by the
# cases below.
set runs [dict create \
    clean     [list slice.sp [variant clean "" ""]] \
    swapped   [list slice.sp [variant swapped "XSA DL DLB SAE OUT OUTB VPWR VGND senseamp" \
                                               "XSA DL DLB SAE OUTB OUT VPWR VGND senseamp"]] \
    undecided [list slice.sp [variant undecided "XSA DL DLB SAE OUT OUTB VPWR VGND senseamp" \
                                                 "XSA DL DLB VGND OUT OUTB VPWR VGND senseamp"]] \
    written   [list write_time.sp [variant written "" ""]] \
    unwritten [list write_time.sp [variant unwritten "XWD DL DLB WDEN DIN VPWR VGND write_driver" \
                                                      "XWD DL DLB VGND DIN VPWR VGND write_driver"]]]
proc run_all {runs} {
    set list [list]
    dict for {name run} $runs {
        lassign $run bench cell
        lappend list [list [deck $bench $cell] [file join $::folder $name]]
    }
    foreach name [dict keys $runs] output [maatilekit::spice::run_many $list 5] {
        dict set ::outputs $name [maatilekit::spice::figures $output]
    }
}
set outputs [dict create]
run_all $runs

proc figure {run name} {
    return [maatilekit::spice::figure [dict get $::outputs $run] $name]
}

# The schematic's write time sets the windows of the second batch, one a
# tenth shorter than the write and one twice as long.
set write_ns [figure written t_write_ns]
set clean    [variant clean "" ""]
run_all [dict create \
    short [list [generated short --window [format %.3f [expr {0.9 * $write_ns}]]] $clean] \
    long  [list [generated long  --window [format %.3f [expr {2.0 * $write_ns}]]] $clean]]

# ------------------------------------------------------------------------------
# Generated deck
# ------------------------------------------------------------------------------

test slice-deck-1 {the committed deck equals the generator's output} -body {
    set handle [open [generated fresh] r]
    set fresh [read $handle]
    close $handle
    set handle [open [file join $benches slice.sp] r]
    set committed [read $handle]
    close $handle
    expr {$fresh eq $committed}
} -result 1

test slice-deck-2 {every column is read with both values} -body {
    set handle [open [file join $benches slice.sp] r]
    set text [read $handle]
    close $handle
    set seen [dict create]
    foreach {-> column value} [regexp -all -inline {\* read \d+: row \d+, column (\d), expects (\d)} $text] {
        dict set seen $column,$value 1
    }
    lsort [dict keys $seen]
} -result {0,0 0,1 1,0 1,1 2,0 2,1 3,0 3,1}

test slice-deck-3 {a garbled, zero or overlong window and a missing value fail} -body {
    set script [file join $benches slice_deck.tcl]
    set out [file join $folder unused.sp]
    list [catch {exec [info nameofexecutable] $script --window abc --output $out} first] \
        [string match "*write window 'abc' is not a positive number of ns*" $first] \
        [catch {exec [info nameofexecutable] $script --window 0 --output $out} second] \
        [string match "*write window '0' is not a positive number of ns*" $second] \
        [catch {exec [info nameofexecutable] $script --window 2.6 --output $out} third] \
        [string match "*a write window of 2.6 ns outlasts the column select*" $third] \
        [catch {exec [info nameofexecutable] $script --output} fourth] \
        [string match "*option --output has no value*" $fourth] \
        [file exists $out]
} -result {1 1 1 1 1 1 1 1 0}

# Each PWL point is a time and a level. A pulse's rise starts at the last
# point at 0 before a point at {vdd}, and its fall at the last point at
# {vdd} before a point at 0.
proc pulse_widths {text source} {
    if {![regexp "\nV$source \\S+ 0 PWL\\((\[^)\]*)\\)" $text -> body]} {
        error "no PWL source V$source"
    }
    set points [regexp -all -inline {[0-9.]+n?\s+(?:0|\{vdd\})} $body]
    set widths [list]
    set previous ""
    set rise ""
    foreach point $points {
        lassign $point time level
        set time [string trimright $time n]
        if {$previous eq "0" && $level eq "vdd"} {
            set rise $last
        } elseif {$previous eq "vdd" && $level eq "0" && $rise ne ""} {
            lappend widths [format %.3f [expr {$last - $rise}]]
        }
        set previous $level
        set last $time
    }
    return $widths
}

test slice-deck-4 {the word line and WDEN of every write last the macro's write window} -body {
    set handle [open [file join $benches slice.sp] r]
    set text [read $handle]
    close $handle
    set wden [pulse_widths $text WDEN]
    set word [pulse_widths $text WL0]
    list [llength $wden] [lsort -unique $wden] [lsort -unique [concat $wden $word]] \
        [maatilekit::cycle::value write_window]
} -result {16 1.000 {1.000 1.500} 1.0}

# ------------------------------------------------------------------------------
# Slice bench
# ------------------------------------------------------------------------------

test slice-bench-1 {the slice schematic reads back every write} -body {
    list [expr {int([figure clean slice_errors])}] [expr {int([figure clean reads_checked])}]
} -result {0 16}

test slice-bench-2 {swapped amplifier outputs make every read wrong} -body {
    expr {int([figure swapped slice_errors])}
} -result 16

test slice-bench-3 {an amplifier that never decides makes every read wrong} -body {
    expr {int([figure undecided slice_errors])}
} -result 16

test slice-bench-4 {bl_split_mv is the least split over the reads} -body {
    set least ""
    for {set index 0} {$index < 16} {incr index} {
        set split [expr {1000 * abs([figure clean dl$index] - [figure clean dlb$index])}]
        if {$least eq "" || $split < $least} {
            set least $split
        }
    }
    expr {abs([figure clean bl_split_mv] - $least) < 1e-3}
} -result 1

test slice-bench-5 {the common-mode and high-line drops are the greatest over the reads} -body {
    set common -1e6
    set high   -1e6
    for {set index 0} {$index < 16} {incr index} {
        set dl  [figure clean dl$index]
        set dlb [figure clean dlb$index]
        set common [expr {max($common, 1000 * (1.8 - ($dl + $dlb) / 2))}]
        set high   [expr {max($high, 1000 * (1.8 - max($dl, $dlb)))}]
    }
    list [expr {abs([figure clean dl_common_drop_mv] - $common) < 1e-3}] \
        [expr {abs([figure clean dl_high_drop_mv] - $high) < 1e-3}] [expr {$common > $high}]
} -result {1 1 1}

test slice-window-1 {a write window a tenth shorter than the write gives wrong reads} -body {
    puts [format "write time %.4f ns; a %.3f ns window gave %d wrong reads, a %.3f ns window %d" \
        $write_ns [expr {0.9 * $write_ns}] [expr {int([figure short slice_errors])}] \
        [expr {2.0 * $write_ns}] [expr {int([figure long slice_errors])}]]
    expr {[figure short slice_errors] > 0}
} -result 1

test slice-window-2 {a write window twice the write reads back every write} -body {
    list [expr {int([figure long slice_errors])}] [expr {int([figure long reads_checked])}]
} -result {0 16}

# ------------------------------------------------------------------------------
# Write-time bench
# ------------------------------------------------------------------------------

test slice-write-1 {the write-time bench times the schematic's write} -body {
    set time [figure written t_write_ns]
    expr {$time > 0.05 && $time < 1.0}
} -result 1

test slice-write-2 {a driver that never writes prints no write time} -body {
    figure unwritten t_write_ns
} -returnCodes error -result {figure t_write_ns was not printed}

cleanupTests
