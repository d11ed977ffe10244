# ------------------------------------------------------------------------------
# pattern.test   pattern bench rules, checks and cycle search
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] harness.tcl]
source [file join $::root sizing min_cycle.tcl]

set benches [file join $::root benches]
set folder  [scratch pattern]
set period  5.0

# ------------------------------------------------------------------------------
# Cycle list of the bench
# ------------------------------------------------------------------------------
# The list is read from the generator, so that the rules are tried on the
# list that the bench runs.

proc bench_cycles {} {
    set handle [open [file join $::benches pattern_deck.tcl] r]
    set text [read $handle]
    close $handle
    if {![regexp {set cycles \{(.*?)\n\}} $text -> body]} {
        error "the cycle list is not in pattern_deck.tcl"
    }
    return [string trim $body]
}

set cycles  [bench_cycles]
set corners {0 3 60 63}

proc plan {cycles} {
    return [maatilekit::pattern::plan $cycles $::corners 4 64 4]
}

# The list with cycle k, counted from 1, replaced by the given entries.
proc changed {k args} {
    return [lreplace $::cycles [expr {$k - 1}] [expr {$k - 1}] {*}$args]
}

# ------------------------------------------------------------------------------
# Rules of the pattern
# ------------------------------------------------------------------------------

test pattern-plan-1 {the bench's list reads 16 words, two after the deselected edge and one DOUT already holds} -body {
    set result [plan $cycles]
    list [llength [dict get $result reads]] [dict get $result rereads] [dict get $result same]
} -result {16 {26 28} 16}

test pattern-plan-2 {a list one cycle short is refused} -body {
    maatilekit::pattern::plan [lrange $cycles 0 end-1] $corners 4 64 4
} -returnCodes error -result {the pattern has 31 cycles, not 32}

test pattern-plan-3 {a list one cycle long is refused} -body {
    plan [linsert $cycles end {read 60}]
} -returnCodes error -result {the pattern has 33 cycles, not 32}

test pattern-plan-4 {a read that changes some DOUT bits but not all is refused} -body {
    plan [changed 7 {write 59 0x4}]
} -returnCodes error -result {the read of cycle 14 changes some DOUT bits but not all}

test pattern-plan-5 {a neighbour in ADDR3 written with the read word's data toggles nothing} -body {
    plan [changed 23 {write 9 0xA}]
} -returnCodes error -match glob -result {*differs in ADDR3 alone}

test pattern-plan-6 {a corner word read in one polarity is refused} -body {
    plan [changed 30 {read 62}]
} -returnCodes error -result {corner word 60 is not read in both polarities}

test pattern-plan-7 {a deselected edge with the data its word holds is refused} -body {
    plan [changed 18 {deselect 44 0xA}]
} -returnCodes error -result {the deselected edge of cycle 18 carries the data that word 44 holds}

test pattern-plan-8 {a deselected edge whose word is not read again is refused} -body {
    plan [changed 28 {read 59}]
} -returnCodes error -match glob -result {word 44 of a deselected edge is not read after it}

test pattern-plan-9 {an address past the last word is refused} -body {
    plan [changed 1 {write 64 0x5}]
} -returnCodes error -result {address 64 lies outside the 64 words}

test pattern-plan-10 {an unknown operation is refused} -body {
    plan [changed 18 {idle 44 0x5}]
} -returnCodes error -result {cycle 18 has an unknown operation idle}

test pattern-plan-12 {a read of a word that was never written is refused} -body {
    plan [changed 31 {read 57}]
} -returnCodes error -result {the read of cycle 31 reads word 57 before it is written}

test pattern-plan-13 {a deselected edge to a word that was never written is refused} -body {
    plan [changed 18 {deselect 45 0x5}]
} -returnCodes error -result {word 45 of the deselected edge of cycle 18 is not written before it}

test pattern-plan-11 {a deselected edge that follows a read is refused} -body {
    plan [lreplace $cycles 15 17 {read 44} {deselect 44 0x5} {write 0 0xA}]
} -returnCodes error -result {the deselected edge of cycle 17 does not follow a write}

test pattern-plan-14 {column 2 read with one value alone is refused} -body {
    plan [changed 29 {read 62}]
} -returnCodes error -result {column 2 is not read with both values in every bit}

test pattern-plan-15 {column 1 read with one value alone is refused} -body {
    plan [changed 31 {read 1}]
} -returnCodes error -result {column 1 is not read with both values in every bit}

test pattern-plan-16 {a list in which every read changes DOUT is refused} -body {
    plan [lreplace [changed 16 {read 59}] 24 31 {read 0} {read 3} {read 44} {read 63} {read 60} {read 2} {read 1} {read 9}]
} -returnCodes error -result {no read returns the word that DOUT already holds}

# ------------------------------------------------------------------------------
# Column selects that open a second column
# ------------------------------------------------------------------------------
# Two columns, words 0 and 1 in row 0. The word written second corrupts the
# first only where its column opens the other.

test pattern-columns-1 {column 1 opening column 0 is caught, and column 0 opening column 1, whose read is unsure, is not} -body {
    maatilekit::pattern::column_faults {{write 0 0x5} {write 1 0xA} {read 0}} 2
} -result {{0 1}}

test pattern-columns-2 {a later write to column 0 that opens column 1 is caught, the reverse is not} -body {
    maatilekit::pattern::column_faults {{write 1 0xA} {write 0 0x5} {read 1}} 2
} -result {{1 0}}

test pattern-columns-3 {a read of the word written last catches neither fault} -body {
    maatilekit::pattern::column_faults {{write 1 0xA} {write 0 0x5} {read 0}} 2
} -result {{0 1} {1 0}}

test pattern-columns-4 {a read of a word never written fails} -body {
    maatilekit::pattern::column_faults {{write 0 0x5} {read 2}} 2
} -returnCodes error -match glob -result {*key "2" not known in dictionary*}

# The bench's list is kept to the rules of lib/pattern.tcl, which ask for a
# neighbour in every address bit but not for every pair of columns. This
# case stays in tests/misses until the list catches every pair.
test pattern-columns-5 {the bench's list catches every column select that opens a second column} -body {
    maatilekit::pattern::column_faults $cycles 4
} -result {}

# ------------------------------------------------------------------------------
# Cycle time of each corner
# ------------------------------------------------------------------------------
# The committed deck's period line is evaluated at the three supplies, so
# that a swapped corner shows.

proc deck_period {vdd} {
    set handle [open [file join $::benches pattern.sp] r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.param period = .*$} $text line]} {
        error "pattern.sp holds no period line"
    }
    set deck [join [list "* period at $vdd V" ".param vdd = $vdd" $line \
        "V1 a 0 {period*1e9}" "R1 a 0 1k" ".control" "op" "let period_ns = v(a)" "print period_ns" ".endc" ".end"] \n]
    set output [maatilekit::spice::run $deck [file join $::folder period_$vdd]]
    return [format %.1f [maatilekit::spice::figure [maatilekit::spice::figures $output] period_ns]]
}

proc comment_period {corner} {
    set handle [open [file join $::benches pattern.sp] r]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\* $corner  \\S+ V  shortest (\\S+) ns  bench (\\S+) ns\$" $text -> shortest bench]} {
        error "pattern.sp states no cycle for $corner"
    }
    return [list $shortest $bench]
}

proc comment_margin {} {
    set handle [open [file join $::benches pattern.sp] r]
    set text [read $handle]
    close $handle
    if {![regexp {cycle plus (\d+) %} $text -> percent]} {
        error "pattern.sp states no margin"
    }
    return [expr {1.0 + $percent / 100.0}]
}

test pattern-period-1 {each supply selects its own corner's cycle, the margin above its shortest} -body {
    set result [list]
    set factor [comment_margin]
    foreach corner {ss tt ff} vdd {1.62 1.80 1.98} {
        lassign [comment_period $corner] shortest bench
        lappend result [expr {[deck_period $vdd] == $bench}]
        lappend result [expr {$bench >= $shortest * $factor - 1e-9 && $bench < $shortest * $factor + 0.1}]
    }
    list [expr {$factor > 1.0}] {*}$result
} -result {1 1 1 1 1 1 1}

# ------------------------------------------------------------------------------
# Stand-in macro
# ------------------------------------------------------------------------------
# The stand-in has the macro's ports and its nets GCLK and RST_B alone, and
# draws each DOUT bit with an ideal source from the expected reads, starting
# at the complement of the first read. GCLK rises 0.3 ns after each edge
# with CS high and falls 0.3 ns after CLK does, and stays low at the
# deselected edge. RST_B falls 1.5 ns after each served edge and returns
# 3.0 ns after it. Changes move one read's edge or level, add a dip in a
# cycle (3.0 ns after the edge in a read, 1.0 ns in any other cycle), move
# or drop a GCLK pulse, lift GCLK at an edge, or move RST_B's return:
# {read cycle bit access level}, {dip cycle bit level}, {gclk cycle delay},
# {gclk cycle none}, {lift cycle level} and {reset cycle return}, with
# times in ns after the cycle's edge and levels as fractions of the supply.
# A return past the next edge leaves RST_B low there.

proc standin {name args} {
    set result [plan $::cycles]
    set reads  [dict get $result reads]
    set period $::period
    set access [dict create]
    set levels [dict create]
    set dips   [dict create]
    set reset  [dict create]
    set gated  [dict create]
    set lifts  [dict create]
    foreach change $args {
        switch -- [lindex $change 0] {
            read {
                lassign $change kind cycle bit delay level
                dict set access $cycle,$bit $delay
                if {$level ne ""} {
                    dict set levels $cycle,$bit $level
                }
            }
            dip {
                lassign $change kind cycle bit level
                dict set dips $cycle,$bit $level
            }
            reset {
                lassign $change kind cycle delay
                dict set reset $cycle $delay
            }
            gclk {
                lassign $change kind cycle delay
                dict set gated $cycle $delay
            }
            lift {
                lassign $change kind cycle level
                dict set lifts $cycle $level
            }
            default { error "unknown change $change" }
        }
    }

    set lines [list "* stand-in sram64x4 $name for the pattern bench tests"]
    lappend lines ".subckt sram64x4 CLK CS WE ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5\
        DIN0 DIN1 DIN2 DIN3 DOUT0 DOUT1 DOUT2 DOUT3 VPWR VGND"

    set points [list 0 vdd]
    set clocks [list 0 0]
    set deselected [lsearch -index 0 $::cycles deselect]
    for {set cycle 1} {$cycle <= 32} {incr cycle} {
        set clock [expr {1.0 + $cycle * $period}]
        set fall  [expr {$clock + $period / 2.0 + 0.3}]
        if {$cycle == $deselected + 1} {
            if {[dict exists $lifts $cycle]} {
                set level [dict get $lifts $cycle]
                lappend clocks [format %.3fn [expr {$clock + 0.25}]] 0 [format %.3fn [expr {$clock + 0.35}]] $level*vdd \
                               [format %.3fn [expr {$fall - 0.05}]] $level*vdd [format %.3fn [expr {$fall + 0.05}]] 0
            }
            continue
        }
        set delay 0.3
        if {[dict exists $gated $cycle]} {
            set delay [dict get $gated $cycle]
        }
        if {$delay ne "none"} {
            lappend clocks [format %.3fn [expr {$clock + $delay - 0.05}]] 0 [format %.3fn [expr {$clock + $delay + 0.05}]] vdd \
                           [format %.3fn [expr {$fall - 0.05}]] vdd [format %.3fn [expr {$fall + 0.05}]] 0
        }
        set delay 3.0
        if {[dict exists $reset $cycle]} {
            set delay [dict get $reset $cycle]
        }
        lappend points [format %.3fn [expr {$clock + 1.45}]] vdd [format %.3fn [expr {$clock + 1.55}]] 0 \
                       [format %.3fn [expr {$clock + $delay - 0.05}]] 0 \
                       [format %.3fn [expr {$clock + $delay + 0.05}]] vdd
    }
    set values [lmap {time value} $points {string cat $time " {" $value "}"}]
    lappend lines "VRST_B RST_B VGND PWL([join $values { }])"
    set values [lmap {time value} $clocks {string cat $time " {" $value "}"}]
    lappend lines "VGCLK GCLK VGND PWL([join $values { }])"

    for {set bit 0} {$bit < 4} {incr bit} {
        set level  [expr {([lindex $reads 0 2] >> $bit) & 1 ? 0.0 : 1.0}]
        set points [list 0 [format "%.3f*vdd" $level]]
        for {set cycle 1} {$cycle <= 32} {incr cycle} {
            set clock [expr {1.0 + $cycle * $period}]
            set index [lsearch -index 0 $reads $cycle]
            if {$index >= 0} {
                set delay 2.0
                if {[dict exists $access $cycle,$bit]} {
                    set delay [dict get $access $cycle,$bit]
                }
                set next [expr {([lindex $reads $index 2] >> $bit) & 1 ? 1.0 : 0.0}]
                if {[dict exists $levels $cycle,$bit]} {
                    set next [dict get $levels $cycle,$bit]
                }
                lappend points [format %.3fn [expr {$clock + $delay - 0.05}]] [format "%.3f*vdd" $level] \
                               [format %.3fn [expr {$clock + $delay + 0.05}]] [format "%.3f*vdd" $next]
                set level $next
            }
            if {[dict exists $dips $cycle,$bit]} {
                set dip   [dict get $dips $cycle,$bit]
                set start [expr {$clock + ($index >= 0 ? 3.0 : 1.0)}]
                lappend points [format %.3fn $start] [format "%.3f*vdd" $level] \
                               [format %.3fn [expr {$start + 0.1}]] [format "%.3f*vdd" $dip] \
                               [format %.3fn [expr {$start + 0.2}]] [format "%.3f*vdd" $level]
            }
        }
        set values [lmap {time value} $points {string cat $time " {" $value "}"}]
        lappend lines "VDOUT$bit DOUT$bit VGND PWL([join $values { }])"
    }
    lappend lines ".ends sram64x4"

    set path [file join $::folder $name.spice]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# The deck at a fixed period, with and without the probes, title line
# first, then the models and the stand-in, as the sign-off command
# supplies them.
set deck_path  [file join $folder pattern.sp]
set probe_path [file join $folder pattern_probes.sp]
exec [info nameofexecutable] [file join $benches pattern_deck.tcl] \
    --period $period --output $deck_path
exec [info nameofexecutable] [file join $benches pattern_deck.tcl] \
    --period $period --probes 1 --output $probe_path

proc deck {macro {path ""}} {
    if {$path eq ""} {
        set path $::probe_path
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    return [join [list [lindex $lines 0] \
        [maatilekit::spice::header tt 1.80 27] \
        ".include \"$macro\"" \
        [join [lrange $lines 1 end] \n]] \n]
}

# ------------------------------------------------------------------------------
# Runs at tt, 1.80 V and 27 C
# ------------------------------------------------------------------------------
# Bit 0 of the read in cycle 10 rises (word 0 holds 0101) and bit 1 falls.
# Cycle 16 reads 1010, which DOUT already holds, and cycle 26 rereads word
# 0 after the deselected edge of cycle 18. Cycle 20 is a write with DOUT at
# 1010, so bit 1 stands high in it. Cycles 12 and 30 read 0101 and 1010.

set standins [dict create \
    clean          [standin clean] \
    low_below      [standin low_below {read 10 0 2.0 0.89}] \
    low_above      [standin low_above {read 10 0 2.0 0.91}] \
    high_above     [standin high_above {read 10 1 2.0 0.11}] \
    high_below     [standin high_below {read 10 1 2.0 0.09}] \
    dip_below      [standin dip_below {dip 20 1 0.89}] \
    dip_above      [standin dip_above {dip 20 1 0.91}] \
    same_dip_below [standin same_dip_below {dip 16 1 0.89}] \
    same_dip_above [standin same_dip_above {dip 16 1 0.91}] \
    same_lift_above [standin same_lift_above {dip 16 0 0.11}] \
    same_lift_below [standin same_lift_below {dip 16 0 0.09}] \
    read_dip_below [standin read_dip_below {dip 10 0 0.89}] \
    read_dip_above [standin read_dip_above {dip 10 0 0.91}] \
    read_lift_above [standin read_lift_above {dip 10 1 0.11}] \
    read_lift_below [standin read_lift_below {dip 10 1 0.09}] \
    least_early    [standin least_early {dip 16 1 0.93} {dip 16 3 0.95} {dip 16 0 0.07} {dip 16 2 0.05}] \
    least_late     [standin least_late {dip 16 1 0.95} {dip 16 3 0.93} {dip 16 0 0.05} {dip 16 2 0.07}] \
    read_dip_low   [standin read_dip_low {dip 10 0 0.93}] \
    reread_wrong   [standin reread_wrong {read 26 2 2.0 1.0} {read 27 2 2.0 1.0}] \
    late           [standin late {read 13 3 5.2}] \
    slow_early     [standin slow_early {read 10 2 3.1} {read 32 1 2.9}] \
    slow_late      [standin slow_late {read 10 2 2.9} {read 32 1 3.1}] \
    first_slow     [standin first_slow {read 9 2 4.0}] \
    reset_early    [standin reset_early {reset 2 3.6} {reset 30 3.4}] \
    reset_late     [standin reset_late {reset 2 3.4} {reset 30 3.6}] \
    reset_lost     [standin reset_lost {reset 12 5.3}] \
    gclk_early     [standin gclk_early {gclk 2 0.34} {gclk 30 0.32} {gclk 5 0.27}] \
    gclk_late      [standin gclk_late {gclk 2 0.32} {gclk 30 0.34} {gclk 29 0.27}] \
    gclk_lost      [standin gclk_lost {gclk 12 none}] \
    lift_above     [standin lift_above {lift 18 0.11}] \
    lift_below     [standin lift_below {lift 18 0.09}]]

# The deck without probes runs on a stand-in that has the ports alone.
set ports_only [file join $folder ports_only.spice]
set handle [open [dict get $standins clean] r]
set text [read $handle]
close $handle
set handle [open $ports_only w]
puts $handle [regsub -line {^VRST_B .*$} $text "* no RST_B"]
close $handle

set list [list]
dict for {name macro} $standins {
    lappend list [list [deck $macro] [file join $folder $name]]
}
lappend list [list [deck $ports_only $deck_path] [file join $folder ports_only]]
set outputs [dict create]
foreach name [list {*}[dict keys $standins] ports_only] output [maatilekit::spice::run_many $list 2] {
    dict set outputs $name [maatilekit::spice::figures $output]
}

proc figure {run name} {
    return [maatilekit::spice::figure [dict get $::outputs $run] $name]
}

proc counts {run} {
    return [lmap name {errors bits_checked deselect_errors} {format %.0f [figure $run $name]}]
}

test pattern-deck-1 {the clean stand-in passes with 64 bits and its DOUT levels, read, GCLK and reset times} -body {
    list {*}[counts clean] [format %.3f [figure clean dout_high_least_pct]] \
        [format %.3f [figure clean dout_low_greatest_pct]] [format %.3f [figure clean t_read_ns]] \
        [format %.3f [figure clean t_gclk_ns]] [format %.3f [figure clean gclk_spread_ns]] \
        [format %.3f [figure clean t_gclk1_ns]] [format %.3f [figure clean t_gclk32_ns]] \
        [dict exists [dict get $outputs clean] t_gclk18_ns] [format %.3f [figure clean t_reset_ns]]
} -result {0 64 0 100.000 0.000 2.000 0.300 0.000 0.300 0.300 0 3.000}

test pattern-deck-2 {a one read to 89 % of the supply is wrong} -body {
    counts low_below
} -result {1 64 0}

test pattern-deck-3 {a one read to 91 % of the supply is right} -body {
    counts low_above
} -result {0 64 0}

test pattern-deck-4 {a zero read to 11 % of the supply is wrong} -body {
    counts high_above
} -result {1 64 0}

test pattern-deck-5 {a zero read to 9 % of the supply is right} -body {
    counts high_below
} -result {0 64 0}

test pattern-deck-6 {DOUT dipping to 89 % in a write is a deselect error} -body {
    counts dip_below
} -result {0 64 1}

test pattern-deck-7 {DOUT dipping to 91 % in a write is no error} -body {
    counts dip_above
} -result {0 64 0}

test pattern-deck-8 {a wrong reread of the deselected word counts in both figures} -body {
    counts reread_wrong
} -result {1 64 1}

# The late edge falls inside the next read's window, whose bit must stay
# low, so both reads are wrong.
test pattern-deck-9 {an edge after the next CLK edge is wrong in its read and the next, and leaves the read untimed} -body {
    list {*}[counts late] [dict exists [dict get $outputs late] t_read_ns]
} -result {2 64 0 0}

test pattern-deck-22 {a read of the word DOUT holds, with a one dipping to 89 %, is wrong} -body {
    list {*}[counts same_dip_below] [format %.1f [figure same_dip_below dout_high_least_pct]]
} -result {1 64 0 89.0}

test pattern-deck-23 {a read of the word DOUT holds, with a one dipping to 91 %, is right} -body {
    list {*}[counts same_dip_above] [format %.1f [figure same_dip_above dout_high_least_pct]]
} -result {0 64 0 91.0}

test pattern-deck-24 {a read of the word DOUT holds, with a zero lifted to 11 %, is wrong} -body {
    list {*}[counts same_lift_above] [format %.1f [figure same_lift_above dout_low_greatest_pct]]
} -result {1 64 0 11.0}

test pattern-deck-25 {a read of the word DOUT holds, with a zero lifted to 9 %, is right} -body {
    list {*}[counts same_lift_below] [format %.1f [figure same_lift_below dout_low_greatest_pct]]
} -result {0 64 0 9.0}

test pattern-deck-26 {a one that dips to 89 % after its read edge is wrong, and to 91 % is right} -body {
    list [counts read_dip_below] [counts read_dip_above]
} -result {{1 64 0} {0 64 0}}

test pattern-deck-27 {a zero that rises to 11 % after its read edge is wrong, and to 9 % is right} -body {
    list [counts read_lift_above] [counts read_lift_below]
} -result {{1 64 0} {0 64 0}}

# In the read of the word DOUT holds, the deeper dip and the higher lift
# lie in the lower bit in one run and in the higher bit in the other.
test pattern-deck-28 {the least one and the greatest zero are found in lower and in higher bits} -body {
    lmap run {least_early least_late} {
        list [format %.1f [figure $run dout_high_least_pct]] [format %.1f [figure $run dout_low_greatest_pct]] \
            {*}[counts $run]
    }
} -result {{93.0 7.0 0 64 0} {93.0 7.0 0 64 0}}

# A window that starts at its bit's crossing starts at the level itself.
test pattern-deck-29 {a dip after a read edge is judged but not printed as the least one} -body {
    list {*}[counts read_dip_low] [format %.1f [figure read_dip_low dout_high_least_pct]]
} -result {0 64 0 100.0}

test pattern-deck-10 {the slowest read is found in the first read} -body {
    format %.3f [figure slow_early t_read_ns]
} -result 3.100

test pattern-deck-11 {the slowest read is found in the last read} -body {
    format %.3f [figure slow_late t_read_ns]
} -result 3.100

test pattern-deck-16 {the deck without probes reads the ports and GCLK alone and prints no reset time} -body {
    list {*}[counts ports_only] [format %.3f [figure ports_only t_read_ns]] \
        [format %.3f [figure ports_only t_gclk_ns]] [dict exists [dict get $outputs ports_only] t_reset_ns]
} -result {0 64 0 2.000 0.300 0}

test pattern-deck-17 {the first read, whose DOUT starts undefined, is not timed} -body {
    list {*}[counts first_slow] [format %.3f [figure first_slow t_read_ns]]
} -result {0 64 0 2.000}

test pattern-deck-18 {the deck sets no initial condition and reads no net inside the macro but GCLK} -body {
    set handle [open [file join $benches pattern.sp] r]
    set text [read $handle]
    close $handle
    list [regexp -line {^\.ic} $text] [lsort -unique [regexp -all -inline {xdut\.[a-z0-9_.]+} $text]]
} -result {0 xdut.gclk}

test pattern-deck-13 {the latest reset return is found in an early cycle} -body {
    format %.3f [figure reset_early t_reset_ns]
} -result 3.600

test pattern-deck-14 {the latest reset return is found in a late cycle} -body {
    format %.3f [figure reset_late t_reset_ns]
} -result 3.600

test pattern-deck-15 {a reset that returns after the next edge prints no reset time} -body {
    dict exists [dict get $outputs reset_lost] t_reset_ns
} -result 0

# The greatest and least GCLK delays lie in early cycles in one run and
# in late cycles in the other.
test pattern-deck-19 {the greatest and least GCLK delays are found in early and in late cycles} -body {
    lmap run {gclk_early gclk_late} {
        list [format %.3f [figure $run t_gclk_ns]] [format %.3f [figure $run gclk_spread_ns]] {*}[counts $run]
    }
} -result {{0.340 0.070 0 64 0} {0.340 0.070 0 64 0}}

test pattern-deck-20 {an edge with CS high and no GCLK pulse prints no GCLK figure} -body {
    list {*}[counts gclk_lost] [dict exists [dict get $outputs gclk_lost] t_gclk_ns] \
        [dict exists [dict get $outputs gclk_lost] gclk_spread_ns] [dict exists [dict get $outputs gclk_lost] t_gclk11_ns]
} -result {0 64 0 0 0 0}

test pattern-deck-21 {GCLK lifted to 11 % at the deselected edge is a deselect error and to 9 % is none} -body {
    list [counts lift_above] [counts lift_below]
} -result {{0 64 1} {0 64 0}}

test pattern-deck-12 {a macro without DOUT drivers fails the run or every bit} -body {
    set macro [file join $folder bare.spice]
    set handle [open $macro w]
    puts $handle ".subckt sram64x4 CLK CS WE ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5 DIN0 DIN1 DIN2 DIN3 DOUT0 DOUT1 DOUT2 DOUT3 VPWR VGND"
    puts $handle "R1 VPWR VGND 1meg"
    puts $handle ".ends sram64x4"
    close $handle
    if {[catch {maatilekit::spice::run [deck $macro] [file join $folder bare]} output]} {
        return fails
    }
    expr {[maatilekit::spice::figure [maatilekit::spice::figures $output] errors] > 0 ? "fails" : "passes"}
} -result fails

proc printed {args} {
    return [maatilekit::spice::figures [join $args \n]]
}

test pattern-verdict-1 {a clean run passes} -body {
    maatilekit::cycle_search::verdict [printed "errors = 0" "bits_checked = 64" "deselect_errors = 0"]
} -result 1

test pattern-verdict-2 {one wrong bit fails} -body {
    maatilekit::cycle_search::verdict [printed "errors = 1" "bits_checked = 64" "deselect_errors = 0"]
} -result 0

test pattern-verdict-3 {one deselect error fails} -body {
    maatilekit::cycle_search::verdict [printed "errors = 0" "bits_checked = 64" "deselect_errors = 1"]
} -result 0

test pattern-verdict-4 {63 bits checked fail} -body {
    maatilekit::cycle_search::verdict [printed "errors = 0" "bits_checked = 63" "deselect_errors = 0"]
} -result 0

test pattern-verdict-5 {a missing figure is an error} -body {
    maatilekit::cycle_search::verdict [printed "errors = 0" "bits_checked = 64"]
} -returnCodes error -result {figure deselect_errors was not printed}

test pattern-verdict-6 {a garbled figure is an error} -body {
    maatilekit::cycle_search::verdict [printed "errors = 0" "bits_checked = sixty" "deselect_errors = 0"]
} -returnCodes error -result {figure bits_checked was not printed}

test pattern-verdict-7 {a figure printed twice is an error} -body {
    maatilekit::cycle_search::verdict [printed "errors = 0" "errors = 0" "bits_checked = 64" "deselect_errors = 0"]
} -returnCodes error -result {figure errors was printed 2 times}

set run_deck [join {
    "* run at ss"
    ".temp 125"
    ".include cells.spice"
    ".param period = 8.8n"
    ".end"} \n]
set bench [join {
    "* pattern.sp   stand-in bench"
    ".ic v(xdut.xcore.xs0.x1.q3_2)=0 v(xdut.q0)={vdd}"
    ".control"
    "meas tran x find v(dout0) at=1n"
    ".endc"} \n]

test pattern-splice-1 {a bench goes under the run's header with flat net paths} -body {
    maatilekit::cycle_search::splice $run_deck $bench
} -result [join {
    "* run at ss"
    ".temp 125"
    ".include cells.spice"
    ".ic v(xdut.xcore_xs0_x1_q3_2)=0 v(xdut.q0)={vdd}"
    ".control"
    "meas tran x find v(dout0) at=1n"
    ".endc"} \n]

test pattern-splice-2 {a run without the include of its cells is refused} -body {
    maatilekit::cycle_search::splice [string map {".include cells.spice" ""} $run_deck] $bench
} -returnCodes error -result {the run's deck does not include cells.spice exactly once}

test pattern-splice-3 {a run that includes its cells twice is refused} -body {
    maatilekit::cycle_search::splice "$run_deck\n.include cells.spice\n" $bench
} -returnCodes error -result {the run's deck does not include cells.spice exactly once}

test pattern-splice-4 {a bench without the pattern deck's title is refused} -body {
    maatilekit::cycle_search::splice $run_deck [string range $bench 1 end]
} -returnCodes error -result {the bench does not start with the pattern deck's title line}

proc generate {args} {
    set path [file join $::folder generated.sp]
    exec [info nameofexecutable] [file join $::benches pattern_deck.tcl] {*}$args --output $path
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

test pattern-generator-1 {an earlier CS setup moves only the CS edges} -body {
    set early [generate --period 9 --cs-setup 1.0]
    set usual [generate --period 9]
    list [regexp {VCS cs 0 PWL\(\n\+ 0 \{vdd\}  \{18\*period\+-0.050n\}} $early] \
        [regexp {VCS cs 0 PWL\(\n\+ 0 \{vdd\}  \{18\*period\+0.450n\}} $usual] \
        [string equal [regsub {VCS cs 0 PWL\([^)]*\)} $early {}] [regsub {VCS cs 0 PWL\([^)]*\)} $usual {}]]
} -result {1 1 1}

test pattern-generator-2 {a CS setup of zero is refused} -body {
    generate --cs-setup 0
} -returnCodes error -match glob -result {CS setup 0 is not a positive number of ns*}

test pattern-generator-3 {a garbled period is refused} -body {
    generate --period 8.8ns
} -returnCodes error -match glob -result {period 8.8ns is not a positive number of ns*}

# A run folder as the sign-off command leaves it, with a deck that prints
# the given lines.
proc run_folder {name lines} {
    set source [file join $::folder $name]
    file mkdir $source
    set handle [open [file join $source cells.spice] w]
    puts $handle "* no cells"
    close $handle
    set handle [open [file join $source run.sp] w]
    puts $handle [join [list "* run at tt" ".temp 27" ".include cells.spice" ".param period = 5n" \
        "V1 a 0 {period*1e9}" "R1 a 0 1k" ".control" "op" {*}$lines ".endc" ".end"] \n]
    close $handle
    return $source
}

test pattern-trial-1 {a run that prints a clean count passes} -body {
    set source [run_folder clean_source {"echo errors = 0" "echo bits_checked = 64" "echo deselect_errors = 0"}]
    maatilekit::cycle_search::run $source "" [file join $folder trials] "" 5.0
} -output "*pass*" -match glob -result 1

test pattern-trial-2 {a run that ngspice voids fails} -body {
    set source [run_folder void_source {"meas tran x when v(a)=1 rise=1"}]
    maatilekit::cycle_search::run $source "" [file join $folder trials] "" 5.0
} -output "*void run*" -match glob -result 0

test pattern-trial-3 {a run folder without its cells is an error} -body {
    set source [run_folder bare_source {"echo errors = 0"}]
    file delete [file join $source cells.spice]
    maatilekit::cycle_search::run $source "" [file join $folder trials] "" 5.0
} -returnCodes error -match glob -result {*cells.spice is missing}

test pattern-trial-4 {the period and temperature of the run are the ones asked for} -body {
    set source [run_folder period_source {"print v(a)" "echo errors = 0" "echo bits_checked = 64" "echo deselect_errors = 0"}]
    maatilekit::cycle_search::run $source "" [file join $folder trials] -40 6.25
    set handle [open [file join $folder trials period_6.2500 run.log] r]
    set text [read $handle]
    close $handle
    regexp {v\(a\)\s*=\s*(\S+)} $text -> value
    set handle [open [file join $folder trials period_6.2500 deck.sp] r]
    set deck [read $handle]
    close $handle
    list [format %.2f $value] [regexp -line {^\.temp -40$} $deck]
} -output "*pass*" -match glob -result {6.25 1}

test pattern-replace-1 {a deck without the period line is refused} -body {
    maatilekit::search::replace "* deck\n.temp 27\n" {^\.param period = .*$} ".param period = 5n"
} -returnCodes error -result {the deck holds 0 lines matching '^\.param period = .*$', not one}

cleanupTests
