#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# timing_deck.tcl   types out the setup and hold benches of the macro
# ------------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require maatilekit

namespace eval maatilekit::timing_deck {
    variable rows       16
    variable columns    4
    variable bits       4
    variable load       20f
    variable background 0x3
}

# ------------------------------------------------------------------------------
# Cycle time of each corner in ns
# ------------------------------------------------------------------------------
# The period lies well above the shortest cycle of every point (8.0 ns at
# ss and -40 C), so that only the input under test can fail. The deck
# picks its corner by the supply, which differs at every corner.

namespace eval maatilekit::timing_deck {
    variable periods  {ss 12.0 tt 8.0 ff 6.0}
    variable supplies {ss 1.62 tt 1.80 ff 1.98}
}

# ------------------------------------------------------------------------------
# Timing within a cycle in ns
# ------------------------------------------------------------------------------
# CLK rises through half supply at clock plus whole periods and is high
# for half of each period. An input that is not under test changes a
# quarter period (relaxed) before the edge that needs its new level. The
# crossing of the input under test is looked for within window of its
# edge, so offsets up to reach are allowed. A deck's offset starts at the
# default of its figure.

namespace eval maatilekit::timing_deck {
    variable timing {
        clock    3.0
        edge     0.1
        relaxed  0.25
        window   2.75
        reach    2.5
        step     0.02
        longest  0.05
    }
    variable defaults {setup 1.0 hold 1.0}
}

# ------------------------------------------------------------------------------
# Edges of each bench
# ------------------------------------------------------------------------------
# Each bench toggles its input between the two values of pair at both test
# edges, in one direction at the first and in the other at the second. An
# edge is an operation, an address and, for a write or a deselected edge,
# the data. A read may carry data too, which DIN then holds. memory gives
# the words that differ from the background, and latch the output latch's
# start.
#
# addr  reads of words 21 and 42, which differ in all six address bits and
#       hold 0101 and 1010 over a background of 0011, so that a wrong or
#       mixed capture reads another word
# din   writes of 0101 to word 21 and of 1010 to word 42, each holding the
#       complement, read back one period later
# we    a write of word 21 and its read, which carries 1010 on DIN so that
#       a write in its place would show, then reads of words 42 and 21
# cs    a selected write of word 21, a deselected write of word 42 that
#       must do nothing, then reads of words 42 and 21

namespace eval maatilekit::timing_deck {
    variable plans {
        addr {
            kind    address
            pair    {21 42}
            edges   {{read 42} {read 21}}
            memory  {21 0x5 42 0xA}
            latch   0x5
            title   "ADDR between words 21 and 42 both ways in two reads"
        }
        din {
            kind    data
            pair    {0x5 0xA}
            edges   {{write 21 0x5} {write 42 0xA} {read 21} {read 42}}
            memory  {21 0xA 42 0x5}
            latch   0xA
            title   "DIN between 0101 and 1010 both ways in two writes, read back"
        }
        we {
            kind    enable
            pair    {1 0}
            edges   {{write 21 0x5} {read 21 0xA} {read 42} {read 21}}
            memory  {21 0xA 42 0xA}
            latch   0xA
            title   "WE from read to write and back, a write and three reads"
        }
        cs {
            kind    select
            pair    {1 0}
            edges   {{write 21 0x5} {deselect 42 0x5} {read 42} {read 21}}
            memory  {21 0xA 42 0xA}
            latch   0x5
            title   "CS on for a served write and off for a deselected one"
        }
    }
    variable tests {1 2}
}

# ------------------------------------------------------------------------------
# Small helpers
# ------------------------------------------------------------------------------

proc maatilekit::timing_deck::value {name} {
    variable timing
    return [dict get $timing $name]
}

proc maatilekit::timing_deck::bit {word index} {
    return [expr {($word >> $index) & 1}]
}

proc maatilekit::timing_deck::pattern {word} {
    variable bits
    set text ""
    for {set index [expr {$bits - 1}]} {$index >= 0} {incr index -1} {
        append text [bit $word $index]
    }
    return $text
}

proc maatilekit::timing_deck::pins {kind} {
    variable bits
    switch -- $kind {
        address { return {ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5} }
        data    {
            set names [list]
            for {set index 0} {$index < $bits} {incr index} {
                lappend names DIN$index
            }
            return $names
        }
        enable  { return WE }
        select  { return CS }
        default { error "unknown input kind $kind" }
    }
}

proc maatilekit::timing_deck::plan {input} {
    variable plans
    if {![dict exists $plans $input]} {
        error "no bench for input $input"
    }
    return [dict get $plans $input]
}

# ------------------------------------------------------------------------------
# Level an edge needs on an input
# ------------------------------------------------------------------------------
# The level is a word for ADDR and DIN and 0 or 1 for WE and CS, and empty
# where the edge does not care (DIN in a read that carries no data).

proc maatilekit::timing_deck::needed {kind entry} {
    lassign $entry operation address data
    if {$operation ni {read write deselect}} {
        error "unknown operation $operation"
    }
    switch -- $kind {
        address { return $address }
        data    { return $data }
        enable  { return [expr {$operation ne "read"}] }
        select  { return [expr {$operation ne "deselect"}] }
        default { error "unknown input kind $kind" }
    }
}

# ------------------------------------------------------------------------------
# Changes of one input
# ------------------------------------------------------------------------------
# Returns the start level and a list of changes, each {edge how level}. how
# is relaxed (a quarter period before the edge), setup (offset before it)
# or hold (offset after it). Only the input under test has setup or hold
# changes, at the test edges.

proc maatilekit::timing_deck::changes {input kind figure} {
    variable tests
    set entries [dict get [plan $input] edges]
    set pair    [dict get [plan $input] pair]
    set tested  [expr {$kind eq [dict get [plan $input] kind]}]

    set levels [lmap entry $entries {needed $kind $entry}]
    set start  [lindex $levels 0]
    if {$start eq ""} {
        set start 0
    }
    if {$tested && $figure eq "setup" && 1 in $tests} {
        set start [other $pair [lindex $levels 0]]
    }

    set level $start
    set list  [list]
    set number 0
    foreach needed $levels {
        incr number
        set test [expr {$tested && $number in $tests}]
        if {$test && $needed eq ""} {
            error "test edge $number of $input sets no level"
        }
        if {$test && $figure eq "setup"} {
            if {$needed == $level} {
                error "setup edge $number of $input leaves the input unchanged"
            }
            lappend list [list $number setup $needed]
            set level $needed
        } elseif {$needed ne "" && $needed != $level} {
            if {$test} {
                error "hold edge $number of $input needs a relaxed change before it"
            }
            lappend list [list $number relaxed $needed]
            set level $needed
        }
        if {$test && $figure eq "hold"} {
            set level [other $pair $level]
            lappend list [list $number hold $level]
        }
    }
    return [list $start $list]
}

proc maatilekit::timing_deck::other {pair level} {
    lassign $pair first second
    if {$level == $first} {
        return $second
    }
    if {$level == $second} {
        return $first
    }
    error "level $level is not in the pair $pair"
}

# ------------------------------------------------------------------------------
# Expected reads and steady outputs
# ------------------------------------------------------------------------------
# The array is followed through the edges. Every read must change every
# DOUT bit, so that a read that does not happen cannot pass. Returns a list
# of {edge check value}, check read or steady, value the DOUT word read or
# held, and for each test edge the read that shows it was served or not.

proc maatilekit::timing_deck::expected {input} {
    variable bits
    variable tests
    variable background
    set entries [dict get [plan $input] edges]
    set memory  [dict map {address word} [dict get [plan $input] memory] {expr {$word}}]
    set latch   [expr {[dict get [plan $input] latch]}]
    set full    [expr {(1 << $bits) - 1}]

    set checks [list]
    set number 0
    foreach entry $entries {
        incr number
        lassign $entry operation address data
        if {$address < 0 || $address > 63} {
            error "address $address lies outside the 64 words"
        }
        switch -- $operation {
            read {
                set word [expr {$background}]
                if {[dict exists $memory $address]} {
                    set word [dict get $memory $address]
                }
                if {($word ^ $latch) != $full} {
                    error "the read of edge $number leaves some DOUT bit unchanged"
                }
                lappend checks [list $number read $word]
                set latch $word
            }
            write {
                lappend checks [list $number steady $latch]
                dict set memory $address [expr {$data}]
            }
            deselect {
                lappend checks [list $number steady $latch]
            }
            default {
                error "edge $number has an unknown operation $operation"
            }
        }
    }

    # proof of each test edge, the first read of its word from that edge on
    set proofs [list]
    foreach test $tests {
        set address [lindex $entries $test-1 1]
        set proof ""
        for {set number $test} {$number <= [llength $entries]} {incr number} {
            lassign [lindex $entries $number-1] operation read_address
            if {$operation eq "read" && $read_address == $address} {
                set proof $number
                break
            }
        }
        if {$proof eq ""} {
            error "test edge $test of $input is not shown by a later read of word $address"
        }
        lappend proofs $test $proof
    }
    return [list $checks $proofs]
}

# ------------------------------------------------------------------------------
# Piecewise-linear sources
# ------------------------------------------------------------------------------
# Times are expressions in the deck's period and offset, so that one deck
# serves every corner and every row's offset. A change is drawn with the
# common edge time about its half-supply crossing.

proc maatilekit::timing_deck::time_of {cycles delay {sign ""}} {
    set text [format "%g*period+%.3fn" $cycles $delay]
    if {$sign ne ""} {
        append text "${sign}offset*1e-9"
    }
    return "{$text}"
}

proc maatilekit::timing_deck::source_text {pin index start list} {
    set edge  [value edge]
    set clock [value clock]
    set level [bit $start $index]
    set points [list "0 [maatilekit::spice::level $level]"]
    foreach change $list {
        lassign $change number how word
        set next [bit $word $index]
        if {$next == $level} {
            continue
        }
        set cycles [expr {$number - 1}]
        set sign ""
        switch -- $how {
            relaxed { set cycles [expr {$cycles - [value relaxed]}] }
            setup   { set sign - }
            hold    { set sign + }
        }
        foreach delay [list [expr {$clock - $edge / 2.0}] [expr {$clock + $edge / 2.0}]] \
                state [list $level $next] {
            lappend points "[time_of $cycles $delay $sign] [maatilekit::spice::level $state]"
        }
        set level $next
    }
    return "V$pin [string tolower $pin] 0 [maatilekit::spice::pwl_text $points]"
}

proc maatilekit::timing_deck::clock_text {count} {
    set edge   [value edge]
    set clock  [value clock]
    set points [list "0 0"]
    for {set number 1} {$number <= $count} {incr number} {
        set cycles [expr {$number - 1}]
        foreach {offset delay level} [list 0 -$edge 0 0 $edge 1 0.5 -$edge 1 0.5 $edge 0] {
            lappend points "[time_of [expr {$cycles + $offset}] [expr {$clock + $delay / 2.0}]]\
                [maatilekit::spice::level $level]"
        }
    }
    return "VCLK clk 0 [maatilekit::spice::pwl_text $points]"
}

# ------------------------------------------------------------------------------
# Checks of the control block
# ------------------------------------------------------------------------------
# A read is right where every DOUT bit stands beyond 90 % of its level at
# the next edge, or one period after the last edge. In a write or a
# deselected edge every DOUT bit must stay beyond 90 % of the latch's level
# until the next edge. Each sample starts at a failing level, so that a
# missing net counts as wrong.

proc maatilekit::timing_deck::check_lines {checks} {
    variable bits
    set lines [list]
    foreach check $checks {
        lassign $check number kind word
        set next   [expr {$number + 1}]
        lappend lines "* edge $number: $kind [pattern $word]" "let wrong$number = 0"
        for {set index 0} {$index < $bits} {incr index} {
            set high [bit $word $index]
            set name ${kind}${number}_$index
            set dout v(dout$index)
            lappend lines "let $name = [expr {$high ? 0 : {supply}}]"
            if {$kind eq "read"} {
                lappend lines "meas tran $name find $dout at=\$&clock$next"
            } else {
                lappend lines "meas tran $name [expr {$high ? "min" : "max"}] $dout\
                                   from=\$&clock$number to=\$&clock$next"
            }
            lappend lines "let checked = checked + 1" \
                          "if $name [expr {$high ? "lt level_high" : "gt level_low"}]" \
                          "  let errors = errors + 1" \
                          "  let wrong$number = wrong$number + 1" \
                          "end"
        }
        lappend lines ""
    }
    return $lines
}

# The crossing of each pin of the input under test is timed against its
# edge, in the window about the edge, only where the pin stands on its old
# side at the window's start and its new side at the window's end. A pin
# that does not cross there counts as an error. offset_ns is the least
# offset found over the pins and test edges.

proc maatilekit::timing_deck::offset_lines {input figure list} {
    set kind   [dict get [plan $input] kind]
    set window [format %.3fe-9 [value window]]
    set lines  [list]
    foreach change $list {
        lassign $change number how word
        if {$how ne $figure} {
            continue
        }
        lappend lines "* edge $number" \
                      "let open$number = clock$number - $window" \
                      "let shut$number = clock$number + $window"
        set index 0
        foreach pin [pins $kind] {
            set net    v([string tolower $pin])
            set rising [bit $word $index]
            set name   ${number}_[string tolower $pin]
            set old    [expr {$rising ? 0 : {supply}}]
            set new    [expr {$rising ? {supply} : 0}]
            set test   [expr {$rising ? "before$name lt level_low and after$name gt level_high"
                                      : "before$name gt level_high and after$name lt level_low"}]
            set span   [expr {$figure eq "setup" ? "clock$number - cross$name" : "cross$name - clock$number"}]
            lappend lines "let before$name = $new" \
                          "let after$name  = $old" \
                          "meas tran before$name find $net at=\$&open$number" \
                          "meas tran after$name  find $net at=\$&shut$number" \
                          "if $test" \
                          "  meas tran cross$name when $net=\$&level_half [expr {$rising ? "rise" : "fall"}]=1 td=\$&open$number" \
                          "  let applied = 1e9*($span)" \
                          "  if crossings eq 0 or applied lt offset_ns" \
                          "    let offset_ns = applied" \
                          "  end" \
                          "  let crossings = crossings + 1" \
                          "else" \
                          "  let errors = errors + 1" \
                          "end"
            incr index
        }
        lappend lines ""
    }
    return $lines
}

# ------------------------------------------------------------------------------
# Deck text of one input and figure
# ------------------------------------------------------------------------------
# period is empty for the period of each corner, or one period in ns for
# every corner.

proc maatilekit::timing_deck::deck {input figure {period ""}} {
    variable rows
    variable columns
    variable bits
    variable load
    variable background
    variable periods
    variable supplies
    variable defaults
    variable tests

    if {$figure ni {setup hold}} {
        error "unknown figure $figure"
    }

    # The window about one test edge must end before the next edge's test
    # change can start, at the greatest offset.
    set shortest [expr {[value window] + [value reach] + [value edge]}]
    foreach length [expr {$period eq "" ? [dict values $periods] : $period}] {
        if {$length < $shortest} {
            error [format "period %s ns is shorter than the %.2f ns that the offset window needs" \
                $length $shortest]
        }
    }

    set plan    [plan $input]
    set entries [dict get $plan edges]
    set count   [llength $entries]
    set kind    [dict get $plan kind]
    lassign [expected $input] checks proofs
    set bit_checks [expr {[llength $checks] * $bits}]

    # values of the pair apart in every pin
    set full [expr {(1 << [llength [pins $kind]]) - 1}]
    lassign [dict get $plan pair] first second
    if {($first ^ $second) != $full} {
        error "the pair of $input does not differ in every bit"
    }

    set rule "* [string repeat - 78]"
    set name timing_${input}_$figure
    set tested [lindex [pins $kind] 0]
    if {$kind in {address data}} {
        set tested [string trimright $tested 0]
    }

    set lines [list "* $name.sp   $tested $figure of sram64x4: [dict get $plan title]"]
    lappend lines "* generated by benches/timing_deck.tcl, do not edit; rerun make benches" \
                  "* $count edges, $bit_checks DOUT bit checks, [string map {f { fF}} $load] on each DOUT" ""

    # offset
    lappend lines $rule "* Offset" $rule
    if {$figure eq "setup"} {
        lappend lines "* $tested crosses half supply offset ns before CLK does, at edges [join $tests { and }]."
    } else {
        lappend lines "* $tested crosses half supply offset ns after CLK does, at edges [join $tests { and }]."
    }
    lappend lines "* Negative values cross on the other side of CLK. The offset must lie" \
                  "* within [format %.1f [value reach]] ns of CLK." "" \
                  [format ".param offset = %.3f" [dict get $defaults $figure]] ""

    # period
    lappend lines $rule "* Cycle time" $rule
    if {$period ne ""} {
        lappend lines "* One period for every corner, given to the generator." "" \
                      [format ".param period = %.3fn" $period] ""
    } else {
        lappend lines "* The supply names the corner, and each corner runs at its own relaxed" \
                      "* period, with CLK high for half of it." ""
        foreach corner {ss tt ff} {
            lappend lines [format "* %s  %.2f V  %.1f ns" $corner [dict get $supplies $corner] \
                [dict get $periods $corner]]
        }
        set low  [expr {([dict get $supplies ss] + [dict get $supplies tt]) / 2.0}]
        set high [expr {([dict get $supplies tt] + [dict get $supplies ff]) / 2.0}]
        lappend lines "" [format ".param period = {vdd < %.2f ? %.1fn : vdd < %.2f ? %.1fn : %.1fn}" \
            $low [dict get $periods ss] $high [dict get $periods tt] [dict get $periods ff]] ""
    }

    # edges
    lappend lines $rule "* Edges" $rule
    lappend lines [format "* CLK rises at %.1f ns plus whole periods. Inputs not under test change a" [value clock]] \
                  "* quarter period before the edge that needs them." ""
    set number 0
    foreach entry $entries {
        incr number
        lassign $entry operation address data
        set text "* edge $number  $operation word $address"
        if {$data ne ""} {
            append text " with DIN [pattern $data]"
        }
        if {$number in $tests} {
            set proof [dict get $proofs $number]
            append text [expr {$operation eq "deselect" ? ", must not be served" : ", must be served"}]
            append text [expr {$proof == $number ? ", test edge" : ", test edge shown by edge $proof"}]
        }
        lappend lines $text
    }
    lappend lines ""

    # sources
    lappend lines $rule "* Supplies and inputs" $rule
    lappend lines "VSUP  vpwr  0  {vdd}" [clock_text $count]
    foreach source_kind {select enable address data} {
        lassign [changes $input $source_kind $figure] start list
        set index 0
        foreach pin [pins $source_kind] {
            lappend lines [source_text $pin $index $start $list]
            incr index
        }
        if {$source_kind eq $kind} {
            set test_list $list
        }
    }
    lappend lines "" {*}[maatilekit::spice::macro_instance $bits $load] ""

    # initial state
    set memory [dict create]
    for {set address 0} {$address < $rows * $columns} {incr address} {
        dict set memory $address $background
    }
    foreach {address word} [dict get $plan memory] {
        dict set memory $address $word
    }
    lappend lines $rule "* Initial state" $rule
    set words [list]
    foreach {address word} [dict get $plan memory] {
        lappend words "word $address holds [pattern $word]"
    }
    lappend lines "* [join $words {, }], every other word [pattern $background]." \
                  "* The output latch holds [pattern [dict get $plan latch]] and the cycle flop is idle." ""
    lappend lines {*}[maatilekit::spice::memory_ic $memory [dict get $plan latch] $rows $columns $bits] ""

    # transient
    lappend lines [format ".tran %.0fp {%d*period+%.3fn} 0 %.0fp" [expr {1000 * [value step]}] $count \
        [expr {[value clock] + [value longest]}] [expr {1000 * [value longest]}]] ""

    # control block
    lappend lines ".control" "run" ""
    lappend lines "let supply     = v(vpwr)\[0\]" \
                  "let level_low  = 0.1*supply" \
                  "let level_half = 0.5*supply" \
                  "let level_high = 0.9*supply" \
                  "let errors     = 0" \
                  "let checked    = 0" \
                  "let offset_ns  = -1e6" \
                  "let crossings  = 0" ""

    lappend lines $rule "* Clock edges" $rule
    for {set number 1} {$number <= $count} {incr number} {
        lappend lines "meas tran clock$number when v(clk)=\$&level_half rise=$number"
    }
    lappend lines "let clock[expr {$count + 1}] = clock$count + (clock2 - clock1)" ""

    lappend lines $rule "* DOUT at each edge" $rule
    lappend lines {*}[check_lines $checks]

    lappend lines $rule "* Test edges" $rule
    lappend lines "* A test edge whose read shows any wrong bit was served or not served" \
                  "* against the rule, and counts once more." ""
    foreach {test proof} $proofs {
        lappend lines "if wrong$proof gt 0" "  let errors = errors + 1" "end"
    }
    lappend lines ""

    lappend lines $rule "* Offset of $tested" $rule
    lappend lines {*}[offset_lines $input $figure $test_list]

    lappend lines $rule "* Figures" $rule
    lappend lines "print errors checked offset_ns" ".endc" "" ".end"
    return [join [maatilekit::spice::save_read $lines] \n]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
# A test may write the decks to another folder and give one period for
# every corner.

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set output [file dirname [file normalize [info script]]]
    set period ""
    if {[llength $argv] % 2} {
        error "option [lindex $argv end] has no value"
    }
    foreach {option value} $argv {
        switch -- $option {
            --folder { set output $value }
            --period {
                if {![string is double -strict $value] || $value <= 0} {
                    error "period $value is not a positive number of ns"
                }
                set period $value
            }
            default  { error "unknown option $option" }
        }
    }
    file mkdir $output
    foreach input {cs addr din we} {
        foreach figure {setup hold} {
            set handle [open [file join $output timing_${input}_$figure.sp] w]
            puts $handle [maatilekit::timing_deck::deck $input $figure $period]
            close $handle
        }
    }
}
