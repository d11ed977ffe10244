#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# slice_deck.tcl   types out the bit slice write-read bench
# ------------------------------------------------------------------------------

set folder  [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $folder] lib]
package require maatilekit

set rows    16
set columns 4
set window  [maatilekit::cycle::value write_window]
set sense   0.8
set output  [file join $folder slice.sp]

# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------
# A test or a study may change the write window or the SAE delay after the
# word line, and write the deck elsewhere.

foreach {option value} $argv {
    switch -- $option {
        --window {
            if {![string is double -strict $value] || $value <= 0} {
                error "write window '$value' is not a positive number of ns"
            }
            set window $value
        }
        --sense {
            if {![string is double -strict $value] || $value <= 0} {
                error "SAE delay '$value' is not a positive number of ns"
            }
            set sense $value
        }
        --output { set output $value }
        default  { error "unknown option $option" }
    }
}
if {[llength $argv] % 2} {
    error "option [lindex $argv end] has no value"
}

# ------------------------------------------------------------------------------
# Cycle timing in ns
# ------------------------------------------------------------------------------
# Every cycle opens with precharge released and closes with it restored.
# The column select falls before precharge returns, so a data line that a
# write left low floats low until the data-line precharge restores it. In a
# write the word line and WDEN rise together and last the write window, so
# that a write slower than the window leaves the cell unwritten.

set timing [dict create \
    start       5.0 \
    cycle       10.0 \
    edge        0.05 \
    release     0.0 \
    select      0.1 \
    word_rise   0.5 \
    word_write  [expr {0.5 + $window}] \
    sae_rise    [expr {0.5 + $sense}] \
    word_read   2.0 \
    sample      3.0 \
    deselect    3.0 \
    sae_fall    4.0 \
    precharge   3.2]
if {[dict get $timing word_write] >= [dict get $timing deselect]} {
    error "a write window of $window ns outlasts the column select"
}
if {[dict get $timing sae_rise] >= [dict get $timing sample]} {
    error "an SAE delay of $sense ns leaves no time before the sample"
}

proc at {name {cycle 0}} {
    global timing
    return [expr {[dict get $timing start] + $cycle * [dict get $timing cycle] + [dict get $timing $name]}]
}

# ------------------------------------------------------------------------------
# Operation list
# ------------------------------------------------------------------------------
# Row A (0) and row B (15) hold the corner words. The first pass writes row
# A with 1010 across the columns, then in each column writes row B with the
# opposite value and reads row A at once, so that every read of A follows a
# write of the opposite value on the same data lines. The second pass does
# the same with the values inverted, so that each column reads both values.
# A swap of two columns' selects reads a neighbour's data and shows as errors.

set row_a 0
set row_b [expr {$rows - 1}]
set operations [list]
foreach pass {0 1} {
    for {set column 0} {$column < $columns} {incr column} {
        set value [expr {($column + $pass + 1) % 2}]
        lappend operations [list write $row_a $column $value]
    }
    for {set column 0} {$column < $columns} {incr column} {
        set value [expr {($column + $pass + 1) % 2}]
        lappend operations [list write $row_b $column [expr {1 - $value}]]
        lappend operations [list read  $row_a $column $value]
        lappend operations [list read  $row_b $column [expr {1 - $value}]]
    }
}

# ------------------------------------------------------------------------------
# Piecewise-linear sources
# ------------------------------------------------------------------------------
# Each signal is a list of (time, level) steps, level 0 or 1 of VDD, drawn
# with the common edge time.

proc pwl {steps initial} {
    global timing
    return [maatilekit::spice::pwl $steps $initial [dict get $timing edge]]
}

set steps [dict create]
foreach name [list PCH_B DPCH_B WDEN DIN SAE] {
    dict set steps $name {}
}
for {set column 0} {$column < $columns} {incr column} {
    dict set steps CSEL$column {}
    dict set steps CSELB$column {}
}
for {set row 0} {$row < $rows} {incr row} {
    dict set steps WL$row {}
}

set cycle 0
set reads [list]
foreach operation $operations {
    lassign $operation kind row column value
    foreach name {PCH_B DPCH_B} {
        dict lappend steps $name [at release $cycle] 1 [at precharge $cycle] 0
    }
    dict lappend steps CSEL$column  [at select $cycle] 1 [at deselect $cycle] 0
    dict lappend steps CSELB$column [at select $cycle] 0 [at deselect $cycle] 1
    if {$kind eq "write"} {
        dict lappend steps DIN [at release $cycle] $value
        dict lappend steps WL$row [at word_rise $cycle] 1 [at word_write $cycle] 0
        dict lappend steps WDEN [at word_rise $cycle] 1 [at word_write $cycle] 0
    } else {
        dict lappend steps WL$row [at word_rise $cycle] 1 [at word_read $cycle] 0
        dict lappend steps SAE [at sae_rise $cycle] 1 [at sae_fall $cycle] 0
        lappend reads [list $cycle $row $column $value]
    }
    incr cycle
}
set stop [at release $cycle]

# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

set ports [list]
for {set row 0} {$row < $rows} {incr row} {
    lappend ports WL$row
}
lappend ports PCH_B DPCH_B
for {set column 0} {$column < $columns} {incr column} {
    lappend ports CSEL$column
}
for {set column 0} {$column < $columns} {incr column} {
    lappend ports CSELB$column
}
lappend ports WDEN DIN SAE OUT OUTB DL DLB VPWR VGND

set lines [list "* slice.sp   write and read of every column of the bit slice"]
lappend lines "* generated by benches/slice_deck.tcl, do not edit; rerun make benches" \
              "* write window [format %.3f $window] ns, SAE [format %.3f $sense] ns after the word line" ""
lappend lines "* [string repeat - 78]" "* Supplies and control sources" "* [string repeat - 78]"
lappend lines "* Sources drive the slice's control ports directly, in place of the" \
              "* macro's clocked control. Precharge is on for the first 5 ns." ""
lappend lines "VSUP  vpwr  0  {vdd}"
set initial [dict create PCH_B 0 DPCH_B 0 WDEN 0 DIN 0 SAE 0]
for {set column 0} {$column < $columns} {incr column} {
    dict set initial CSEL$column 0
    dict set initial CSELB$column 1
}
for {set row 0} {$row < $rows} {incr row} {
    dict set initial WL$row 0
}
foreach name [dict keys $steps] {
    set level [dict get $initial $name]
    if {[llength [dict get $steps $name]] == 0} {
        lappend lines "V$name [string tolower $name] 0 [expr {$level ? {{vdd}} : 0}]"
    } else {
        lappend lines "V$name [string tolower $name] 0 [pwl [dict get $steps $name] $level]"
    }
}
lappend lines ""
set nets [lmap port $ports {expr {$port eq "VGND" ? "0" : [string tolower $port]}}]
lappend lines "XDUT [join $nets { }] bit_slice"
lappend lines "COUT  out   0  5f" "COUTB outb  0  5f" ""

# The step of 50 ps bounds ngspice's internal step; 10 ps took three and a
# half times longer on the extracted slice at ss and 125 C for the same
# decisions and a least split within 0.5 mV.
lappend lines ".control" "tran 50p [format %.1fn $stop]" ""
lappend lines "* [string repeat - 78]" "* Decisions and bitline split of every read" "* [string repeat - 78]"
lappend lines "* A read is wrong when OUT and OUTB are less than VDD/2 apart at the" \
              "* sample time or when OUT above OUTB disagrees with the value written." \
              "* At the SAE edge the data lines' common mode and their higher line are" \
              "* taken below VDD, the greatest of each over the reads." ""
lappend lines "let supply = v(vpwr)\[0\]" "let slice_errors = 0" "let bl_split_mv = 1e6" \
              "let dl_common_drop_mv = -1e6" "let dl_high_drop_mv = -1e6"
set index 0
foreach read $reads {
    lassign $read cycle row column value
    set sample [format %.3fn [at sample $cycle]]
    set sense  [format %.3fn [expr {[at sae_rise $cycle] + [dict get $timing edge] / 2.0}]]
    lappend lines "* read $index: row $row, column $column, expects $value"
    lappend lines "meas tran out$index  find v(out)  at=$sample"
    lappend lines "meas tran outb$index find v(outb) at=$sample"
    lappend lines "meas tran dl$index   find v(dl)   at=$sense"
    lappend lines "meas tran dlb$index  find v(dlb)  at=$sense"
    lappend lines "let wrong = ((out$index gt outb$index) ne $value) or (abs(out$index - outb$index) lt supply/2)"
    lappend lines "let slice_errors = slice_errors + wrong"
    lappend lines "let split = 1000*abs(dl$index - dlb$index)"
    lappend lines "if split lt bl_split_mv" "  let bl_split_mv = split" "end"
    lappend lines "let common_drop = 1000*(supply - (dl$index + dlb$index)/2)"
    lappend lines "if common_drop gt dl_common_drop_mv" "  let dl_common_drop_mv = common_drop" "end"
    lappend lines "let high_drop = 1000*(supply - (dl$index + dlb$index)/2 - abs(dl$index - dlb$index)/2)"
    lappend lines "if high_drop gt dl_high_drop_mv" "  let dl_high_drop_mv = high_drop" "end"
    incr index
}
lappend lines "" "let reads_checked = $index" \
    "print slice_errors bl_split_mv reads_checked dl_common_drop_mv dl_high_drop_mv" ".endc" "" ".end"

set lines [maatilekit::spice::save_read $lines]

set handle [open $output w]
puts $handle [join $lines \n]
close $handle
