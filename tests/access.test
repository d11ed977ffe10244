# ------------------------------------------------------------------------------
# access.test   access bench on the stand-in and macro schematic
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] harness.tcl]

set benches [file join $::root benches]
set cells   [file join $::root cells]
set cases   [file join $::root tests cases]
set folder  [scratch access]
set kit     [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

# ------------------------------------------------------------------------------
# Stand-ins with changes
# ------------------------------------------------------------------------------
# Each stand-in is tests/cases/access_macro.spice with some lines replaced,
# so that the bench can be run on a macro whose edges are known.

proc standin {name args} {
    set handle [open [file join $::cases access_macro.spice] r]
    set text [read $handle]
    close $handle
    foreach {old new} $args {
        if {[string first $old $text] < 0} {
            error "line '$old' is not in access_macro.spice"
        }
        set text [string map [list $old $new] $text]
    }
    set path [file join $::folder $name.spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# The replacement of one parameter line of the stand-in.
proc parameter {name value} {
    set handle [open [file join $::cases access_macro.spice] r]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.param $name = \\S+$" $text line]} {
        error "parameter $name is not in access_macro.spice"
    }
    return [list $line ".param $name = $value"]
}

# The deck's title line stays first, then the models and the macro, as the
# sign-off command supplies them. The schematic also needs the kit's gates.
proc deck {macro {gates 0}} {
    set handle [open [file join $::benches access.sp] r]
    set lines [split [read $handle] \n]
    close $handle
    set includes [list]
    if {$gates} {
        if {![file readable $::kit]} {
            error "gate library $::kit is missing"
        }
        lappend includes ".include \"$::kit\""
    }
    lappend includes ".include \"$macro\""
    return [join [list [lindex $lines 0] \
        [maatilekit::spice::header tt 1.80 27] \
        {*}$includes \
        [join [lrange $lines 1 end] \n]] \n]
}

# An access deck typed out by the generator with other arguments.
proc generated {name args} {
    set path [file join $::folder $name.sp]
    exec [info nameofexecutable] [file join $::benches access_deck.tcl] {*}$args --output $path
    return $path
}

# DOUT lines of the stand-in for bits that do not make both edges.
set dout0 [join {
    "VDOUT0 DOUT0 VGND PWL(0 0 {clock2+access2_0-50p} 0 {clock2+access2_0+50p} {vdd}"
    "{clock3+access3_0-50p} {vdd} {clock3+access3_0+50p} 0)"}]
set dout2 [join {
    "VDOUT2 DOUT2 VGND PWL(0 0 {clock2+access2_2-50p} 0 {clock2+access2_2+50p} {vdd}"
    "{clock3+access3_2-50p} {vdd} {clock3+access3_2+50p} 0)"}]
# the word line of row 5, as the stand-in draws it
set handle [open [file join $::cases access_macro.spice] r]
set word   [lindex [regexp -inline -line {^VWL5 .*$} [read $handle]] 0]
close $handle

set sae [join {
    "VSAE SAE VGND PWL(0 0 {clock2+sense-50p} 0 {clock2+sense+50p} {vdd}"
    "{clock2+sense+sense_width} {vdd} {clock2+sense+sense_width+100p} 0"
    "{clock3+sense-50p} 0 {clock3+sense+50p} {vdd} {clock3+sense+sense_width} {vdd}"
    "{clock3+sense+sense_width+100p} 0)"}]

# ------------------------------------------------------------------------------
# Runs at tt, 1.80 V and 27 C
# ------------------------------------------------------------------------------
# The clean stand-in's DOUT edges come 2.00 ns to 2.07 ns after CLK, the
# slowest rise being bit 3 in cycle 3 (2.07 ns) and the slowest fall bit 3
# in cycle 2 (2.06 ns). Its least split is bit 0 in cycle 2 (150 mV). Bit 1
# falls and bit 2 rises in cycle 2, and the reverse in cycle 3.

set standins [dict create \
    clean          [standin clean] \
    slow_early     [standin slow_early {*}[parameter access2_1 2.70n] {*}[parameter access3_2 2.40n]] \
    slow_late      [standin slow_late {*}[parameter access2_1 2.40n] {*}[parameter access3_2 2.60n]] \
    slow_rise      [standin slow_rise {*}[parameter access3_3 2.80n]] \
    slow_fall      [standin slow_fall {*}[parameter access2_3 2.90n]] \
    left_out       [standin left_out {*}[parameter access3_2 3.00n] $dout2 \
                       "VDOUT2 DOUT2 VGND PWL(0 0 {clock2+access2_2-50p} 0 {clock2+access2_2+50p} {vdd})"] \
    never          [standin never $dout0 "VDOUT0 DOUT0 VGND 0"] \
    glitch         [standin glitch {*}[parameter access2_0 2.50n] $dout0 [join {
                       "VDOUT0 DOUT0 VGND PWL(0 0 {clock2+1.2n-50p} 0 {clock2+1.2n+50p} {vdd}"
                       "{clock2+1.4n-50p} {vdd} {clock2+1.4n+50p} 0"
                       "{clock2+access2_0-50p} 0 {clock2+access2_0+50p} {vdd}"
                       "{clock3+access3_0-50p} {vdd} {clock3+access3_0+50p} 0)"}]] \
    window_inside  [standin window_inside {*}[parameter access3_3 6.40n]] \
    window_outside [standin window_outside {*}[parameter access3_3 6.60n]] \
    unsensed       [standin unsensed $sae [join {
                       "VSAE SAE VGND PWL(0 0 {clock2+sense-50p} 0 {clock2+sense+50p} {vdd}"
                       "{clock2+sense+sense_width} {vdd} {clock2+sense+sense_width+100p} 0)"}]] \
    unstaged       [standin unstaged $word "VWL5 WL5 VGND 0"] \
    short_write    [standin short_write {*}[parameter write_width 0.95n] {*}[parameter precharge_gap 0.20n]] \
    late_pa2       [standin late_pa2 {*}[parameter pa2_delay 0.80n]] \
    late_pb1       [standin late_pb1 {*}[parameter pb1_delay 0.85n]] \
    steady_pb      [standin steady_pb {*}[parameter pb1_delay 30n] {*}[parameter pb2_delay 30n]] \
    split_early    [standin split_early {*}[parameter split2_2 100m] {*}[parameter split3_1 120m]] \
    split_late     [standin split_late {*}[parameter split2_2 120m] {*}[parameter split3_1 105m]] \
    split_below    [standin split_below {*}[parameter split3_3 89.5m]] \
    split_above    [standin split_above {*}[parameter split3_3 90.5m]] \
    ready_late     [standin ready_late {*}[parameter ready1 4.60n] {*}[parameter ready2 5.20n]] \
    ready_early    [standin ready_early {*}[parameter ready1 5.30n] {*}[parameter ready2 4.90n]] \
    ready_lost     [standin ready_lost {*}[parameter ready2 10.50n]]]

set list [list]
dict for {name macro} $standins {
    lappend list [list [deck $macro] [file join $folder $name]]
}
set outputs [dict create]
set logs    [dict create]
foreach name [dict keys $standins] output [maatilekit::spice::run_many $list 2] {
    dict set outputs $name [maatilekit::spice::figures $output]
    dict set logs    $name $output
}

proc figure {run name} {
    return [maatilekit::spice::figure [dict get $::outputs $run] $name]
}

proc count {run name} {
    return [expr {int([figure $run $name])}]
}

# A figure within 0.001 of the value expected, 1 ps or 1 uV.
proc near {run name value} {
    return [expr {abs([figure $run $name] - $value) < 1e-3}]
}

# One bit's access time in ns from its printed crossing.
proc access {run cycle bit} {
    return [expr {1e9 * ([figure $run edge${cycle}_$bit] - [figure $run clock$cycle])}]
}

# The run of a deck that must fail, with the figures of its log.
proc failing {name text} {
    set run [file join $::folder $name]
    set status [catch {maatilekit::spice::run_many [list [list $text $run]] 1} message]
    set handle [open [file join $run run.log] r]
    set log [read $handle]
    close $handle
    return [list $status $message $log]
}

# The macro schematic runs alone, so that a missing or failing netlist fails
# only its own case.
set macro [file join $cells sram64x4.spice]
set macro_status [catch {
    set output [lindex [maatilekit::spice::run_many \
        [list [list [deck $macro 1] [file join $folder macro]]] 1] 0]
    dict set outputs macro [maatilekit::spice::figures $output]
    dict set logs    macro $output
} macro_problem]

# ------------------------------------------------------------------------------
# Generated deck
# ------------------------------------------------------------------------------

test access-deck-1 {the committed deck equals the generator's output} -body {
    set handle [open [generated fresh] r]
    set fresh [read $handle]
    close $handle
    set handle [open [file join $benches access.sp] r]
    set committed [read $handle]
    close $handle
    expr {$fresh eq $committed}
} -result 1

test access-deck-2 {an unknown or garbled option and a missing value fail} -body {
    set script [file join $benches access_deck.tcl]
    set out [file join $folder unused.sp]
    list [catch {exec [info nameofexecutable] $script --outptu $out} first] \
        [string match "*unknown option --outptu*" $first] \
        [catch {exec [info nameofexecutable] $script --output} second] \
        [string match "*option --output has no value*" $second] \
        [catch {exec [info nameofexecutable] $script -output $out} third] \
        [string match "*unknown option -output*" $third] \
        [file exists $out]
} -result {1 1 1 1 1 1 0}

test access-deck-5 {the committed split deck equals the generator's output} -body {
    set handle [open [generated fresh_split --split 1] r]
    set fresh [read $handle]
    close $handle
    set handle [open [file join $benches split.sp] r]
    set committed [read $handle]
    close $handle
    expr {$fresh eq $committed}
} -result 1

test access-deck-6 {a split option other than 0 or 1 fails} -body {
    set script [file join $benches access_deck.tcl]
    list [catch {exec [info nameofexecutable] $script --split 2 --output [file join $folder unused.sp]} message] \
        [string match "*split must be 0 or 1, not 2*" $message]
} -result {1 1}

# The split deck starts word 21 at the written data and reads it at once,
# one 8.8 ns cycle before word 42, and times no write.
test access-deck-7 {the split deck reads words 21 and 42 in cycles 1 and 2 and has no write} -body {
    set handle [open [file join $benches split.sp] r]
    set text [read $handle]
    close $handle
    list [regexp -all -inline {\* Cycle (\d+): read address (\d+), row \d+, column \d+, expects (\d+)} $text] \
        [regexp {v\(xdut\.xcore\.xs0\.x0\.q5_1\)=\{vdd\}} $text] \
        [regexp {v\(xdut\.xcore\.xs0\.x1\.qb5_1\)=\{vdd\}} $text] \
        [regexp {write_window_ns} $text] [regexp {period 8\.800 ns} $text]
} -result {{{* Cycle 1: read address 21, row 5, column 1, expects 0101} 1 21 0101 {* Cycle 2: read address 42, row 10, column 2, expects 1010} 2 42 1010} 1 1 0 1}

test access-deck-3 {cycle 2 reads word 21 as 0101 and cycle 3 word 42 as 1010} -body {
    set handle [open [file join $benches access.sp] r]
    set text [read $handle]
    close $handle
    regexp -all -inline {\* Cycle (\d+): read address (\d+), row (\d+), column (\d+), expects (\d+)} $text
} -result {{* Cycle 2: read address 21, row 5, column 1, expects 0101} 2 21 5 1 0101 {* Cycle 3: read address 42, row 10, column 2, expects 1010} 3 42 10 2 1010}

# Bit b of every word starts at b % 2, word 21 as the complement of the
# written 0101, and each pair of storage nodes is set to opposite levels.
test access-deck-4 {every storage node, the output latch, the cycle flop and its reset are set} -body {
    set handle [open [file join $benches access.sp] r]
    set text [read $handle]
    close $handle
    set levels [dict create]
    foreach line [split $text \n] {
        if {[string match ".ic *" $line]} {
            foreach {-> node value} [regexp -all -inline {v\(([^)]+)\)=(\S+)} $line] {
                dict set levels $node $value
            }
        }
    }
    set wrong 0
    for {set bit 0} {$bit < 4} {incr bit} {
        set cell "xdut.xcore.xs[expr {$bit / 2}].x[expr {$bit % 2}]"
        set high [expr {$bit % 2 ? "{vdd}" : "0"}]
        set low  [expr {$bit % 2 ? "0" : "{vdd}"}]
        for {set address 0} {$address < 64} {incr address} {
            set name "[expr {$address >> 2}]_[expr {$address & 3}]"
            if {![dict exists $levels $cell.q$name] || [dict get $levels $cell.q$name] ne $high
                    || ![dict exists $levels $cell.qb$name] || [dict get $levels $cell.qb$name] ne $low} {
                incr wrong
            }
        }
        if {[dict get $levels xdut.q$bit] ne $high || [dict get $levels xdut.qb$bit] ne $low} {
            incr wrong
        }
    }
    list $wrong [dict size $levels] [dict get $levels xdut.active] [dict get $levels xdut.rst_b]
} -result {0 522 0 0}

# ------------------------------------------------------------------------------
# Clean stand-in
# ------------------------------------------------------------------------------

test access-bench-1 {the stand-in reads every bit and prints its slowest edges} -body {
    puts [format "stand-in: t_access_ns %.4f, t_rise_ns %.4f, t_fall_ns %.4f, bl_split_mv %.2f" \
        [figure clean t_access_ns] [figure clean t_rise_ns] [figure clean t_fall_ns] \
        [figure clean bl_split_mv]]
    list [count clean access_errors] [count clean reads_checked] \
        [near clean t_access_ns 2.07] [near clean t_rise_ns 2.07] [near clean t_fall_ns 2.06] \
        [near clean bl_split_mv 150]
} -result {0 8 1 1 1 1}

test access-bench-2 {each printed crossing is its bit's final edge in its cycle} -body {
    set wrong 0
    foreach cycle {2 3} {
        for {set bit 0} {$bit < 4} {incr bit} {
            set expected [expr {2.0 + 0.02 * $bit + 0.01 * ($cycle - 2)}]
            if {abs([access clean $cycle $bit] - $expected) > 1e-3} {
                incr wrong
            }
        }
    }
    set wrong
} -result 0

# ------------------------------------------------------------------------------
# Access, rise and fall times
# ------------------------------------------------------------------------------
# Bit 1 falls in cycle 2 and bit 2 falls in cycle 3. Each run makes one of
# them the slower, by 0.30 ns and by 0.20 ns.

test access-time-1 {a slow bit in cycle 2 sets t_access_ns over a slower cycle 3} -body {
    list [count slow_early access_errors] [near slow_early t_access_ns 2.70] \
        [near slow_early t_fall_ns 2.70] [near slow_early t_rise_ns 2.07] \
        [expr {abs([access slow_early 3 2] - 2.40) < 1e-3}]
} -result {0 1 1 1 1}

test access-time-2 {a slow bit in cycle 3 sets t_access_ns over a slower cycle 2} -body {
    list [count slow_late access_errors] [near slow_late t_access_ns 2.60] \
        [near slow_late t_fall_ns 2.60] [near slow_late t_rise_ns 2.07] \
        [expr {abs([access slow_late 2 1] - 2.40) < 1e-3}]
} -result {0 1 1 1 1}

test access-time-3 {a slow rising edge sets t_rise_ns and not t_fall_ns} -body {
    list [near slow_rise t_access_ns 2.80] [near slow_rise t_rise_ns 2.80] \
        [near slow_rise t_fall_ns 2.06]
} -result {1 1 1}

test access-time-4 {a slow falling edge sets t_fall_ns and not t_rise_ns} -body {
    list [near slow_fall t_access_ns 2.90] [near slow_fall t_fall_ns 2.90] \
        [near slow_fall t_rise_ns 2.07]
} -result {1 1 1}

# Bit 2 would fall 3.00 ns after CLK in cycle 3, its slower edge, and is
# left high. The faster edges must not be printed as the access time.
test access-time-5 {a bit that leaves out its slower edge counts an error and prints no time} -body {
    list [count left_out access_errors] [count left_out reads_checked] \
        [catch {figure left_out t_access_ns} message] $message \
        [catch {figure left_out t_fall_ns}] [catch {figure left_out t_rise_ns}] \
        [catch {figure left_out bl_split_mv}] [catch {figure left_out edge3_2}] \
        [string match "*access time and split: 1 of 8 DOUT edges and 0 of 2 SAE rises were not found*" \
            [dict get $logs left_out]]
} -result {1 8 1 {figure t_access_ns was not printed} 1 1 1 1 1}

test access-time-6 {a bit that never leaves its initial level fails both reads} -body {
    list [count never access_errors] [catch {figure never t_access_ns}] \
        [catch {figure never edge2_0}] [catch {figure never edge3_0}]
} -result {2 1 1 1}

# Bit 0 rises 1.2 ns after CLK in cycle 2, falls back 0.2 ns later and
# makes its final rise at 2.50 ns.
test access-time-7 {a glitch before the final edge is not timed} -body {
    list [count glitch access_errors] [expr {abs([access glitch 2 0] - 2.50) < 1e-3}] \
        [near glitch t_access_ns 2.50] [near glitch t_rise_ns 2.50]
} -result {0 1 1 1}

# The last read is followed for 6.5 ns after its clock edge. Bit 3's edge
# of cycle 3 is timed at 6.40 ns and is missing at 6.60 ns.
test access-time-8 {an edge inside the last window is timed and one past it is missing} -body {
    list [count window_inside access_errors] [near window_inside t_access_ns 6.40] \
        [count window_outside access_errors] [catch {figure window_outside t_access_ns}]
} -result {0 1 1 1}

# ------------------------------------------------------------------------------
# Return of the cycle flop's reset
# ------------------------------------------------------------------------------
# RST_B returns 5.00 ns after CLK in cycle 1 and 4.80 ns in cycle 2 in the
# clean stand-in. The later return lies in the write in one run and in the
# read in the other. A return 10.5 ns after CLK comes after the next edge.

test access-ready-1 {the later reset return of the write and the first read is printed} -body {
    list [near clean t_ready_ns 5.00] [near ready_late t_ready_ns 5.20] [near ready_early t_ready_ns 5.30]
} -result {1 1 1}

test access-ready-2 {a reset that returns after the next edge prints no return time} -body {
    list [catch {figure ready_lost t_ready_ns}] \
        [string match "*reset return: RST_B did not fall and return in 1 cycles*" [dict get $logs ready_lost]] \
        [count ready_lost access_errors]
} -result {1 1 0}

test access-stage-1 {the clean stand-in's stage times are its set delays} -body {
    list [near clean stage_gclk_ns 0.30] [near clean stage_active_ns 0.55] \
        [near clean stage_wlgo_ns 0.75] [near clean stage_wlen_ns 0.90] \
        [near clean stage_word_ns 1.00] [near clean stage_sae_ns 1.20] \
        [near clean stage_out_ns 1.60] [near clean stage_outb_ns 1.60]
} -result {1 1 1 1 1 1 1 1}

test access-stage-2 {a word line that never rises leaves every stage time unprinted} -body {
    list [catch {figure unstaged stage_word_ns}] [catch {figure unstaged stage_gclk_ns}] \
        [catch {figure unstaged stage_sae_ns}] [count unstaged access_errors] \
        [string match "*1 internal edges were not found in cycle 2*" [dict get $logs unstaged]]
} -result {1 1 1 0 1}

# ------------------------------------------------------------------------------
# Write window, precharge return and decode margin
# ------------------------------------------------------------------------------

test access-window-1 {the write window and precharge gap are the word line's width and its lead} -body {
    list [near clean write_window_ns 1.50] [near clean precharge_gap_ns 0.50] \
        [near short_write write_window_ns 0.95] [near short_write precharge_gap_ns 0.20]
} -result {1 1 1 1}

test access-window-2 {a write whose word line never pulses prints no window} -body {
    list [catch {figure unstaged write_window_ns}] [catch {figure unstaged precharge_gap_ns}] \
        [string match "*write window: the word line of cycle 1 did not pulse*" [dict get $logs unstaged]]
} -result {1 1 1}

# The clean stand-in's last predecoded line, PB2, crosses at 0.66 ns and
# WLEN at 0.90 ns. PA2 and PB1 are made the latest in turn.
test access-decode-1 {the decode margin is WLEN less the latest changed predecoded line} -body {
    list [near clean decode_margin_ns 0.24] [near late_pa2 decode_margin_ns 0.10] \
        [near late_pb1 decode_margin_ns 0.05]
} -result {1 1 1}

test access-decode-2 {a predecoded line that does not change leaves the margin unprinted} -body {
    list [catch {figure steady_pb decode_margin_ns}] \
        [string match "*decode margin: 2 predecoded lines did not change in cycle 3*" \
            [dict get $logs steady_pb]]
} -result {1 1}

test access-time-9 {a read without an SAE rise prints no time and no split} -body {
    list [count unsensed access_errors] [catch {figure unsensed t_access_ns}] \
        [catch {figure unsensed bl_split_mv}] [catch {figure unsensed sense3}] \
        [string match "*0 of 8 DOUT edges and 1 of 2 SAE rises were not found*" \
            [dict get $logs unsensed]]
} -result {0 1 1 1 1}

# ------------------------------------------------------------------------------
# Data-line split
# ------------------------------------------------------------------------------

test access-split-1 {a small split in cycle 2 sets bl_split_mv over a larger one in cycle 3} -body {
    list [near split_early bl_split_mv 100] [near split_early t_access_ns 2.07]
} -result {1 1}

test access-split-2 {a small split in cycle 3 sets bl_split_mv over a larger one in cycle 2} -body {
    list [near split_late bl_split_mv 105]
} -result {1}

test access-split-3 {a split just below 90 mV and one just above print on each side of it} -body {
    set below [figure split_below bl_split_mv]
    set above [figure split_above bl_split_mv]
    list [expr {$below > 89.4 && $below < 90}] [expr {$above > 90 && $above < 90.6}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Missing inputs
# ------------------------------------------------------------------------------

test access-input-1 {a missing macro netlist fails the run} -body {
    lassign [failing absent [deck [file join $folder absent.spice]]] status message log
    list $status [string match "ngspice failed in *" $message] \
        [string match "*Could not find include file*absent.spice*" $log]
} -result {1 1 1}

test access-input-2 {a macro without the data line DL2 fails the run} -body {
    set macro [standin unnamed_line "VDL2  DL2  VGND" "VDL2  DATA2  VGND"]
    lassign [failing unnamed_line [deck $macro]] status message
    list $status [string match "ngspice * in *unnamed_line*" $message]
} -result {1 1}

test access-input-3 {a macro without the net SAE fails the run} -body {
    set macro [standin unnamed_sense "VSAE SAE VGND" "VSAE SENSE VGND"]
    lassign [failing unnamed_sense [deck $macro]] status message
    list $status [string match "ngspice * in *unnamed_sense*" $message]
} -result {1 1}

# ngspice rejects an initial condition at {vdd} on a node that does not
# exist, and only warns of one at 0, so a missing cell fails through its
# node that starts high.
test access-input-4 {a macro without a storage cell fails the run} -body {
    set macro [standin unnamed_cell "X5_1 q5_1 qb5_1 VGND access_cell\n" ""]
    lassign [failing unnamed_cell [deck $macro]] status message log
    list $status [string match "ngspice * in *unnamed_cell*" $message] \
        [string match "*IC on non-existent node - xdut.xcore.xs0.x0.qb5_1*" $log]
} -result {1 1 1}

test access-input-5 {a missing deck or macro fails the bench} -body {
    list [catch {maatilekit::spice::bench [file join $folder absent.sp] [standin clean] \
            tt 1.80 27 [file join $folder absent_deck]} first] \
        [string match "bench input * is missing" $first] \
        [catch {maatilekit::spice::bench [file join $benches access.sp] \
            [file join $folder absent.spice] tt 1.80 27 [file join $folder absent_macro]} second] \
        [string match "bench input * is missing" $second]
} -result {1 1 1 1}

# ------------------------------------------------------------------------------
# Macro schematic
# ------------------------------------------------------------------------------

test access-macro-1 {the macro schematic reads both words within 6 ns} -body {
    if {$macro_status} {
        error "macro schematic run: $macro_problem"
    }
    puts [format "macro schematic, tt 27 C: t_access_ns %.4f, t_rise_ns %.4f, t_fall_ns %.4f, bl_split_mv %.2f" \
        [figure macro t_access_ns] [figure macro t_rise_ns] [figure macro t_fall_ns] \
        [figure macro bl_split_mv]]
    list [count macro access_errors] [count macro reads_checked] \
        [expr {[figure macro t_access_ns] > 0 && [figure macro t_access_ns] < 6}] \
        [string first "IC on non-existent node" [dict get $logs macro]]
} -result {0 8 1 -1}

cleanupTests
