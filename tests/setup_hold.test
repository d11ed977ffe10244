# ------------------------------------------------------------------------------
# setup_hold.test   setup and hold benches, their checks and the search
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] harness.tcl]
source [file join $::root sizing setup_hold.tcl]
source [file join $::root benches timing_deck.tcl]

set benches [file join $::root benches]
set cases   [file join $::root tests cases]
set folder  [scratch setup_hold]
set period  6.0
set inputs  {cs addr din we}
set figures {setup hold}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

# ------------------------------------------------------------------------------
# Generated decks
# ------------------------------------------------------------------------------
# The decks at the corners' own periods are compared with the committed
# ones, and the decks of the stand-in runs take one period.

set fresh [file join $folder fresh]
set fixed [file join $folder fixed]
exec [info nameofexecutable] [file join $benches timing_deck.tcl] --folder $fresh
exec [info nameofexecutable] [file join $benches timing_deck.tcl] --folder $fixed --period $period

proc deck_of {input figure {where ""}} {
    if {$where eq ""} {
        set where $::benches
    }
    return [read_text [file join $where timing_${input}_$figure.sp]]
}

test setup_hold-deck-1 {the committed decks equal the generator's output} -body {
    set result [list]
    foreach input $inputs {
        foreach figure $figures {
            lappend result [string equal [deck_of $input $figure $fresh] [deck_of $input $figure]]
        }
    }
    set result
} -result {1 1 1 1 1 1 1 1}

# The source of the input under test alone moves with the offset, before
# CLK for setup and after it for hold.
test setup_hold-deck-2 {every deck applies its offset to the input under test alone} -body {
    set result [list]
    foreach input $inputs pin {CS ADDR DIN WE} {
        foreach figure $figures sign {- +} {
            set text [deck_of $input $figure]
            set moved [list]
            foreach line [regexp -all -inline -line {^V\S+ [^\n]*PWL\((?:\n\+[^\n]*)+} $text] {
                if {[string first "offset*1e-9" $line] >= 0} {
                    lappend moved [string trimright [lindex $line 0] 0123456789]
                    if {[string first "${sign}offset*1e-9" $line] < 0} {
                        lappend moved wrong_sign
                    }
                }
            }
            lappend result [expr {[lsort -unique $moved] eq "V$pin"}] \
                [llength [regexp -all -line -inline {^\.param offset = 1\.000$} $text]]
        }
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test setup_hold-deck-3 {every deck checks DOUT bits, prints its three figures and reads the ports alone} -body {
    set result [list]
    foreach input $inputs {
        foreach figure $figures {
            set text [deck_of $input $figure]
            set control [string range $text [string first ".control" $text] end]
            regexp -line {^\* \d+ edges, (\d+) DOUT bit checks,} $text -> stated
            lappend result [list [expr {$stated >= 8}] \
                [expr {[regexp -all {let checked = checked \+ 1} $control] == $stated}] \
                [regexp -line {^print errors checked offset_ns$} $control] \
                [regexp {xdut\.} $control] \
                [regexp -line {^\.save .*v\(clk\) .*v\(dout3\)} $text]]
        }
    }
    lsort -unique $result
} -result {{1 1 1 0 1}}

test setup_hold-deck-4 {each deck runs at its corner's relaxed period} -body {
    set text [deck_of cs setup]
    regexp -line {^\.param period = .*$} $text line
    set line
} -result {.param period = {vdd < 1.71 ? 12.0n : vdd < 1.89 ? 8.0n : 6.0n}}

test setup_hold-deck-6 {a period too short for the offset window is refused} -body {
    list [catch {maatilekit::timing_deck::deck cs setup 5.3} message] $message \
        [string match "* PWL(*" [maatilekit::timing_deck::deck cs setup 5.35]]
} -result {1 {period 5.3 ns is shorter than the 5.35 ns that the offset window needs} 1}

test setup_hold-deck-5 {an unknown option, a missing value and a garbled period fail} -body {
    set script [file join $benches timing_deck.tcl]
    list [catch {exec [info nameofexecutable] $script --fodler $folder} first] \
        [string match "*unknown option --fodler*" $first] \
        [catch {exec [info nameofexecutable] $script --folder} second] \
        [string match "*option --folder has no value*" $second] \
        [catch {exec [info nameofexecutable] $script --period 8ns --folder $folder} third] \
        [string match "*period 8ns is not a positive number of ns*" $third]
} -result {1 1 1 1 1 1}

# ------------------------------------------------------------------------------
# Rules of the plans
# ------------------------------------------------------------------------------
# A plan is changed for one call and restored after it. changes holds
# pairs of a key and its new value.

proc changed_plan {input changes script} {
    set saved $maatilekit::timing_deck::plans
    foreach {key value} $changes {
        dict set maatilekit::timing_deck::plans $input $key $value
    }
    set status [catch {uplevel 1 $script} result]
    set maatilekit::timing_deck::plans $saved
    return -code $status $result
}

test setup_hold-plan-1 {the expected DOUT of the CS bench follows its edges} -body {
    maatilekit::timing_deck::expected cs
} -result {{{1 steady 5} {2 steady 5} {3 read 10} {4 read 5}} {1 4 2 3}}

test setup_hold-plan-2 {a read that leaves a DOUT bit unchanged is refused} -body {
    changed_plan addr {latch 0xB} {maatilekit::timing_deck::expected addr}
} -returnCodes error -result {the read of edge 1 leaves some DOUT bit unchanged}

test setup_hold-plan-3 {a test edge whose word is not read later is refused} -body {
    changed_plan cs {edges {{write 21 0x5} {deselect 43 0x5} {read 42} {read 21}}} {
        maatilekit::timing_deck::expected cs
    }
} -returnCodes error -result {test edge 2 of cs is not shown by a later read of word 43}

test setup_hold-plan-4 {an address pair that shares a bit is refused} -body {
    changed_plan addr {pair {21 43}} {maatilekit::timing_deck::deck addr setup}
} -returnCodes error -result {the pair of addr does not differ in every bit}

test setup_hold-plan-5 {a setup edge that needs no change of its input is refused} -body {
    changed_plan we {edges {{write 21 0x5} {write 42 0xA} {read 21} {read 42}}} {
        maatilekit::timing_deck::deck we setup
    }
} -returnCodes error -result {setup edge 2 of we leaves the input unchanged}

test setup_hold-plan-6 {a hold edge that needs a relaxed change before it is refused} -body {
    changed_plan din {edges {{write 21 0x5} {write 42 0x5} {read 21} {read 3} {read 42}}
                      memory {21 0xA 42 0xA 3 0xA}} {
        maatilekit::timing_deck::deck din hold
    }
} -returnCodes error -result {hold edge 2 of din needs a relaxed change before it}

test setup_hold-plan-7 {an address past the last word is refused} -body {
    changed_plan addr {edges {{read 64} {read 21}}} {maatilekit::timing_deck::expected addr}
} -returnCodes error -result {address 64 lies outside the 64 words}

test setup_hold-plan-8 {an unknown figure and an unknown input are refused} -body {
    list [catch {maatilekit::timing_deck::deck cs recovery} first] $first \
        [catch {maatilekit::timing_deck::deck oe setup} second] $second
} -result {1 {unknown figure recovery} 1 {no bench for input oe}}

# ------------------------------------------------------------------------------
# Stand-in macro
# ------------------------------------------------------------------------------
# The stand-in has the macro's ports, a resistor pair at every storage node
# that the decks set, and draws each DOUT bit with an ideal source from the
# plan's expected reads, 2.0 ns after each read edge. Changes move one read
# or add a dip: {read edge bit delay level} and {dip edge bit level}, with
# times in ns after the edge and levels as fractions of the supply.

proc standin {name input args} {
    set checks [lindex [maatilekit::timing_deck::expected $input] 0]
    set latch  [dict get [maatilekit::timing_deck::plan $input] latch]
    set clock  [maatilekit::timing_deck::value clock]
    set access [dict create]
    set levels [dict create]
    set dips   [dict create]
    foreach change $args {
        switch -- [lindex $change 0] {
            read {
                lassign $change kind edge bit delay level
                dict set access $edge,$bit $delay
                if {$level ne ""} {
                    dict set levels $edge,$bit $level
                }
            }
            dip {
                lassign $change kind edge bit level
                dict set dips $edge,$bit $level
            }
            default { error "unknown change $change" }
        }
    }

    set lines [list "* stand-in sram64x4 $name for the setup and hold tests"]
    lappend lines ".subckt timing_cell Q QB VGND" "RQ Q VGND 1meg" "RQB QB VGND 1meg" ".ends timing_cell"
    lappend lines ".subckt timing_slice VGND"
    for {set row 0} {$row < 16} {incr row} {
        for {set column 0} {$column < 4} {incr column} {
            lappend lines "X${row}_$column q${row}_$column qb${row}_$column VGND timing_cell"
        }
    }
    lappend lines ".ends timing_slice" ".subckt timing_pair VGND" "X0 VGND timing_slice" \
        "X1 VGND timing_slice" ".ends timing_pair" ".subckt timing_core VGND" "XS0 VGND timing_pair" \
        "XS1 VGND timing_pair" ".ends timing_core"

    lappend lines ".subckt sram64x4 CLK CS WE ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5\
        DIN0 DIN1 DIN2 DIN3 DOUT0 DOUT1 DOUT2 DOUT3 VPWR VGND"
    lappend lines "XCORE VGND timing_core"
    foreach node {Q0 QB0 Q1 QB1 Q2 QB2 Q3 QB3 ACTIVE RST_B} {
        lappend lines "R$node $node VGND 1meg"
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        set level  [expr {($latch >> $bit) & 1 ? 1.0 : 0.0}]
        set points [list 0 [format "%.3f*vdd" $level]]
        foreach check $checks {
            lassign $check edge kind word
            set start [expr {$clock + ($edge - 1) * $::period}]
            if {$kind eq "read"} {
                set delay 2.0
                if {[dict exists $access $edge,$bit]} {
                    set delay [dict get $access $edge,$bit]
                }
                set next [expr {($word >> $bit) & 1 ? 1.0 : 0.0}]
                if {[dict exists $levels $edge,$bit]} {
                    set next [dict get $levels $edge,$bit]
                }
                lappend points [format %.3fn [expr {$start + $delay - 0.05}]] [format "%.3f*vdd" $level] \
                               [format %.3fn [expr {$start + $delay + 0.05}]] [format "%.3f*vdd" $next]
                set level $next
            } elseif {[dict exists $dips $edge,$bit]} {
                set dip [dict get $dips $edge,$bit]
                lappend points [format %.3fn [expr {$start + 1.0}]] [format "%.3f*vdd" $level] \
                               [format %.3fn [expr {$start + 1.1}]] [format "%.3f*vdd" $dip] \
                               [format %.3fn [expr {$start + 1.2}]] [format "%.3f*vdd" $level]
            }
        }
        set values [lmap {time value} $points {string cat $time " {" $value "}"}]
        lappend lines "VDOUT$bit DOUT$bit VGND PWL([join $values { }])"
    }
    lappend lines ".ends sram64x4"
    return [write_text [file join $::folder $name.spice] [join $lines \n]]
}

# The deck's title line stays first, then the supply and the stand-in, as
# the sign-off command supplies them. The stand-in holds no device, so the
# runs go without the kit's models, which would take most of their time.
# The offset line may be replaced and other lines changed.
proc stand_deck {input figure macro {offset ""} args} {
    set lines [split [deck_of $input $figure $::fixed] \n]
    set text [join [list [lindex $lines 0] ".temp 27" ".param vdd=1.80" \
        ".include \"$macro\"" [join [lrange $lines 1 end] \n]] \n]
    if {$offset ne ""} {
        set text [maatilekit::search::replace $text {^\.param offset = .*$} ".param offset = $offset"]
    }
    foreach {old new} $args {
        if {[string first $old $text] < 0} {
            error "'$old' is not in the $input $figure deck"
        }
        set text [string map [list $old $new] $text]
    }
    return $text
}

# ------------------------------------------------------------------------------
# Runs on the stand-in at tt, 1.80 V and 27 C
# ------------------------------------------------------------------------------
# Every deck runs on its clean stand-in at an offset other than its
# default, setup decks at 0.37 ns and hold decks at -0.42 ns. In the ADDR
# bench edge 1 reads 1010 and edge 2 reads 0101, in the CS bench edges 1
# and 2 are writes with DOUT at 0101 and edge 3 rereads word 42.

set runs [list]
foreach input $inputs {
    set macro [standin clean_$input $input]
    foreach figure $figures offset {0.37 -0.42} {
        lappend runs ${input}_$figure [stand_deck $input $figure $macro $offset]
    }
}

set addr_macro [file join $folder clean_addr.spice]
set cs_macro   [file join $folder clean_cs.spice]
lappend runs \
    one_below    [stand_deck addr setup [standin one_below addr {read 1 1 2.0 0.89}]] \
    one_above    [stand_deck addr setup [standin one_above addr {read 1 1 2.0 0.91}]] \
    zero_above   [stand_deck addr setup [standin zero_above addr {read 1 0 2.0 0.11}]] \
    zero_below   [stand_deck addr setup [standin zero_below addr {read 1 0 2.0 0.09}]] \
    late         [stand_deck addr setup [standin late addr {read 2 3 6.2}]] \
    dip_below    [stand_deck cs setup [standin dip_below cs {dip 1 0 0.89}]] \
    dip_above    [stand_deck cs setup [standin dip_above cs {dip 1 0 0.91}]] \
    reread_wrong [stand_deck cs hold [standin reread_wrong cs {read 3 2 2.0 1.0}]] \
    inside_reach [stand_deck addr setup $addr_macro 2.70] \
    past_reach   [stand_deck addr setup $addr_macro 2.80] \
    hold_inside  [stand_deck addr hold $addr_macro -2.70] \
    hold_past    [stand_deck addr hold $addr_macro -2.80] \
    no_crossing  [stand_deck cs setup $cs_macro "" "VCS cs 0 PWL(" "VCS cs 0 {vdd}\nVUNUSED unused 0 PWL("]

# One pin's crossing at one test edge moved by shift ns, later for a
# positive shift, so that the offset of that crossing alone changes.
proc shifted {text pin edge shift} {
    set start [string first "V$pin [string tolower $pin] 0 PWL(" $text]
    if {$start < 0} {
        error "source V$pin is not in the deck"
    }
    set end [string first ")" $text $start]
    set block [string range $text $start $end]
    set factor [expr {$edge - 1}]
    set moved $block
    foreach sign {- +} {
        foreach delay {2.950n 3.050n} {
            set old "{$factor*period+$delay${sign}offset*1e-9}"
            set new "{$factor*period+$delay${sign}offset*1e-9+[format %g $shift]e-9}"
            set moved [string map [list $old $new] $moved]
        }
    }
    if {$moved eq $block} {
        error "V$pin has no test change at edge $edge"
    }
    return [string replace $text $start $end $moved]
}

set cs_deck   [stand_deck cs setup $cs_macro 0.37]
set addr_deck [stand_deck addr hold $addr_macro -0.42]
lappend runs \
    first_edge_late  [shifted $cs_deck CS 1 0.05] \
    second_edge_late [shifted $cs_deck CS 2 0.05] \
    first_pin_early  [shifted $addr_deck ADDR0 2 -0.05] \
    last_pin_early   [shifted $addr_deck ADDR5 1 -0.05]

set list [list]
foreach {name text} $runs {
    lappend list [list $text [file join $folder $name]]
}
set outputs [dict create]
foreach {name text} $runs output [maatilekit::spice::run_many $list 2] {
    dict set outputs $name [maatilekit::spice::figures $output]
}

proc figure {run name} {
    return [maatilekit::spice::figure [dict get $::outputs $run] $name]
}

proc counts {run} {
    return [list [format %.0f [figure $run errors]] [format %.0f [figure $run checked]] \
        [format %.3f [figure $run offset_ns]]]
}

test setup_hold-run-1 {every clean deck passes with its checks and the offset it was given} -body {
    set result [list]
    foreach input $inputs {
        foreach figure $figures {
            lappend result [counts ${input}_$figure]
        }
    }
    set result
} -result {{0 16 0.370} {0 16 -0.420} {0 8 0.370} {0 8 -0.420} {0 16 0.370} {0 16 -0.420} {0 16 0.370} {0 16 -0.420}}

test setup_hold-run-2 {a one read to 89 % of the supply is wrong, and its test edge counts once more} -body {
    counts one_below
} -result {2 8 1.000}

test setup_hold-run-3 {a one read to 91 % of the supply is right} -body {
    counts one_above
} -result {0 8 1.000}

test setup_hold-run-4 {a zero read to 11 % of the supply is wrong} -body {
    counts zero_above
} -result {2 8 1.000}

test setup_hold-run-5 {a zero read to 9 % of the supply is right} -body {
    counts zero_below
} -result {0 8 1.000}

test setup_hold-run-6 {a read that ends after the next check time is wrong} -body {
    counts late
} -result {2 8 1.000}

test setup_hold-run-7 {DOUT dipping to 89 % in a write is wrong, but its edge is shown by a later read} -body {
    counts dip_below
} -result {1 16 1.000}

test setup_hold-run-8 {DOUT dipping to 91 % in a write is no error} -body {
    counts dip_above
} -result {0 16 1.000}

test setup_hold-run-9 {a wrong reread of the deselected word counts as a bit and as a served edge} -body {
    counts reread_wrong
} -result {2 16 1.000}

test setup_hold-run-10 {a setup offset of 2.70 ns crosses inside the window} -body {
    counts inside_reach
} -result {0 8 2.700}

test setup_hold-run-11 {a setup offset of 2.80 ns crosses outside the window, at every pin and edge} -body {
    counts past_reach
} -result {12 8 -1000000.000}

test setup_hold-run-12 {a hold offset of -2.70 ns crosses inside the window} -body {
    counts hold_inside
} -result {0 8 -2.700}

test setup_hold-run-13 {a hold offset of -2.80 ns crosses outside the window} -body {
    counts hold_past
} -result {12 8 -1000000.000}

test setup_hold-run-14 {an input under test that never crosses counts at both edges} -body {
    counts no_crossing
} -result {2 16 -1000000.000}

test setup_hold-run-16 {the least setup offset is found at the first test edge} -body {
    counts first_edge_late
} -result {0 16 0.320}

test setup_hold-run-17 {the least setup offset is found at the second test edge} -body {
    counts second_edge_late
} -result {0 16 0.320}

test setup_hold-run-18 {the least hold offset is found on the first address pin} -body {
    counts first_pin_early
} -result {0 8 -0.470}

test setup_hold-run-19 {the least hold offset is found on the last address pin} -body {
    counts last_pin_early
} -result {0 8 -0.470}

test setup_hold-run-15 {a macro without DOUT drivers fails the run or every bit} -body {
    set macro [write_text [file join $folder bare.spice] [join [list \
        ".subckt sram64x4 CLK CS WE ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5 DIN0 DIN1 DIN2 DIN3 DOUT0 DOUT1 DOUT2 DOUT3 VPWR VGND" \
        "R1 VPWR VGND 1meg" ".ends sram64x4"] \n]]
    if {[catch {maatilekit::spice::run [stand_deck we hold $macro] [file join $folder bare]} output]} {
        return fails
    }
    expr {[maatilekit::spice::figure [maatilekit::spice::figures $output] errors] > 0 ? "fails" : "passes"}
} -result fails

# ------------------------------------------------------------------------------
# Verdict of one run
# ------------------------------------------------------------------------------

proc printed {args} {
    return [maatilekit::spice::figures [join $args \n]]
}

test setup_hold-verdict-1 {a clean run passes} -body {
    maatilekit::setup_hold::verdict [printed "errors = 0" "checked = 16" "offset_ns = 0.31"] 16
} -result 1

test setup_hold-verdict-2 {one error fails} -body {
    maatilekit::setup_hold::verdict [printed "errors = 1" "checked = 16" "offset_ns = 0.31"] 16
} -result 0

test setup_hold-verdict-3 {one bit check short fails} -body {
    maatilekit::setup_hold::verdict [printed "errors = 0" "checked = 15" "offset_ns = 0.31"] 16
} -result 0

test setup_hold-verdict-4 {one bit check over fails} -body {
    maatilekit::setup_hold::verdict [printed "errors = 0" "checked = 17" "offset_ns = 0.31"] 16
} -result 0

test setup_hold-verdict-5 {a missing figure is an error} -body {
    maatilekit::setup_hold::verdict [printed "errors = 0" "checked = 16"] 16
} -returnCodes error -result {figure offset_ns was not printed}

test setup_hold-verdict-6 {a garbled figure is an error} -body {
    maatilekit::setup_hold::verdict [printed "errors = 0" "checked = sixteen" "offset_ns = 0.31"] 16
} -returnCodes error -result {figure checked was not printed}

test setup_hold-verdict-7 {a figure printed twice is an error} -body {
    maatilekit::setup_hold::verdict [printed "errors = 0" "errors = 0" "checked = 16" "offset_ns = 0.31"] 16
} -returnCodes error -result {figure errors was printed 2 times}

test setup_hold-verdict-8 {a deck without checks cannot pass} -body {
    maatilekit::setup_hold::verdict [printed "errors = 0" "checked = 0" "offset_ns = 0.31"] 0
} -returnCodes error -result {bit check count 0 is not a positive whole number}

test setup_hold-applied-1 {an offset 1.9 ps above or below the one asked for is accepted} -body {
    list [maatilekit::setup_hold::applied [printed "offset_ns = 0.3119"] 0.31] \
        [maatilekit::setup_hold::applied [printed "offset_ns = 0.3081"] 0.31]
} -result {0.3119 0.3081}

test setup_hold-applied-2 {an offset 2.1 ps above the one asked for stops the search} -body {
    maatilekit::setup_hold::applied [printed "offset_ns = 0.3121"] 0.31
} -returnCodes error -result {the deck applied an offset of 0.3121 ns, not 0.3100 ns}

test setup_hold-applied-3 {an offset 2.1 ps below the one asked for stops the search} -body {
    maatilekit::setup_hold::applied [printed "offset_ns = 0.3079"] 0.31
} -returnCodes error -result {the deck applied an offset of 0.3079 ns, not 0.3100 ns}

# ------------------------------------------------------------------------------
# Trials on a stand-in run folder
# ------------------------------------------------------------------------------
# The run folder lies where the sign-off command keeps it, spec/BENCH/CORNER,
# with the stand-in run of tests/cases/setup_hold_run.sp, which fails below
# 0.305 ns.

proc run_folder {name bench {deck ""}} {
    set source [file join $::folder $name spec $bench ss]
    file mkdir $source
    write_text [file join $source cells.spice] "* no cells"
    if {$deck eq ""} {
        set deck [read_text [file join $::cases setup_hold_run.sp]]
    }
    write_text [file join $source run.sp] $deck
    return $source
}

set trials [file join $folder trials]

test setup_hold-trial-1 {a run at the boundary passes and one 10 ps below fails} -body {
    set source [run_folder clean timing_cs_setup]
    list [maatilekit::setup_hold::run $source $trials "" 0.31] \
        [maatilekit::setup_hold::run $source $trials "" 0.30]
} -output "*0.3100 ns  pass  errors 0  checked 16 of 16  offset_ns 0.3100*0.3000 ns  fail  errors 4*" \
  -match glob -result {1 0}

test setup_hold-trial-2 {the offset and temperature of the run are the ones asked for} -body {
    set source [run_folder clean timing_cs_setup]
    maatilekit::setup_hold::run $source $trials -40 0.55
    set deck [read_text [file join $trials offset_+0.5500 deck.sp]]
    list [regexp -line {^\.temp -40$} $deck] [regexp -line {^\.param offset = 0\.5500$} $deck] \
        [regexp -line {^\.include ".*/cells\.spice"$} $deck]
} -output "*pass*" -match glob -result {1 1 1}

test setup_hold-trial-3 {a run that ngspice voids fails and says so} -body {
    set deck [string map {"op\n" "op\nmeas tran x when v(applied)=1 rise=1\n"} \
        [read_text [file join $cases setup_hold_run.sp]]]
    set source [run_folder void timing_cs_setup $deck]
    maatilekit::setup_hold::run $source $trials "" 1.0
} -output "*1.0000 ns  fail  void run*" -match glob -result 0

test setup_hold-trial-4 {a run folder without its cells is an error} -body {
    set source [run_folder bare timing_cs_setup]
    file delete [file join $source cells.spice]
    maatilekit::setup_hold::run $source $trials "" 1.0
} -returnCodes error -match glob -result {*cells.spice is missing}

test setup_hold-trial-5 {a run folder outside a timing bench's folder is an error} -body {
    set source [run_folder other pattern]
    maatilekit::setup_hold::run $source $trials "" 1.0
} -returnCodes error -match glob -result {run folder * does not lie in the folder of a timing bench}

test setup_hold-trial-6 {a deck with two offset lines is refused} -body {
    set deck [string map {".param offset = 1.000\n" ".param offset = 1.000\n.param offset = 0.5\n"} \
        [read_text [file join $cases setup_hold_run.sp]]]
    set source [run_folder twice timing_cs_setup $deck]
    maatilekit::setup_hold::run $source $trials "" 1.0
} -returnCodes error -match glob -result {the deck holds 2 lines matching *, not one}

test setup_hold-trial-7 {a run on the ADDR bench expects its eight bit checks} -body {
    set source [run_folder addr timing_addr_hold]
    maatilekit::setup_hold::run $source $trials "" 1.0
} -output "*fail  errors 0  checked 16 of 8*" -match glob -result 0

test setup_hold-trial-8 {the point comes from the run's title line and the temperature asked for} -body {
    set deck [read_text [file join $cases setup_hold_run.sp]]
    list [maatilekit::setup_hold::point $deck ""] [maatilekit::setup_hold::point $deck -40] \
        [catch {maatilekit::setup_hold::point [string range $deck 1 end] ""} message] $message
} -result {{ss 125} {ss -40} 1 {the deck's title line names no point}}

# ------------------------------------------------------------------------------
# Printouts of finished searches
# ------------------------------------------------------------------------------

proc printout {name} {
    return [read_text [file join $::cases $name.out]]
}

test setup_hold-summary-1 {a printout gives its bench, point, offsets and folders} -body {
    set result [maatilekit::setup_hold::summary [printout setup_hold_search]]
    lmap key {bench point passing failing passing_folder} {dict get $result $key}
} -result {timing_cs_setup {ss -40} 0.6400 0.6300 build/timing_search/timing_cs_setup_ss_-40/offset_+0.6400}

test setup_hold-summary-2 {a printout without its failing offset is an error} -body {
    maatilekit::setup_hold::summary [printout setup_hold_search_missing]
} -returnCodes error -result {the printout holds 0 lines of largest failing offset, not one}

test setup_hold-summary-3 {a garbled passing offset is an error} -body {
    maatilekit::setup_hold::summary [printout setup_hold_search_garbled]
} -returnCodes error -result {the printout holds 0 lines of smallest passing offset, not one}

test setup_hold-summary-4 {a passing offset printed twice is an error} -body {
    maatilekit::setup_hold::summary [printout setup_hold_search_twice]
} -returnCodes error -result {the printout holds 2 lines of smallest passing offset, not one}

test setup_hold-summary-5 {a failing offset above the passing one is an error} -body {
    maatilekit::setup_hold::summary [string map {"failing offset 0.6300" "failing offset 0.6500"} \
        [printout setup_hold_search]]
} -returnCodes error -result {the largest failing offset 0.6500 ns is not below the smallest passing 0.6400 ns}

# ------------------------------------------------------------------------------
# Worst point and report
# ------------------------------------------------------------------------------

proc result {bench point passing} {
    return [dict create bench $bench point $point command "tclsh sizing/setup_hold.tcl" \
        passing $passing failing [expr {$passing - 0.01}] \
        passing_folder pass/$point failing_folder fail/$point]
}

test setup_hold-worst-1 {the larger offset is worst when it comes second} -body {
    dict get [maatilekit::setup_hold::worst [list [result b {ss 125} 0.30] [result b {ss -40} 0.31]]] point
} -result {ss -40}

test setup_hold-worst-2 {the larger offset is worst when it comes first} -body {
    dict get [maatilekit::setup_hold::worst [list [result b {ss -40} 0.31] [result b {ss 125} 0.30]]] point
} -result {ss -40}

test setup_hold-worst-3 {the offset nearer zero is worst among negative offsets, in both orders} -body {
    list [dict get [maatilekit::setup_hold::worst [list [result b {ff -40} -0.20] [result b {tt 27} -0.19]]] point] \
        [dict get [maatilekit::setup_hold::worst [list [result b {tt 27} -0.19] [result b {ff -40} -0.20]]] point]
} -result {{tt 27} {tt 27}}

test setup_hold-worst-5 {a tie goes to the point listed first} -body {
    list [dict get [maatilekit::setup_hold::worst [list [result b {ss -40} 0.31] [result b {ss 125} 0.31]]] point] \
        [dict get [maatilekit::setup_hold::worst [list [result b {ss 125} 0.31] [result b {ss -40} 0.31]]] point]
} -result {{ss -40} {ss 125}}

test setup_hold-worst-4 {no result is an error} -body {
    maatilekit::setup_hold::worst {}
} -returnCodes error -result {no result to pick the worst point from}

set points {{ss -40} {ss 125}}
set report_results [list [result x_setup {ss -40} 0.20] [result x_setup {ss 125} 0.35] \
    [result x_hold {ss -40} 0.41] [result x_hold {ss 125} 0.40]]

test setup_hold-report-1 {the report marks the worst point of each figure and gives its rows} -body {
    set text [maatilekit::setup_hold::report $report_results {x_setup x_hold} $points]
    list [regexp -line {^x_setup\s+ss 125\s+0\.3500\s+0\.3400\s+worst$} $text] \
        [regexp -line {^x_setup\s+ss -40\s+0\.2000\s+0\.1900$} $text] \
        [regexp -line {^x_hold\s+ss -40\s+0\.4100\s+0\.4000\s+worst$} $text] \
        [regexp -line {^x_hold\s+ss\s+inside\s+at = \{temp = \[-40\], offset = \[0\.41\]\}$} $text] \
        [regexp -line {^x_hold\s+ss\s+outside\s+at = \{temp = \[-40\], offset = \[0\.40\]\}$} $text] \
        [regexp -line {^x_setup\s+ss\s+inside\s+at = \{temp = \[125\], offset = \[0\.35\]\}$} $text]
} -result {1 1 1 1 1 1}

test setup_hold-report-5 {offsets of a row keep two decimals and drop only further zeros} -body {
    lmap value {0.64 -0.1 0.305 1.5625 0} {maatilekit::setup_hold::number $value}
} -result {0.64 -0.10 0.305 1.5625 0.00}

test setup_hold-report-2 {a missing search is an error} -body {
    maatilekit::setup_hold::report [lrange $report_results 0 2] {x_setup x_hold} $points
} -returnCodes error -result {no search of x_hold at ss 125}

test setup_hold-report-3 {a search made twice is an error} -body {
    maatilekit::setup_hold::report [linsert $report_results end [result x_hold {ss 125} 0.40]] \
        {x_setup x_hold} $points
} -returnCodes error -result {two searches of x_hold at ss 125}

test setup_hold-report-4 {a search of another bench is an error} -body {
    maatilekit::setup_hold::report [linsert $report_results end [result y_hold {ss 125} 0.40]] \
        {x_setup x_hold} $points
} -returnCodes error -result {a search is of a bench or point outside the report}

cleanupTests
