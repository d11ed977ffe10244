#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# pattern_deck.tcl   types out the pattern bench of the macro
# ------------------------------------------------------------------------------

set folder  [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $folder] lib]
package require maatilekit

set rows    16
set columns 4
set bits    4
set load    20f
set output  [file join $folder pattern.sp]

# ------------------------------------------------------------------------------
# Cycle time of each corner in ns
# ------------------------------------------------------------------------------
# The shortest cycle at which the pattern passes was found at each corner
# outside CI by sizing/min_cycle.tcl. The bench runs at that cycle plus the
# margin, rounded up to 0.1 ns. The deck picks its corner by the supply,
# which differs at every corner.

set shortest [dict create ss 7.1156 tt 4.7031 ff 3.2812]
set supplies [dict create ss 1.62 tt 1.80 ff 1.98]
set margin   0.05

# ------------------------------------------------------------------------------
# Timing within a cycle in ns
# ------------------------------------------------------------------------------
# CLK rises through half supply at clock plus whole periods, and the inputs
# of a cycle change setup before its edge, CS cs_setup before it. The first
# edge comes one period after the start, because the macro powers up from
# its operating point and may run one cycle on whatever its registers hold.
# The run stops one period after the last edge, where the last read is
# sampled.

set timing [dict create \
    clock    1.0 \
    setup    0.5 \
    cs_setup 0.5 \
    edge     0.1 \
    step     0.02 \
    longest  0.1]

# ------------------------------------------------------------------------------
# Cycles
# ------------------------------------------------------------------------------
# Each cycle is an operation, an address and, for a write or a deselected
# edge, the data. The corner words 0 and 60 are written with 0101 and 3 and
# 63 with 1010, read, written with the complement and read again. For each
# address bit one word next to another in that bit alone is written with
# the other data after it and before its read, so that a lost or joined
# address bit returns the neighbour's data. Words 1 and 9 of column 1 and
# 62 and 2 of column 2 hold opposite data, so that every column select and
# data path reads both values in every bit. Cycle 18 is an edge with CS low
# and WE high, to word 44 with the complement of what words 0 and 44 hold,
# and both words are read again later. The read of cycle 16 returns the
# word that DOUT already holds, and every other read changes every DOUT
# bit.

set cycles {
    {write    0 0x5}
    {write    3 0xA}
    {write   60 0x5}
    {write   63 0xA}
    {write    1 0xA}
    {write   62 0xA}
    {write   59 0x5}
    {write   44 0xA}
    {read     1}
    {read     0}
    {read    62}
    {read    60}
    {read    63}
    {read    59}
    {read     3}
    {read    44}
    {write    0 0xA}
    {deselect 44 0x5}
    {write    3 0x5}
    {write   60 0xA}
    {write   63 0x5}
    {write    2 0x5}
    {write    9 0x5}
    {write   32 0x5}
    {read     3}
    {read     0}
    {read    63}
    {read    44}
    {read     2}
    {read    60}
    {read     9}
    {read     1}
}
set corners {0 3 60 63}

# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------
# A test may write the deck elsewhere. The cycle search gives one period
# for every corner, and may move CS earlier. Probes add the return of the
# cycle flop's reset, read on a net inside the macro, for runs outside
# sign-off.

set period ""
set probes 0
if {[llength $argv] % 2} {
    error "option [lindex $argv end] has no value"
}
foreach {option value} $argv {
    switch -- $option {
        --output { set output $value }
        --period {
            if {![string is double -strict $value] || $value <= 0} {
                error "period $value is not a positive number of ns"
            }
            set period $value
        }
        --probes {
            if {$value ni {0 1}} {
                error "probes must be 0 or 1, not $value"
            }
            set probes $value
        }
        --cs-setup {
            if {![string is double -strict $value] || $value <= 0} {
                error "CS setup $value is not a positive number of ns"
            }
            dict set timing cs_setup $value
        }
        default  { error "unknown option $option" }
    }
}

proc bit {word index} {
    return [expr {($word >> $index) & 1}]
}

proc bench_period {corner} {
    global shortest margin
    return [expr {ceil(10.0 * [dict get $shortest $corner] * (1.0 + $margin) - 1e-9) / 10.0}]
}

# ------------------------------------------------------------------------------
# Expected reads
# ------------------------------------------------------------------------------

set plan       [maatilekit::pattern::plan $cycles $corners $bits [expr {$rows * $columns}] $columns]
set reads      [dict get $plan reads]
set rereads    [dict get $plan rereads]
set same       [dict get $plan same]

# ------------------------------------------------------------------------------
# Piecewise-linear sources
# ------------------------------------------------------------------------------
# Steps are given at their half-supply points and drawn with the common
# edge time, so that CLK crosses half supply exactly at its edge. Cycle k,
# counted from 1, starts k periods after the start.

set edge   [dict get $timing edge]
set clock  [expr {[dict get $timing clock] - $edge / 2.0}]
set change [expr {$clock - [dict get $timing setup]}]
set select [expr {$clock - [dict get $timing cs_setup]}]

set steps [maatilekit::spice::input_steps {CLK CS WE} $bits]

set number 1
foreach entry $cycles {
    lassign $entry operation address data
    dict lappend steps CLK $number $clock 1 [expr {$number + 0.5}] $clock 0
    dict lappend steps CS  $number $select [expr {$operation ne "deselect"}]
    dict lappend steps WE  $number $change [expr {$operation ne "read"}]
    for {set index 0} {$index < 6} {incr index} {
        dict lappend steps ADDR$index $number $change [bit $address $index]
    }
    if {$operation ne "read"} {
        for {set index 0} {$index < $bits} {incr index} {
            dict lappend steps DIN$index $number $change [bit $data $index]
        }
    }
    incr number
}

# The transient runs one longest step past the last sample, because ngspice
# cannot find a value at the very end of the run.
set finish [format "{%d*period+%.3fn}" [expr {[llength $cycles] + 1}] \
    [expr {[dict get $timing clock] + [dict get $timing longest]}]]

# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

set rule "* [string repeat - 78]"

set lines [list "* pattern.sp   32-cycle write and read pattern through sram64x4 at the shortest cycle"]
lappend lines "* generated by benches/pattern_deck.tcl, do not edit; rerun make benches" \
              "* [llength $cycles] cycles, [llength $reads] reads,\
                [string map {f { fF}} $load] on each DOUT" ""

lappend lines $rule "* Cycle time" $rule
if {$period ne ""} {
    lappend lines "* One period for every corner, given to the generator." "" \
                  ".param period = [format %.3fn $period]" ""
} else {
    lappend lines "* The supply names the corner. Each corner runs at its shortest passing" \
                  "* cycle plus [format %.0f [expr {100 * $margin}]] %, rounded up to 0.1 ns. A row may give the" \
                  "* period itself, as those at ss and -40 C do." ""
    foreach corner {ss tt ff} {
        lappend lines [format "* %s  %.2f V  shortest %.4f ns  bench %.1f ns" $corner \
            [dict get $supplies $corner] [dict get $shortest $corner] [bench_period $corner]]
    }
    set low  [expr {([dict get $supplies ss] + [dict get $supplies tt]) / 2.0}]
    set high [expr {([dict get $supplies tt] + [dict get $supplies ff]) / 2.0}]
    lappend lines "" [format ".param period = {vdd < %.2f ? %.1fn : vdd < %.2f ? %.1fn : %.1fn}" \
        $low [bench_period ss] $high [bench_period tt] [bench_period ff]] ""
}

lappend lines $rule "* Supplies and inputs" $rule
lappend lines "* DIN holds the last written word through the reads, so that a write in a" \
              "* read cycle would show as a wrong read." ""
lappend lines "VSUP  vpwr  0  {vdd}"
foreach name [dict keys $steps] {
    set start [expr {$name eq "CS" ? 1 : 0}]
    lappend lines "V$name [string tolower $name] 0\
        [maatilekit::spice::pwl_cycles [dict get $steps $name] $start $edge]"
}
lappend lines ""
lappend lines {*}[maatilekit::spice::macro_instance $bits $load] ""

# ------------------------------------------------------------------------------
# Start
# ------------------------------------------------------------------------------
# The deck sets no initial condition and reads no net inside the macro but
# GCLK, because only the ports and the nets labelled in the top cell keep
# their names when a planted fault changes the layout. Every word that is
# read is written first, and DOUT is not judged before the first read.

lappend lines $rule "* Start" $rule
lappend lines "* The macro starts from its operating point, and the first edge comes one" \
              "* period later." ""

# ------------------------------------------------------------------------------
# Transient and levels
# ------------------------------------------------------------------------------

lappend lines [format ".tran %.0fp %s 0 %.0fp" [expr {1000 * [dict get $timing step]}] $finish \
                   [expr {1000 * [dict get $timing longest]}]] ""
lappend lines ".control" "run" ""
lappend lines "let supply          = v(vpwr)\[0\]" \
              "let level_low       = 0.1*supply" \
              "let level_half      = 0.5*supply" \
              "let level_high      = 0.9*supply" \
              "let errors          = 0" \
              "let bits_checked    = 0" \
              "let deselect_errors = 0" \
              "let untimed         = 0" \
              "let t_read_ns       = -1e6" \
              "let ungated         = 0" \
              "let t_gclk_ns       = -1e6" \
              "let t_gclk_least_ns = 1e6" \
              "let dout_high_least   = supply" \
              "let dout_low_greatest = 0" ""
if {$probes} {
    lappend lines "let t_reset_ns      = -1e6" ""
}

# ------------------------------------------------------------------------------
# Clock edges
# ------------------------------------------------------------------------------
# Windows run from one measured CLK edge to the next, and the last read is
# sampled one mean period after the last edge.

set count [llength $cycles]
lappend lines $rule "* Clock edges" $rule
for {set cycle 1} {$cycle <= $count} {incr cycle} {
    lappend lines "meas tran clock$cycle when v(clk)=\$&level_half rise=$cycle"
}
lappend lines "let t_cycle_ns = 1e9*(clock$count - clock1)/[expr {$count - 1}]" \
              "let clock[expr {$count + 1}] = clock$count + 1e-9*t_cycle_ns" ""

# ------------------------------------------------------------------------------
# Checks of each cycle
# ------------------------------------------------------------------------------
# A read is right where every DOUT bit stands beyond 90 % of its level at
# the next edge and stays there for the rest of its window. The window runs
# to the next edge from the edge itself where the bit already stood beyond
# that level, and otherwise from its first crossing of it, so that a bit
# that swings away and back inside a read is wrong. The least value over
# the whole windows of bits read as one and the greatest over those read as
# zero are printed in % of the supply. A window that starts at a crossing
# starts at the level itself, so it is judged but not printed. In a write
# or a deselected edge after the first read every DOUT bit must stay
# beyond 90 % of the level of the last read for the whole cycle. The reads
# of the two words of a deselected edge count as deselect errors as well.
# Each sample starts at a failing level, so that a missing net counts. A
# read that changes DOUT is timed at its first crossing of half supply
# after the edge, because ngspice refused the last crossing inside a window
# of a 2 ns cycle ("out of interval") although the bit changed inside it.

set latch  ""
set number 0
foreach entry $cycles {
    incr number
    lassign $entry operation address
    set next   [expr {$number + 1}]
    set window "from=\$&clock$number to=\$&clock$next"
    lappend lines $rule "* Cycle $number: $operation $address" $rule

    if {$operation ne "read"} {
        if {$latch eq ""} {
            lappend lines "* DOUT is undefined before the first read." ""
            continue
        }
        for {set index 0} {$index < $bits} {incr index} {
            set name hold${number}_$index
            if {[bit $latch $index]} {
                lappend lines "let $name = 0" "meas tran $name min v(dout$index) $window" \
                              "if $name lt level_high"
            } else {
                lappend lines "let $name = supply" "meas tran $name max v(dout$index) $window" \
                              "if $name gt level_low"
            }
            lappend lines "  let deselect_errors = deselect_errors + 1" "end"
        }
        lappend lines ""
        continue
    }

    set value [lindex $reads [lsearch -index 0 $reads $number] 2]
    set counted [expr {$number in $rereads}]
    if {$number in $same} {
        lappend lines "* DOUT already holds this word, so no bit may leave its level." ""
    }
    for {set index 0} {$index < $bits} {incr index} {
        set name   read${number}_$index
        set dout   v(dout$index)
        set rising [bit $value $index]
        if {$rising} {
            set level   level_high
            set outside lt
            set measure min
            set worst   dout_high_least
            set sense   rise
        } else {
            set level   level_low
            set outside gt
            set measure max
            set worst   dout_low_greatest
            set sense   fall
        }
        set inside [expr {$rising ? "gt" : "lt"}]
        lappend lines "let $name = [expr {$rising ? 0 : {supply}}]" \
                      "let start$name = [expr {$rising ? {supply} : 0}]" \
                      "let window$name = [expr {$rising ? 0 : {supply}}]" \
                      "let wrong = 0" \
                      "meas tran $name find $dout at=\$&clock$next" \
                      "meas tran start$name find $dout at=\$&clock$number" \
                      "let bits_checked = bits_checked + 1" \
                      "if $name $outside $level" "  let wrong = 1" "end" \
                      "if start$name $inside $level" \
                      "  meas tran window$name $measure $dout $window" \
                      "  if window$name $outside $worst" "    let $worst = window$name" "  end" \
                      "else" \
                      "  if $name $inside $level" \
                      "    meas tran settle$name when $dout=\$&$level $sense=1 td=\$&clock$number" \
                      "    meas tran window$name $measure $dout from=\$&settle$name to=\$&clock$next" \
                      "  else" \
                      "    meas tran window$name $measure $dout $window" \
                      "  end" \
                      "end" \
                      "if window$name $outside $level" "  let wrong = 1" "end" \
                      "if wrong eq 1" "  let errors = errors + 1"
        if {$counted} {
            lappend lines "  let deselect_errors = deselect_errors + 1"
        }
        lappend lines "end"
        if {$latch eq "" || $number in $same} {
            continue
        }
        if {$rising} {
            set timed "start$name lt level_low and $name gt level_high"
        } else {
            set timed "start$name gt level_high and $name lt level_low"
        }
        lappend lines "if $timed" \
                      "  meas tran edge$name when $dout=\$&level_half [expr {$rising ? "rise" : "fall"}]=1 td=\$&clock$number" \
                      "  let latency = 1e9*(edge$name - clock$number)" \
                      "  if latency gt t_read_ns" "    let t_read_ns = latency" "  end" \
                      "else" \
                      "  let untimed = untimed + 1" \
                      "end"
    }
    lappend lines ""
    set latch $value
}

# ------------------------------------------------------------------------------
# Gated clock
# ------------------------------------------------------------------------------
# GCLK is labelled in the macro's top cell, so it keeps its name under a
# planted layout fault. Every edge with CS high must give one GCLK pulse,
# timed at half supply from its CLK edge, and the deselected edge none,
# which counts as a deselect error. A late clock gate enable shows as a
# GCLK delay that differs from edge to edge.

lappend lines $rule "* Gated clock" $rule
set number 0
set gated [list]
foreach entry $cycles {
    incr number
    set next   [expr {$number + 1}]
    set window "from=\$&clock$number to=\$&clock$next"
    if {[lindex $entry 0] eq "deselect"} {
        lappend lines "let gclk_peak$number = supply" \
                      "meas tran gclk_peak$number max v(xdut.gclk) $window" \
                      "if gclk_peak$number gt level_low" \
                      "  let deselect_errors = deselect_errors + 1" \
                      "end"
        continue
    }
    lappend gated $number
    lappend lines "let gclk_peak$number = 0" \
                  "let t_gclk${number}_ns = -1e6" \
                  "meas tran gclk_peak$number max v(xdut.gclk) $window" \
                  "if gclk_peak$number gt level_high" \
                  "  meas tran gclk_edge$number when v(xdut.gclk)=\$&level_half rise=1 td=\$&clock$number" \
                  "  let t_gclk${number}_ns = 1e9*(gclk_edge$number - clock$number)" \
                  "  if t_gclk${number}_ns gt t_gclk_ns" "    let t_gclk_ns = t_gclk${number}_ns" "  end" \
                  "  if t_gclk${number}_ns lt t_gclk_least_ns" "    let t_gclk_least_ns = t_gclk${number}_ns" "  end" \
                  "else" \
                  "  let ungated = ungated + 1" \
                  "end"
}
lappend lines "let gclk_spread_ns = t_gclk_ns - t_gclk_least_ns" ""

# ------------------------------------------------------------------------------
# Return of the cycle flop's reset
# ------------------------------------------------------------------------------
# In each served cycle RST_B falls when the reset chain ends the cycle and
# rises again when the chain has cleared. The latest return after its
# edge, over the served cycles, with the cycle flop's recovery, sets the
# first point at which the next edge can start a cycle. A cycle counts only
# where RST_B stands low inside it and high at the next edge, so that no
# crossing is looked for that is not there. The deselected edge, which
# starts no cycle, and the last cycle, whose reset may return after the
# run, are left out. These lines come only with the probes.

set number 0
if {$probes} {
    lappend lines $rule "* Return of the cycle flop's reset" $rule
    lappend lines "let unreturned = 0"
}
foreach entry $cycles {
    incr number
    if {!$probes || $number == [llength $cycles] || [lindex $entry 0] eq "deselect"} {
        continue
    }
    set next [expr {$number + 1}]
    lappend lines "let reset_low$number = supply" \
                  "let reset_end$number = 0" \
                  "meas tran reset_low$number min v(xdut.rst_b) from=\$&clock$number to=\$&clock$next" \
                  "meas tran reset_end$number find v(xdut.rst_b) at=\$&clock$next" \
                  "if reset_low$number lt level_low and reset_end$number gt level_high" \
                  "  meas tran reset_fall$number when v(xdut.rst_b)=\$&level_half fall=1 td=\$&clock$number" \
                  "  meas tran reset_rise$number when v(xdut.rst_b)=\$&level_half rise=1 td=\$&reset_fall$number" \
                  "  let reset = 1e9*(reset_rise$number - clock$number)" \
                  "  if reset gt t_reset_ns" "    let t_reset_ns = reset" "  end" \
                  "else" \
                  "  let unreturned = unreturned + 1" \
                  "end"
}
lappend lines ""

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

lappend lines $rule "* Figures" $rule
lappend lines "* The slowest read is printed only when every DOUT bit of every read after" \
              "* the first that changes DOUT changed inside its cycle." ""
set timed [expr {([llength $reads] - 1 - [llength $same]) * $bits}]
lappend lines "let dout_high_least_pct   = 100*dout_high_least/supply" \
              "let dout_low_greatest_pct = 100*dout_low_greatest/supply" \
              "print errors bits_checked deselect_errors dout_high_least_pct dout_low_greatest_pct" \
              "if untimed eq 0" \
              "  print t_read_ns" \
              "else" \
              "  echo \"slowest read: \$&untimed of $timed DOUT edges were not found in their cycles\"" \
              "end" \
              "if ungated eq 0" \
              "  print t_gclk_ns gclk_spread_ns"
for {set index 0} {$index < [llength $gated]} {incr index 8} {
    set group [lrange $gated $index [expr {$index + 7}]]
    lappend lines "  print [join [lmap number $group {string cat t_gclk $number _ns}] { }]"
}
lappend lines "else" \
              "  echo \"gated clock: \$&ungated of [llength $gated] edges with CS high gave no GCLK pulse\"" \
              "end"
if {$probes} {
    lappend lines "if unreturned eq 0" \
                  "  print t_reset_ns" \
                  "else" \
                  "  echo \"reset return: RST_B did not fall and return in \$&unreturned cycles\"" \
                  "end"
}
lappend lines ".endc" "" ".end"

set lines [maatilekit::spice::save_read $lines]

set handle [open $output w]
puts $handle [join $lines \n]
close $handle
