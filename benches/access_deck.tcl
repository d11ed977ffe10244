#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# access_deck.tcl   types out the access bench of the macro
# ------------------------------------------------------------------------------

set folder  [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $folder] lib]
package require maatilekit

set rows    16
set columns 4
set bits    4
set load    20f
set output  [file join $folder access.sp]

# ------------------------------------------------------------------------------
# Cycle timing in ns
# ------------------------------------------------------------------------------
# CLK rises through half supply at clock, clock + period and so on. The
# inputs of a cycle change setup before its edge. The last read is followed
# for settle after its edge and the transient stops there, because the deck
# runs on the extracted macro at six points. Settle lies past the 6 ns
# access limit, so that a slow read is timed and fails the row, and a DOUT
# edge later than settle counts as missing.

set timing [dict create \
    period   10.0 \
    clock    1.0 \
    setup    0.5 \
    edge     0.1 \
    settle   6.5 \
    step     0.02 \
    longest  0.04]

# ------------------------------------------------------------------------------
# Cycles and stored words
# ------------------------------------------------------------------------------
# Each cycle is an operation, an address and, for a write, the data. Word
# 21 (row 5, column 1) is written with 0101 and read back, then word 42
# (row 10, column 2) is read. Every other word, and the output latch, start
# at the background 1010 and word 21 starts at the complement of its data,
# so that every DOUT bit rises once and falls once.

set background 0xA
set cycles {
    {write 21 0x5}
    {read  21}
    {read  42}
}

# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------
# A test may write the deck elsewhere. The split bench, drawn for mismatch
# samples, leaves out the write: word 21 starts with the data the write
# would give, the two reads come one datasheet cycle at ss apart, and the
# write window is not timed.

set split 0
if {[llength $argv] % 2} {
    error "option [lindex $argv end] has no value"
}
foreach {option value} $argv {
    switch -- $option {
        --output { set output $value }
        --split  {
            if {$value ni {0 1}} {
                error "split must be 0 or 1, not $value"
            }
            set split $value
        }
        default  { error "unknown option $option" }
    }
}
if {$split} {
    dict set timing period 8.8
    if {$output eq [file join $folder access.sp]} {
        set output [file join $folder split.sp]
    }
}

# Time of a named point of cycle k, counted from 1.
proc at {name {cycle 1}} {
    global timing
    return [expr {($cycle - 1) * [dict get $timing period] + [dict get $timing $name]}]
}

proc ns {time} {
    return [format %.3fn $time]
}

proc bit {word index} {
    return [expr {($word >> $index) & 1}]
}

proc pattern {word} {
    global bits
    set text ""
    for {set index [expr {$bits - 1}]} {$index >= 0} {incr index -1} {
        append text [bit $word $index]
    }
    return $text
}

# ------------------------------------------------------------------------------
# Expected reads
# ------------------------------------------------------------------------------
# The array is followed through the cycles. Each read must change every
# DOUT bit from the value of the read before it.

set written [lindex $cycles 0 2]
set memory  [dict create]
for {set address 0} {$address < $rows * $columns} {incr address} {
    dict set memory $address $background
}
dict set memory [lindex $cycles 0 1] [expr {$written ^ ((1 << $bits) - 1)}]
if {$split} {
    dict set memory [lindex $cycles 0 1] $written
    set cycles [lrange $cycles 1 end]
}
set initial [dict get $memory]

set reads  [list]
set latch  $background
set number 0
foreach entry $cycles {
    incr number
    lassign $entry operation address data
    if {$operation eq "write"} {
        dict set memory $address $data
        continue
    }
    set value [dict get $memory $address]
    if {($value ^ $latch) != (1 << $bits) - 1} {
        error "the read of cycle $number leaves some DOUT bit unchanged"
    }
    lappend reads [list $number $address $value]
    set latch $value
}

# ------------------------------------------------------------------------------
# Piecewise-linear sources
# ------------------------------------------------------------------------------
# Steps are given at their half-supply points and drawn with the common
# edge time, so that CLK crosses half supply exactly at its edge.

proc pwl {steps initial} {
    global timing
    set edge [dict get $timing edge]
    set shifted [list]
    foreach {time level} $steps {
        lappend shifted [expr {$time - $edge / 2.0}] $level
    }
    return [maatilekit::spice::pwl $shifted $initial $edge]
}

set steps [maatilekit::spice::input_steps {CLK WE} $bits]

set number 0
foreach entry $cycles {
    incr number
    lassign $entry operation address data
    set change [expr {[at clock $number] - [dict get $timing setup]}]

    dict lappend steps CLK [at clock $number] 1 \
        [expr {[at clock $number] + [dict get $timing period] / 2.0}] 0
    dict lappend steps WE $change [expr {$operation eq "write"}]
    for {set index 0} {$index < 6} {incr index} {
        dict lappend steps ADDR$index $change [bit $address $index]
    }
    if {$operation eq "write"} {
        for {set index 0} {$index < $bits} {incr index} {
            dict lappend steps DIN$index $change [bit $data $index]
        }
    }
}
set stop [expr {[at clock [llength $cycles]] + [dict get $timing settle]}]

# The transient runs one longest step past the last window, because ngspice
# cannot find a value at the very end of the run.
set finish [expr {$stop + [dict get $timing longest]}]

# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

set rule "* [string repeat - 78]"

if {$split} {
    set lines [list "* split.sp   reads of both data polarities through sram64x4, for mismatch samples"]
} else {
    set lines [list "* access.sp   write, then reads of both data polarities through sram64x4"]
}
lappend lines "* generated by benches/access_deck.tcl[expr {$split ? " --split 1" : ""}], do not edit; rerun make benches" \
              "* period [format %.3f [dict get $timing period]] ns, [llength $cycles] cycles,\
                [string map {f { fF}} $load] on each DOUT" ""
lappend lines $rule "* Supplies and inputs" $rule
lappend lines "* The data inputs hold the written word through the reads, so that a" \
              "* write in a read cycle would show as a wrong read." ""
lappend lines "VSUP  vpwr  0  {vdd}" "VCS   cs    0  {vdd}"
foreach name [dict keys $steps] {
    lappend lines "V$name [string tolower $name] 0 [pwl [dict get $steps $name] 0]"
}
lappend lines ""
lappend lines {*}[maatilekit::spice::macro_instance $bits $load] ""

# ------------------------------------------------------------------------------
# Initial state
# ------------------------------------------------------------------------------

lappend lines $rule "* Initial state" $rule
set address [lindex $cycles 0 1]
if {$split} {
    lappend lines "* Word $address holds [pattern [dict get $initial $address]]."
} else {
    lappend lines "* Word $address holds [pattern [dict get $initial $address]], the complement of the\
                   [pattern $written] written in cycle 1."
}
lappend lines "* Every other word and the output latch hold [pattern $background], and the cycle" \
              "* flop is idle." ""

lappend lines {*}[maatilekit::spice::memory_ic $initial $background $rows $columns $bits] ""

# ------------------------------------------------------------------------------
# Control
# ------------------------------------------------------------------------------

lappend lines ".control" "tran [format %.0fp [expr {1000 * [dict get $timing step]}]] [ns $finish]\
    0 [format %.0fp [expr {1000 * [dict get $timing longest]}]]" ""
lappend lines "let supply        = v(vpwr)\[0\]" \
              "let level_low     = 0.1*supply" \
              "let level_half    = 0.5*supply" \
              "let level_high    = 0.9*supply" \
              "let access_errors = 0" \
              "let reads_checked = 0" \
              "let unsensed      = 0" \
              "let t_access_ns   = -1e6" \
              "let t_rise_ns     = -1e6" \
              "let t_fall_ns     = -1e6" \
              "let bl_split_mv   = 1e6" ""

# ------------------------------------------------------------------------------
# Reads
# ------------------------------------------------------------------------------
# A DOUT edge is timed only where the bit stands below 10 % at the clock
# edge and above 90 % at the end of the cycle, or the reverse, because a
# failed crossing would leave a stale time. Any other bit is an access
# error. The last crossing of the cycle is timed, so that a glitch before
# the final edge does not count early. Each result starts at a failing
# level, so that a missing net counts as an error.

set previous $background
foreach read $reads {
    lassign $read cycle address value
    set row    [expr {$address >> 2}]
    set column [expr {$address & 3}]
    set begin  [at clock $cycle]
    set end    [expr {$cycle == [llength $cycles] ? $stop : [at clock [expr {$cycle + 1}]]}]
    set window "from=[ns $begin] to=[ns $end]"

    lappend lines $rule "* Cycle $cycle: read address $address, row $row, column $column, expects [pattern $value]" $rule
    lappend lines "meas tran clock$cycle when v(clk)=\$&level_half rise=$cycle" ""

    # DOUT edges
    for {set index 0} {$index < $bits} {incr index} {
        set rising [bit $value $index]
        set name   ${cycle}_$index
        set dout   v(dout$index)
        if {$rising} {
            set test  "begin$name lt level_low and end$name gt level_high"
            set start "supply"
            set final "0"
            set edge  t_rise_ns
        } else {
            set test  "begin$name gt level_high and end$name lt level_low"
            set start "0"
            set final "supply"
            set edge  t_fall_ns
        }
        lappend lines "let begin$name = $start" \
                      "let end$name   = $final" \
                      "meas tran begin$name find $dout at=[ns $begin]" \
                      "meas tran end$name   find $dout at=[ns $end]" \
                      "let reads_checked = reads_checked + 1" \
                      "if $test" \
                      "  meas tran edge$name when $dout=\$&level_half cross=LAST $window" \
                      "  let access = 1e9*(edge$name - clock$cycle)" \
                      "  if access gt t_access_ns" "    let t_access_ns = access" "  end" \
                      "  if access gt $edge" "    let $edge = access" "  end" \
                      "else" \
                      "  let access_errors = access_errors + 1" \
                      "end" ""
    }

    # data-line split at SAE
    # SAE must stand below 10 % at the clock edge and pass 90 % in the cycle.
    lappend lines "let sense_begin$cycle = supply" \
                  "let sense_peak$cycle  = 0" \
                  "meas tran sense_begin$cycle find v(xdut.sae) at=[ns $begin]" \
                  "meas tran sense_peak$cycle max v(xdut.sae) $window" \
                  "if sense_begin$cycle lt level_low and sense_peak$cycle gt level_high" \
                  "  meas tran sense$cycle when v(xdut.sae)=\$&level_half rise=1 td=[ns $begin]"
    for {set index 0} {$index < $bits} {incr index} {
        set name ${cycle}_$index
        lappend lines "  meas tran dl$name  find v(xdut.xcore.dl$index) at=\$&sense$cycle" \
                      "  meas tran dlb$name find v(xdut.xcore.dlb$index) at=\$&sense$cycle" \
                      "  let split = 1000*abs(dl$name - dlb$name)" \
                      "  if split lt bl_split_mv" "    let bl_split_mv = split" "  end"
    }
    lappend lines "else" \
                  "  let unsensed = unsensed + 1" \
                  "end" ""
}

# ------------------------------------------------------------------------------
# Stage times of the first read
# ------------------------------------------------------------------------------
# Each internal edge of the read path is timed from CLK, for the datasheet's
# cycle table: the gated clock, the cycle flop, the decode delay's output
# WLGO, WLEN, the read row's word line, SAE, and the amplifier outputs of
# the first bit read as one and as zero. A net is
# timed only where it stands below 10 % at the clock edge and passes 90 %
# in the cycle, and the stage times are printed only when all are.

lassign [lindex $reads 0] stage_cycle address value
set begin  [at clock $stage_cycle]
set end    [at clock [expr {$stage_cycle + 1}]]
set window "from=[ns $begin] to=[ns $end]"
set levels [list]
for {set index 0} {$index < $bits} {incr index} {
    lappend levels [bit $value $index]
}
set one    [lsearch -exact $levels 1]
set zero   [lsearch -exact $levels 0]
set stages [list gclk v(xdut.gclk) active v(xdut.active) wlgo v(xdut.wlgo) wlen v(xdut.wlen) \
                 word v(xdut.xcore.wl[expr {$address >> 2}]) \
                 sae v(xdut.sae) out v(xdut.out$one) outb v(xdut.outb$zero)]

lappend lines $rule "* Stage times, cycle $stage_cycle" $rule
lappend lines "let untimed_stages = 0"
foreach {stage net} $stages {
    lappend lines "let stage_begin_$stage = supply" \
                  "let stage_peak_$stage  = 0" \
                  "meas tran stage_begin_$stage find $net at=[ns $begin]" \
                  "meas tran stage_peak_$stage max $net $window" \
                  "if stage_begin_$stage lt level_low and stage_peak_$stage gt level_high" \
                  "  meas tran stage_edge_$stage when $net=\$&level_half rise=1 td=[ns $begin]" \
                  "  let stage_${stage}_ns = 1e9*(stage_edge_$stage - clock$stage_cycle)" \
                  "else" \
                  "  let untimed_stages = untimed_stages + 1" \
                  "end"
}
lappend lines ""

# ------------------------------------------------------------------------------
# Write window, precharge return and decode margin
# ------------------------------------------------------------------------------
# The write of cycle 1 is timed on its row's word line, from half supply
# rising to half supply falling, and precharge must return after that
# fall. In the last read the address changes, and WLEN must rise only after
# every predecoded line that changes has crossed half supply, or the old
# row's driver could pulse. Each figure is printed only when its edges
# were found.

proc predecoded {address} {
    set row [expr {$address >> 2}]
    return [list xcore.pa[expr {$row % 4}] xcore.pb[expr {$row / 4}]]
}

lassign [lindex $cycles 0] operation address
if {$split} {
    lappend lines "* The split bench has no write to time." ""
} elseif {$operation ne "write"} {
    error "cycle 1 must be a write"
} else {
    set word   v(xdut.xcore.wl[expr {$address >> 2}])
    set begin  [at clock 1]
    set end    [at clock 2]
    set window "from=[ns $begin] to=[ns $end]"
    lappend lines $rule "* Write window and precharge return, cycle 1" $rule
    lappend lines "let write_begin = supply" \
                  "let write_peak  = 0" \
                  "let untimed_write = 1" \
                  "meas tran write_begin find $word at=[ns $begin]" \
                  "meas tran write_peak max $word $window" \
                  "if write_begin lt level_low and write_peak gt level_high" \
                  "  meas tran write_rise when $word=\$&level_half rise=1 td=[ns $begin]" \
                  "  meas tran write_fall when $word=\$&level_half fall=1 td=[ns $begin]" \
                  "  meas tran precharge_fall when v(xdut.pch_b)=\$&level_half fall=1 td=[ns $begin]" \
                  "  let write_window_ns   = 1e9*(write_fall - write_rise)" \
                  "  let precharge_gap_ns  = 1e9*(precharge_fall - write_fall)" \
                  "  let untimed_write = 0" \
                  "end" ""
}

# ------------------------------------------------------------------------------
# Return of the cycle flop's reset
# ------------------------------------------------------------------------------
# RST_B, labelled in the macro's top cell, falls when the reset chain ends
# a cycle and rises when the chain has cleared. Its latest return from CLK
# over every cycle but the last, whose reset may return after the run, is a
# time after which the next edge is always served. The cycle flop also
# serves an edge whose GCLK comes a little before that return.
# A cycle counts only where RST_B stands high at both its edges and low in
# between, so that no crossing is looked for that is not there.

lappend lines $rule "* Return of the cycle flop's reset" $rule
lappend lines "let unreturned = 0" "let t_ready_ns = -1e6"
for {set cycle 1} {$cycle < [llength $cycles]} {incr cycle} {
    set begin  [at clock $cycle]
    set end    [at clock [expr {$cycle + 1}]]
    lappend lines "meas tran reset_clock$cycle when v(clk)=\$&level_half rise=$cycle" \
                  "let reset_begin$cycle = 0" \
                  "let reset_low$cycle   = supply" \
                  "let reset_end$cycle   = 0" \
                  "meas tran reset_begin$cycle find v(xdut.rst_b) at=[ns $begin]" \
                  "meas tran reset_low$cycle min v(xdut.rst_b) from=[ns $begin] to=[ns $end]" \
                  "meas tran reset_end$cycle find v(xdut.rst_b) at=[ns $end]" \
                  "if reset_begin$cycle gt level_high and reset_low$cycle lt level_low and reset_end$cycle gt level_high" \
                  "  meas tran reset_fall$cycle when v(xdut.rst_b)=\$&level_half fall=1 td=[ns $begin]" \
                  "  meas tran reset_rise$cycle when v(xdut.rst_b)=\$&level_half rise=1 td=\$&reset_fall$cycle" \
                  "  let ready = 1e9*(reset_rise$cycle - reset_clock$cycle)" \
                  "  if ready gt t_ready_ns" "    let t_ready_ns = ready" "  end" \
                  "else" \
                  "  let unreturned = unreturned + 1" \
                  "end"
}
lappend lines ""

set last     [lindex $cycles end]
set previous [lindex $cycles end-1]
set changed  [list]
foreach old [predecoded [lindex $previous 1]] new [predecoded [lindex $last 1]] {
    if {$old ne $new} {
        lappend changed $old fall $new rise
    }
}
if {![llength $changed]} {
    error "the last read must change the predecoded lines"
}
set cycle  [llength $cycles]
set begin  [at clock $cycle]
lappend lines $rule "* Decode margin, cycle $cycle" $rule
lappend lines "let untimed_decode = 0" \
              "let settled = 0" \
              "meas tran decode_wlen when v(xdut.wlen)=\$&level_half rise=1 td=[ns $begin]"
foreach {net direction} $changed {
    set name  [string map {. _} $net]
    set start [expr {$direction eq "rise" ? "supply" : "0"}]
    set final [expr {$direction eq "rise" ? "0" : "supply"}]
    set test  [expr {$direction eq "rise" ? "begin_$name lt level_low and end_$name gt level_high"
                                          : "begin_$name gt level_high and end_$name lt level_low"}]
    lappend lines "let begin_$name = $start" \
                  "let end_$name   = $final" \
                  "meas tran begin_$name find v(xdut.$net) at=[ns $begin]" \
                  "meas tran end_$name   find v(xdut.$net) at=[ns $stop]" \
                  "if $test" \
                  "  meas tran cross_$name when v(xdut.$net)=\$&level_half $direction=1 td=[ns $begin]" \
                  "  if cross_$name gt settled" "    let settled = cross_$name" "  end" \
                  "else" \
                  "  let untimed_decode = untimed_decode + 1" \
                  "end"
}
lappend lines "let decode_margin_ns = 1e9*(decode_wlen - settled)" ""

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

lappend lines $rule "* Figures" $rule
lappend lines "* Times and the split are printed only when every DOUT edge and every" \
              "* SAE rise was found." ""
set edges [expr {[llength $reads] * $bits}]
lappend lines "print access_errors reads_checked" \
              "if access_errors eq 0 and unsensed eq 0" \
              "  print t_access_ns t_rise_ns t_fall_ns bl_split_mv" \
              "else" \
              "  echo \"access time and split: \$&access_errors of $edges DOUT edges\
                 and \$&unsensed of [llength $reads] SAE rises were not found in their cycles\"" \
              "end" \
              "if unreturned eq 0" \
              "  print t_ready_ns" \
              "else" \
              "  echo \"reset return: RST_B did not fall and return in \$&unreturned cycles\"" \
              "end"
if {!$split} {
    lappend lines "if untimed_write eq 0" \
                  "  print write_window_ns precharge_gap_ns" \
                  "else" \
                  "  echo \"write window: the word line of cycle 1 did not pulse\"" \
                  "end"
}
lappend lines \
              "if untimed_decode eq 0" \
              "  print decode_margin_ns" \
              "else" \
              "  echo \"decode margin: \$&untimed_decode predecoded lines did not change in cycle $cycle\"" \
              "end" \
              "if untimed_stages eq 0" \
              "  print [join [lmap {stage net} $stages {string cat stage_ $stage _ns}] { }]" \
              "else" \
              "  echo \"stage times: \$&untimed_stages internal edges were not found in cycle $stage_cycle\"" \
              "end" \
              ".endc" "" ".end"

set lines [maatilekit::spice::save_read $lines]

set handle [open $output w]
puts $handle [join $lines \n]
close $handle
