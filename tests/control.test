# ------------------------------------------------------------------------------
# control.test   clocked control of the macro on a stand-in core
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] harness.tcl]

set cells  [file join $::root cells]
set cases  [file join $::root tests cases]
set folder [scratch control]
set kit    [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set vdd    1.80
set window [maatilekit::cycle::value write_window]

# ------------------------------------------------------------------------------
# Bench timing in ns
# ------------------------------------------------------------------------------
# CLK crosses half supply at clock, clock + period and so on, and stays high
# for high. Inputs change setup before the edge. Each cycle is watched from
# open before its edge to open before the next edge, and the registers of a
# served edge from settle after it. A rise later than apart after a pulse's
# fall counts as a second pulse.

set timing [dict create \
    period   4.0 \
    clock    1.0 \
    high     2.0 \
    setup    0.5 \
    edge     0.1 \
    open     0.25 \
    settle   1.0 \
    release  0.2 \
    late     0.3 \
    wander   {0.5 1.5} \
    busy     {0.5 1.0 2.4 0.4} \
    apart    0.1 \
    step     0.02 \
    longest  0.04]

# ------------------------------------------------------------------------------
# Cycles
# ------------------------------------------------------------------------------
# Each cycle is a kind, an address and a word. CLK is served, with CS high
# at the edge, in a write, a read, a release and a late cycle. A release
# drops CS soon after the edge, while CLK is high, and a late cycle reads
# and changes the address to its word soon after the edge. CS is low at
# the edge of a deselected cycle, and a wander cycle raises CS and drops it
# again while CLK is high. Reads set WE low and leave DIN as it stands.

# A busy cycle is a write whose CLK is high for a short first pulse, then
# changes its address and data to the entry's last two fields and pulses
# CLK twice more with CS high: once while ACTIVE is high and once in the
# reset tail, before RST_B is back. Neither of those edges may start a
# cycle. The first must load nothing, because the registers hold while
# the cycle runs, and the second loads the registers but starts nothing.
# busy holds the first pulse's width, the two later edges after the first
# and the later pulses' width.

# Addresses 21 and 42 differ in every bit, so that an edge served or
# missed in error changes every address register.

set served_kinds {write read release late busy}
set data_kinds   {write deselected wander release busy}
set read_kinds   {read late}

set sequence {
    {write      21 0x5}
    {deselected 42 0xA}
    {read       42}
    {wander     21 0x3}
    {release    21 0x3}
    {late       42 21}
    {busy       42 0x3 21 0xC}
}

# DOUT latch before the first cycle
set background 0xA

proc bit {word index} {
    return [expr {($word >> $index) & 1}]
}

proc ns {time} {
    return [format %.3fn $time]
}

proc seconds {time} {
    return [format %.4e [expr {$time * 1e-9}]]
}

proc timing_of {name} {
    return [dict get $::timing $name]
}

proc clock_of {cycle} {
    return [expr {[timing_of clock] + ($cycle - 1) * [timing_of period]}]
}

# ------------------------------------------------------------------------------
# Piecewise-linear sources
# ------------------------------------------------------------------------------
# Steps are given at their half-supply points and drawn with the common
# edge time.

proc pwl {steps} {
    set shifted [list]
    foreach {time level} $steps {
        lappend shifted [expr {$time - [timing_of edge] / 2.0}] $level
    }
    return [maatilekit::spice::pwl $shifted 0 [timing_of edge]]
}

proc sources {cycles} {
    set steps [dict create CLK {} CS {} WE {}]
    foreach pin {ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5 DIN0 DIN1 DIN2 DIN3} {
        dict set steps $pin {}
    }

    set number 0
    foreach entry $cycles {
        incr number
        lassign $entry kind address word later_address later_word
        if {$kind ni [concat $::served_kinds $::data_kinds]} {
            error "cycle $number has an unknown kind '$kind'"
        }
        set clock  [clock_of $number]
        set change [expr {$clock - [timing_of setup]}]

        if {$kind eq "busy"} {
            lassign [timing_of busy] first inside tail width
            dict lappend steps CLK $clock 1 [expr {$clock + $first}] 0 \
                [expr {$clock + $inside}] 1 [expr {$clock + $inside + $width}] 0 \
                [expr {$clock + $tail}] 1 [expr {$clock + $tail + $width}] 0
        } else {
            dict lappend steps CLK $clock 1 [expr {$clock + [timing_of high]}] 0
        }
        dict lappend steps CS $change [expr {$kind in $::served_kinds}]
        dict lappend steps WE $change [expr {$kind ni $::read_kinds}]
        for {set index 0} {$index < 6} {incr index} {
            dict lappend steps ADDR$index $change [bit $address $index]
        }
        if {$kind in $::data_kinds} {
            for {set index 0} {$index < 4} {incr index} {
                dict lappend steps DIN$index $change [bit $word $index]
            }
        }

        switch -- $kind {
            release {
                dict lappend steps CS [expr {$clock + [timing_of release]}] 0
            }
            wander {
                lassign [timing_of wander] rise fall
                dict lappend steps CS [expr {$clock + $rise}] 1 [expr {$clock + $fall}] 0
            }
            late {
                for {set index 0} {$index < 6} {incr index} {
                    dict lappend steps ADDR$index [expr {$clock + [timing_of late]}] [bit $word $index]
                }
            }
            busy {
                set later [expr {$clock + [lindex [timing_of busy] 0] + 0.1}]
                for {set index 0} {$index < 6} {incr index} {
                    dict lappend steps ADDR$index $later [bit $later_address $index]
                }
                for {set index 0} {$index < 4} {incr index} {
                    dict lappend steps DIN$index $later [bit $later_word $index]
                }
            }
        }
    }
    return $steps
}

# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------
# Every figure starts at a value that fails its check, and is printed once
# at the end. Measures write to the scratch vector sample, because a find
# or when measure prints its own result, and a figure printed twice cannot
# be read.

set printed [list]

proc measure {figure start text} {
    lappend ::printed $figure
    return [list "let $figure = $start" \
                 "let sample = $start" \
                 "meas tran sample $text" \
                 "let $figure = sample"]
}

proc figure_start {figure start} {
    lappend ::printed $figure
    return [list "let $figure = $start"]
}

# Pulses of one signal at half supply: -1 unless the signal starts and ends
# the cycle low, then 0, 1, or 2 for two or more. Rise and width are of the
# first pulse, in ns.
proc pulse_lines {signal vector cycle begin end} {
    set up   ${signal}_up$cycle
    set down ${signal}_down$cycle
    set lines [concat \
        [measure ${signal}_peak$cycle supply "max $vector from=[ns $begin] to=[ns $end]"] \
        [figure_start ${signal}_pulses$cycle -1] \
        [figure_start ${signal}_rise$cycle -1e6] \
        [figure_start ${signal}_width$cycle -1e6]]
    lappend lines "let level_begin = supply" \
                  "let level_end   = supply" \
                  "meas tran level_begin find $vector at=[ns $begin]" \
                  "meas tran level_end   find $vector at=[ns $end]" \
                  "if level_begin lt level_half and level_end lt level_half" \
                  "  if ${signal}_peak$cycle lt level_half" \
                  "    let ${signal}_pulses$cycle = 0" \
                  "  else" \
                  "    meas tran $up when $vector=\$&level_half rise=1 td=[ns $begin]" \
                  "    meas tran $down when $vector=\$&level_half fall=1 td=\$&$up" \
                  "    let ${signal}_pulses$cycle = 1" \
                  "    let ${signal}_rise$cycle  = 1e9*($up - clock$cycle)" \
                  "    let ${signal}_width$cycle = 1e9*($down - $up)" \
                  "    let level_after = $down + [seconds [timing_of apart]]" \
                  "    if level_after lt [seconds $end]" \
                  "      let level_again = 0" \
                  "      meas tran level_again max $vector from=\$&level_after to=[ns $end]" \
                  "      if level_again gt level_half" \
                  "        let ${signal}_pulses$cycle = 2" \
                  "      end" \
                  "    end" \
                  "  end" \
                  "end" ""
    return $lines
}

# time both WDEN and WLEN stand above half supply
proc window_lines {cycle} {
    set lines [figure_start write_window$cycle -1e6]
    lappend lines "if wden_pulses$cycle ge 1 and wlen_pulses$cycle ge 1" \
                  "  let time_open = wden_up$cycle" \
                  "  if wlen_up$cycle gt time_open" \
                  "    let time_open = wlen_up$cycle" \
                  "  end" \
                  "  let time_close = wden_down$cycle" \
                  "  if wlen_down$cycle lt time_close" \
                  "    let time_close = wlen_down$cycle" \
                  "  end" \
                  "  let write_window$cycle = 1e9*(time_close - time_open)" \
                  "end" ""
    return $lines
}

# A DOUT edge is timed only where the bit goes from below 10 % to above 90 %
# over the cycle, or back, and its last crossing is timed, so that a stale
# or early crossing is never taken.
proc dout_lines {index cycle begin end} {
    set name ${cycle}_$index
    set vector v(dout$index)
    set window "from=[ns $begin] to=[ns $end]"
    set lines [concat \
        [measure dout_begin$name level_half "find $vector at=[ns $begin]"] \
        [measure dout_end$name level_half "find $vector at=[ns $end]"] \
        [measure dout_min$name 0 "min $vector $window"] \
        [measure dout_max$name supply "max $vector $window"] \
        [figure_start clock_to_dout$name -1e6]]
    set levels [dict create lt level_low gt level_high]
    foreach {first second} {lt gt gt lt} {
        lappend lines \
            "if dout_begin$name $first [dict get $levels $first] and dout_end$name $second [dict get $levels $second]" \
            "  meas tran sample when $vector=\$&level_half cross=LAST $window" \
            "  let clock_to_dout$name = 1e9*(sample - clock$cycle)" \
            "end"
    }
    lappend lines ""
    return $lines
}

proc cycle_lines {cycle kind} {
    set clock   [clock_of $cycle]
    set begin   [expr {$clock - [timing_of open]}]
    set end     [expr {$clock + [timing_of period] - [timing_of open]}]
    set settled [expr {$kind in $::served_kinds ? $clock + [timing_of settle] : $begin}]
    set rule    "* [string repeat - 78]"

    set lines [list $rule "* Cycle $cycle: $kind" $rule]
    lappend lines "meas tran clock$cycle when v(clk)=\$&level_half rise=$cycle"
    lappend lines {*}[measure clock_width$cycle -1e6 \
        "trig v(clk) val=\$&level_half rise=$cycle targ v(clk) val=\$&level_half fall=$cycle"] \
        "let clock_width$cycle = 1e9*clock_width$cycle" ""

    # control pulses
    foreach {signal vector} {
        gclk   v(xdut.gclk)
        active v(xdut.active)
        wlen   v(xdut.wlen)
        wden   v(xdut.wden)
        sae    v(xdut.sae)
    } {
        lappend lines {*}[pulse_lines $signal $vector $cycle $begin $end]
    }
    lappend lines {*}[window_lines $cycle]

    # output latch
    for {set index 0} {$index < 4} {incr index} {
        lappend lines {*}[dout_lines $index $cycle $begin $end]
    }

    # registers at the core
    # A busy cycle's registers are watched up to its edge in the reset tail,
    # and from settle after that edge again under the suffix t.
    set windows [list $cycle [list $settled $end]]
    if {$kind eq "busy"} {
        set tail [expr {$clock + [lindex [timing_of busy] 2]}]
        set windows [list $cycle [list $settled $tail] ${cycle}t [list [expr {$tail + [timing_of settle]}] $end]]
    }
    foreach {suffix span} $windows {
        set window "from=[ns [lindex $span 0]] to=[ns [lindex $span 1]]"
        foreach register {aq0 aq1 aq2 aq3 aq4 aq5 dq0 dq1 dq2 dq3 weq} {
            lappend lines {*}[measure ${register}_min$suffix 0 "min v(xdut.$register) $window"] \
                          {*}[measure ${register}_max$suffix supply "max v(xdut.$register) $window"]
        }
    }
    lappend lines ""

    # CS and address edges of the bench, ns after CLK
    switch -- $kind {
        release {
            lappend lines {*}[measure select_drop$cycle -1e6 \
                "when v(cs)=\$&level_half fall=1 td=[ns $clock]"] \
                "let select_drop$cycle = 1e9*(select_drop$cycle - clock$cycle)" ""
        }
        wander {
            lappend lines {*}[measure select_rise$cycle -1e6 \
                "when v(cs)=\$&level_half rise=1 td=[ns $clock]"] \
                "let select_rise$cycle = 1e9*(select_rise$cycle - clock$cycle)" \
                {*}[measure select_drop$cycle -1e6 \
                "when v(cs)=\$&level_half fall=1 td=[ns $clock]"] \
                "let select_drop$cycle = 1e9*(select_drop$cycle - clock$cycle)" ""
        }
        late {
            lappend lines {*}[measure address_change$cycle -1e6 \
                "when v(addr0)=\$&level_half cross=1 td=[ns $clock]"] \
                "let address_change$cycle = 1e9*(address_change$cycle - clock$cycle)" ""
        }
    }
    return $lines
}

# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------
# The title line comes first, then the models, the kit's gates and the
# macro, as the sign-off command supplies them.

proc control_deck {macro cycles} {
    if {![file readable $::kit]} {
        error "gate library $::kit is missing"
    }
    set ::printed [list]
    set rule "* [string repeat - 78]"

    set lines [list "* control.sp   clocked control of sram64x4 on a stand-in core" \
        [maatilekit::spice::header tt $::vdd 27] \
        ".include \"$::kit\"" \
        ".include \"$macro\"" ""]

    # supplies and inputs
    lappend lines "VSUP  vpwr  0  {vdd}"
    dict for {pin steps} [sources $cycles] {
        lappend lines "V$pin [string tolower $pin] 0 [pwl $steps]"
    }
    lappend lines "XDUT clk cs we addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3\
        dout0 dout1 dout2 dout3 vpwr 0 sram64x4"
    for {set index 0} {$index < 4} {incr index} {
        lappend lines [format "CDOUT%d  dout%d  0  20f" $index $index]
    }
    lappend lines ""

    # initial state
    # RST_B is held low in the operating point with ACTIVE, because ACTIVE
    # forced alone leaves the cycle flop's inner latches free, and the flop
    # can then start a cycle before the first edge.
    set nodes [list]
    for {set index 0} {$index < 4} {incr index} {
        set high [bit $::background $index]
        lappend nodes "v(xdut.q$index)=[expr {$high ? {{vdd}} : 0}]" \
                      "v(xdut.qb$index)=[expr {$high ? 0 : {{vdd}}}]"
    }
    lappend lines ".ic [join $nodes { }] v(xdut.active)=0 v(xdut.rst_b)=0" ""

    # transient and levels
    # The run goes one longest step past the last window, because ngspice
    # cannot find a value at the very end of the run.
    set stop [expr {[clock_of [expr {[llength $cycles] + 1}]] - [timing_of open] + [timing_of longest]}]
    lappend lines ".control" \
        "tran [format %.0fp [expr {1000 * [timing_of step]}]] [ns $stop] 0\
            [format %.0fp [expr {1000 * [timing_of longest]}]]" "" \
        "let supply     = v(vpwr)\[0\]" \
        "let level_low  = 0.1*supply" \
        "let level_half = 0.5*supply" \
        "let level_high = 0.9*supply" ""

    set number 0
    foreach entry $cycles {
        incr number
        lappend lines {*}[cycle_lines $number [lindex $entry 0]]
    }

    # figures
    lappend lines $rule "* Figures" $rule
    for {set index 0} {$index < [llength $::printed]} {incr index 8} {
        lappend lines "print [join [lrange $::printed $index [expr {$index + 7}]] { }]"
    }
    lappend lines ".endc" "" ".end"
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Netlists with changes
# ------------------------------------------------------------------------------
# The stand-in is tests/cases/control_core.spice with some lines replaced,
# and the macro is cells/sram64x4.spice with its core include pointed at a
# stand-in and other lines replaced, so that the bench can be run on a
# control that is known to misbehave.

proc changed {source name changes} {
    if {![file readable $source]} {
        error "netlist $source is missing"
    }
    set handle [open $source r]
    set text [read $handle]
    close $handle
    foreach {old new} $changes {
        if {[string first $old $text] < 0} {
            error "line '$old' is not in [file tail $source]"
        }
        set text [string map [list $old $new] $text]
    }
    set path [file join $::folder $name.spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc core {name args} {
    return [changed [file join $::cases control_core.spice] ${name}_core $args]
}

proc macro {name core args} {
    return [changed [file join $::cells sram64x4.spice] $name \
        [list ".include sram64x4_core.spice" ".include \"$core\"" {*}$args]]
}

# one parameter line of the stand-in, replaced
proc parameter {name value} {
    set handle [open [file join $::cases control_core.spice] r]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.param $name = \\S+$" $text line]} {
        error "parameter $name is not in control_core.spice"
    }
    return [list $line ".param $name = $value"]
}

# The clock gate's line and enable net are read from the netlist, so that
# the faults below follow whatever enable the control gives the gate.
proc clock_gate {path} {
    if {![file readable $path]} {
        error "netlist $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set pattern {^XCG CLK (\S+) VGND VGND VPWR VPWR GCLK sky130_fd_sc_hd__dlclkp_4$}
    if {![regexp -line $pattern $text line enable]} {
        error "clock gate XCG is not in [file tail $path]"
    }
    return [list $line $enable]
}
lassign [clock_gate [file join $cells sram64x4.spice]] gate_line gate_enable

# GCLK lifted by a fraction of CLK while CS is low, below any flop's
# threshold, so that only the level check can see it.
proc lifted {fraction} {
    return [list $::gate_line [join [list \
        [string map {" GCLK " " GATED "} $::gate_line] \
        "BLIFT GCLK VGND V=V(GATED,VGND)+$fraction*V(CLK,VGND)*(1-V(CS,VGND)/V(VPWR,VGND))"] \n]]
}

# clock gate held open
set ungated [list $gate_line [string map [list " CLK $gate_enable " " CLK VPWR "] $gate_line]]

# A second cycle flop starts on the falling GCLK edge. It is reset by its
# own delay, because RST_B is still low when GCLK falls.
set both_edges [list \
    "XCYC GCLK VPWR RST_B VGND VGND VPWR VPWR ACTIVE sky130_fd_sc_hd__dfrtp_2" \
    [join {
        "XCYC GCLK VPWR RST_B VGND VGND VPWR VPWR ACTIVE1 sky130_fd_sc_hd__dfrtp_2"
        "XCYN GCLK VPWR FALL_B VGND VGND VPWR VPWR ACTIVE2 sky130_fd_sc_hd__dfrtn_1"
        "XFD0 ACTIVE2 VGND VGND VPWR VPWR FD0 sky130_fd_sc_hd__clkdlybuf4s50_1"
        "XFDI FD0 VGND VGND VPWR VPWR FALL_B sky130_fd_sc_hd__inv_1"
        "XCYO ACTIVE1 ACTIVE2 VGND VGND VPWR VPWR ACTIVE sky130_fd_sc_hd__or2_2"} \n]]

# input registers whose scan enable is tied low, so that they never hold;
# the change meets every register line
set unheld [list " HOLD VGND VGND VPWR VPWR " " VGND VGND VGND VPWR VPWR "]

# clock gate as a plain AND of CLK and its enable
set anded [list $gate_line [string map {dlclkp_4 and2_4} $gate_line]]

# address registers as latches open while GCLK is high
set transparent [list]
for {set index 0} {$index < 6} {incr index} {
    lappend transparent \
        "XRA$index GCLK ADDR$index AQ$index HOLD VGND VGND VPWR VPWR AQ$index sky130_fd_sc_hd__sdfxtp_2" \
        "XRA$index ADDR$index GCLK VGND VGND VPWR VPWR AQ$index sky130_fd_sc_hd__dlxtp_1"
}

# ------------------------------------------------------------------------------
# Runs at tt, 1.80 V and 27 C
# ------------------------------------------------------------------------------
# The stand-in reads 0101 in the clean run, so that DOUT0 and DOUT2 rise
# and DOUT1 and DOUT3 fall from the background 1010. The slow stand-in
# reads 0011 with its outputs 0.3 ns later, so that DOUT0 rises, DOUT3
# falls and the middle bits hold.

set clean_core [core clean]
set runs [dict create \
    clean       [list [macro clean $clean_core] $sequence] \
    ungated     [list [macro ungated $clean_core {*}$ungated] \
                    {{write 21 0x5} {deselected 42 0xA} {wander 21 0x3}}] \
    slow_sense  [list [macro slow_sense [core slow_sense {*}[parameter stored_word 3] \
                    {*}[parameter sense_delay 0.8n]]] {{read 42}}] \
    anded       [list [macro anded $clean_core {*}$anded] \
                    {{write 21 0x5} {wander 21 0x3} {release 21 0x3}}] \
    transparent [list [macro transparent $clean_core {*}$transparent] {{late 42 21}}] \
    both_edges  [list [macro both_edges $clean_core {*}$both_edges] {{write 21 0x5}}] \
    unheld      [list [macro unheld $clean_core {*}$unheld] {{busy 42 0x3 21 0xC}}] \
    lift_above  [list [macro lift_above $clean_core {*}[lifted 0.105]] {{deselected 42 0xA}}] \
    lift_below  [list [macro lift_below $clean_core {*}[lifted 0.095]] {{deselected 42 0xA}}]]

set list [list]
set decks [dict create]
dict for {name run} $runs {
    set deck [control_deck {*}$run]
    dict set decks $name $deck
    lappend list [list $deck [file join $folder $name]]
}
set outputs [dict create]
set logs    [dict create]
foreach name [dict keys $runs] output [maatilekit::spice::run_many $list 2] {
    dict set outputs $name [maatilekit::spice::figures $output]
    dict set logs    $name $output
}

proc figure {run name} {
    return [maatilekit::spice::figure [dict get $::outputs $run] $name]
}

proc count {run name} {
    return [expr {int([figure $run $name])}]
}

# run of a deck that must fail, and its log
proc failing {name text} {
    set run [file join $::folder $name]
    set status [catch {maatilekit::spice::run_many [list [list $text $run]] 1} message]
    set handle [open [file join $run run.log] r]
    set log [read $handle]
    close $handle
    return [list $status $message $log]
}

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
# Each check returns a list of problems, empty when the cycle passes.

proc low_level {value} {
    return [expr {$value < 0.1 * $::vdd}]
}

proc high_level {value} {
    return [expr {$value > 0.9 * $::vdd}]
}

proc window_held {width window} {
    return [expr {$width >= $window}]
}

# width within a fraction of a reference, failing where either is missing
proc alike {value reference tolerance} {
    return [expr {$value > 0 && $reference > 0 && abs($value - $reference) <= $tolerance * $reference}]
}

proc quiet {run cycle signals} {
    set problems [list]
    foreach signal $signals {
        set peak [figure $run ${signal}_peak$cycle]
        if {![low_level $peak]} {
            lappend problems [format "cycle %d: %s peaks at %.3f V" $cycle $signal $peak]
        }
    }
    return $problems
}

proc single {run cycle signals} {
    set problems [list]
    foreach signal $signals {
        set pulses [count $run ${signal}_pulses$cycle]
        if {$pulses != 1} {
            lappend problems "cycle $cycle: $signal makes $pulses pulses"
        }
    }
    return $problems
}

proc opened {run cycle window} {
    set width [figure $run write_window$cycle]
    if {![window_held $width $window]} {
        return [list [format "cycle %d: write window %.4f ns is shorter than %.4f ns" $cycle $width $window]]
    }
    return {}
}

proc same_width {run cycle reference signal} {
    set width [figure $run ${signal}_width$cycle]
    set other [figure $run ${signal}_width$reference]
    if {![alike $width $other 0.05]} {
        return [list [format "cycle %d: %s width %.4f ns is not within 5 %% of %.4f ns" \
            $cycle $signal $width $other]]
    }
    return {}
}

proc level_problem {run name want} {
    set value [figure $run $name]
    if {$want ? ![high_level $value] : ![low_level $value]} {
        return [list [format "%s is %.3f V, not %s" $name $value [expr {$want ? "high" : "low"}]]]
    }
    return {}
}

# DOUT held at a word
proc holds {run cycle word} {
    set problems [list]
    for {set index 0} {$index < 4} {incr index} {
        lappend problems {*}[holds_bit $run ${cycle}_$index [bit $word $index]]
    }
    return $problems
}

# DOUT from one word to another, each changed bit timed
proc takes {run cycle from to} {
    set problems [list]
    for {set index 0} {$index < 4} {incr index} {
        set name ${cycle}_$index
        lappend problems {*}[level_problem $run dout_begin$name [bit $from $index]] \
                         {*}[level_problem $run dout_end$name [bit $to $index]]
        if {[bit $from $index] == [bit $to $index]} {
            lappend problems {*}[holds_bit $run $name [bit $to $index]]
        } elseif {[figure $run clock_to_dout$name] <= 0} {
            lappend problems "cycle $cycle: DOUT$index has no timed edge"
        }
    }
    return $problems
}

proc holds_bit {run name level} {
    if {$level} {
        return [level_problem $run dout_min$name 1]
    }
    return [level_problem $run dout_max$name 0]
}

# registers at the core holding an address, data word and WE
proc registers {run cycle address data write} {
    set problems [list]
    set expected [list weq $write]
    for {set index 0} {$index < 6} {incr index} {
        lappend expected aq$index [bit $address $index]
    }
    for {set index 0} {$index < 4} {incr index} {
        lappend expected dq$index [bit $data $index]
    }
    foreach {register level} $expected {
        if {$level} {
            lappend problems {*}[level_problem $run ${register}_min$cycle 1]
        } else {
            lappend problems {*}[level_problem $run ${register}_max$cycle 0]
        }
    }
    return $problems
}

proc report {run cycle} {
    set parts [list]
    foreach signal {gclk active wlen wden sae} {
        if {[count $run ${signal}_pulses$cycle] == 1} {
            lappend parts [format "%s %.4f+%.4f" $signal [figure $run ${signal}_rise$cycle] \
                [figure $run ${signal}_width$cycle]]
        }
    }
    puts "$run cycle $cycle, rise+width ns after CLK: [join $parts {, }]"
}

# ------------------------------------------------------------------------------
# Selected write, deselected edge and read
# ------------------------------------------------------------------------------

# ngspice only warns of an initial condition at 0 on a node that does not
# exist, so a renamed ACTIVE or RST_B would leave the cycle flop free.
test control-start-1 {every initial condition of the bench lands on a node of the macro} -body {
    list [string first "IC on non-existent node" [dict get $logs clean]] \
        [string first "IC on non-existent node" [dict get $logs slow_sense]]
} -result {-1 -1}

test control-write-1 {a selected write makes one cycle, WDEN over the write window with WLEN, no SAE, DOUT held} -body {
    report clean 1
    puts [format "clean cycle 1: write window %.4f ns, WDEN width %.4f ns, ACTIVE width %.4f ns" \
        [figure clean write_window1] [figure clean wden_width1] [figure clean active_width1]]
    concat [single clean 1 {gclk active wlen wden}] [opened clean 1 $window] \
        [quiet clean 1 sae] [holds clean 1 $background] [registers clean 1 21 0x5 1]
} -result {}

test control-deselect-1 {an edge with CS low after a write starts no cycle and captures nothing} -body {
    puts [format "clean cycle 2: GCLK peak %.4f V, ACTIVE peak %.4f V" \
        [figure clean gclk_peak2] [figure clean active_peak2]]
    concat [quiet clean 2 {gclk active wlen wden sae}] [holds clean 2 $background] \
        [registers clean 2 21 0x5 1]
} -result {}

test control-read-1 {a selected read senses once and DOUT takes the stored 0101 from 1010} -body {
    report clean 3
    puts [format "clean cycle 3: CLK to DOUT %.4f %.4f %.4f %.4f ns" \
        [figure clean clock_to_dout3_0] [figure clean clock_to_dout3_1] \
        [figure clean clock_to_dout3_2] [figure clean clock_to_dout3_3]]
    concat [single clean 3 {gclk active wlen sae}] [quiet clean 3 wden] \
        [takes clean 3 $background 0x5] [registers clean 3 42 0xA 0]
} -result {}

test control-read-2 {a stand-in storing 0011 is read as 0011, its middle bits held} -body {
    puts [format "slow stand-in: CLK to DOUT0 %.4f ns, DOUT3 %.4f ns" \
        [figure slow_sense clock_to_dout1_0] [figure slow_sense clock_to_dout1_3]]
    concat [single slow_sense 1 {gclk active sae}] [quiet slow_sense 1 wden] \
        [takes slow_sense 1 $background 0x3]
} -result {}

# The stand-in's sense delay is 0.3 ns longer in the slow run. Its DOUT
# edges are timed from SAE, because SAE of a first cycle, out of the
# operating point, rises 12 ps later than in the clean run's third.
proc sense_to_dout {run cycle index} {
    return [expr {[figure $run clock_to_dout${cycle}_$index] - [figure $run sae_rise$cycle]}]
}

test control-read-3 {SAE to DOUT follows the stand-in's sense delay} -body {
    puts [format "SAE to DOUT: clean %.4f ns rising, %.4f ns falling; slow %.4f ns, %.4f ns" \
        [sense_to_dout clean 3 0] [sense_to_dout clean 3 3] \
        [sense_to_dout slow_sense 1 0] [sense_to_dout slow_sense 1 3]]
    list [expr {abs([sense_to_dout slow_sense 1 0] - [sense_to_dout clean 3 0] - 0.3) < 0.01}] \
        [expr {abs([sense_to_dout slow_sense 1 3] - [sense_to_dout clean 3 3] - 0.3) < 0.01}]
} -result {1 1}

# ------------------------------------------------------------------------------
# CS while CLK is high
# ------------------------------------------------------------------------------

test control-gate-1 {CS rising and falling while CLK is high gives no GCLK and no cycle} -body {
    puts [format "clean cycle 4: CS up %.3f ns and down %.3f ns after CLK, CLK high %.3f ns, GCLK peak %.4f V" \
        [figure clean select_rise4] [figure clean select_drop4] [figure clean clock_width4] \
        [figure clean gclk_peak4]]
    lassign [timing_of wander] rise fall
    concat [expr {abs([figure clean select_rise4] - $rise) < 0.01 && abs([figure clean select_drop4] - $fall) < 0.01
                  && [figure clean select_drop4] < [figure clean clock_width4] ? {} : {{CS did not move while CLK was high}}}] \
        [quiet clean 4 {gclk active wlen wden sae}] [holds clean 4 0x5] [registers clean 4 42 0xA 0]
} -result {}

test control-gate-2 {CS falling just after a served edge leaves a full GCLK and a full cycle} -body {
    report clean 5
    puts [format "clean cycle 5: CS down %.3f ns after CLK; GCLK width %.4f ns against %.4f ns, ACTIVE %.4f ns against %.4f ns" \
        [figure clean select_drop5] [figure clean gclk_width5] [figure clean gclk_width1] \
        [figure clean active_width5] [figure clean active_width1]]
    concat [expr {abs([figure clean select_drop5] - [timing_of release]) < 0.01 ? {} : {{CS did not fall just after CLK}}}] \
        [single clean 5 {gclk active wlen wden}] [same_width clean 5 1 gclk] \
        [same_width clean 5 1 active] [opened clean 5 $window] [quiet clean 5 sae] \
        [holds clean 5 0x5] [registers clean 5 21 0x3 1]
} -result {}

# ------------------------------------------------------------------------------
# Capture at the edge
# ------------------------------------------------------------------------------
# Cycle 5 left 21 on AQ. Cycle 6 reads 42 and changes the address back to
# 21 soon after its edge.

test control-capture-1 {an address changed 0.3 ns after a served edge does not reach the core in that cycle} -body {
    puts [format "clean cycle 6: address changed %.3f ns after CLK" [figure clean address_change6]]
    concat [expr {abs([figure clean address_change6] - [timing_of late]) < 0.01 ? {} : {{address did not change 0.3 ns after CLK}}}] \
        [registers clean 6 42 0x3 0] [single clean 6 {gclk active sae}] [holds clean 6 0x5]
} -result {}

# The edges inside a running cycle and in its reset tail come 1.0 ns and
# 2.4 ns after the served one, with CS high and address 21 and data 1100
# applied. Each gives a GCLK pulse, because CS alone enables the gate.
# The first finds the registers holding and loads nothing. The second
# finds the cycle flop in reset, so it loads the registers and starts no
# cycle.
test control-busy-1 {edges while a cycle runs and before it has reset start nothing, and the first loads nothing} -body {
    puts [format "clean cycle 7: ACTIVE %.4f+%.4f ns, GCLK pulses counted %d" \
        [figure clean active_rise7] [figure clean active_width7] [count clean gclk_pulses7]]
    concat [single clean 7 {active wlen wden}] [quiet clean 7 {sae}] \
        [expr {[figure clean active_rise7] + [figure clean active_width7] < [lindex [timing_of busy] 2]
               ? {} : {{ACTIVE is still high at the edge in the reset tail}}}] \
        [registers clean 7 42 0x3 1] [registers clean 7t 21 0xC 1] [holds clean 7 0x5]
} -result {}

# ------------------------------------------------------------------------------
# Faulty controls
# ------------------------------------------------------------------------------

# With registers that never hold, the edge inside the running cycle loads
# word 21's address and 1100 while the word line of word 42 is up.
test control-fault-6 {input registers that never hold load the edge of a running cycle} -body {
    list [expr {[count unheld gclk_pulses1] > 1}] \
        [expr {[llength [registers unheld 1 42 0x3 1]] > 0}] [single unheld 1 {active}]
} -result {1 1 {}}

# The ungated control serves the deselected edge of cycle 2 as a write of
# 42 and the wander edge of cycle 3 as a write of 21 with 0011, so every
# register changes in cycle 2 and all but DIN1, DIN2 and WE in cycle 3.
test control-fault-1 {a clock gate enabled with CS low fails the deselected and wander cycles} -body {
    list [count ungated gclk_pulses2] [count ungated active_pulses2] [count ungated wden_pulses2] \
        [llength [quiet ungated 2 {gclk active wlen wden sae}]] \
        [llength [quiet ungated 3 {gclk active wlen wden sae}]] \
        [llength [registers ungated 2 21 0x5 1]] [llength [registers ungated 3 42 0xA 1]] \
        [quiet ungated 1 sae] [single ungated 1 {gclk active wlen wden}]
} -result {1 1 1 4 4 10 8 {} {}}

test control-fault-2 {a cycle flop that also fires on the falling edge counts two ACTIVE pulses} -body {
    list [count both_edges active_pulses1] [single both_edges 1 active] [count both_edges gclk_pulses1]
} -result {2 {{cycle 1: active makes 2 pulses}} 1}

# The stand-in stores 0011 and the check expects 0101, so DOUT1 stays high
# and DOUT2 low, each without an edge.
test control-fault-3 {a stand-in word other than the expected one fails the read} -body {
    lmap problem [takes slow_sense 1 $background 0x5] {regsub { is \S+ V,} $problem { is}}
} -result {{dout_end1_1 is not low} {cycle 1: DOUT1 has no timed edge} {dout_end1_2 is not high} {cycle 1: DOUT2 has no timed edge}}

# The AND gate passes its enable rising with CS in the wander cycle as a
# GCLK pulse, and cuts GCLK short when its enable falls with CS in the
# release cycle.
test control-fault-4 {a clock gate that follows CS while CLK is high fails both gate checks} -body {
    puts [format "AND gate: GCLK width %.4f ns in the release against %.4f ns in the write" \
        [figure anded gclk_width3] [figure anded gclk_width1]]
    list [count anded gclk_pulses2] [count anded active_pulses2] \
        [expr {[llength [quiet anded 2 {gclk active wlen wden}]] == 4}] \
        [llength [same_width anded 3 1 gclk]] [expr {[figure anded gclk_width3] < 0.5}] \
        [quiet anded 1 sae] [single anded 1 {gclk active wlen wden}]
} -result {1 1 1 1 1 {} {}}

# The latches follow ADDR while GCLK is high, so the address changed after
# the edge reaches every AQ pin.
test control-fault-5 {address registers open while GCLK is high fail the capture check} -body {
    list [llength [registers transparent 1 42 0x0 0]] \
        [expr {abs([figure transparent address_change1] - [timing_of late]) < 0.01}]
} -result {6 1}

# ------------------------------------------------------------------------------
# Bounds of the checks
# ------------------------------------------------------------------------------
# GCLK is lifted by 10.5 % of CLK in one run and 9.5 % in another, with CS
# low throughout.

test control-bound-1 {a GCLK level just above 10 % fails and one just below passes} -body {
    set above [expr {[figure lift_above gclk_peak1] / $vdd}]
    set below [expr {[figure lift_below gclk_peak1] / $vdd}]
    list [expr {$above > 0.1 && $above < 0.106}] [llength [quiet lift_above 1 gclk]] \
        [expr {$below > 0.094 && $below < 0.1}] [quiet lift_below 1 gclk] \
        [count lift_above active_pulses1] [count lift_below active_pulses1]
} -result {1 1 1 {} 0 0}

test control-bound-2 {a write window just above the measured one fails and one just below passes} -body {
    set width [figure clean write_window1]
    list [llength [opened clean 1 [expr {$width + 0.001}]]] [opened clean 1 [expr {$width - 0.001}]] \
        [window_held $width $width]
} -result {1 {} 1}

test control-bound-3 {a width just past 5 % of the reference fails on either side, and just inside passes} -body {
    set reference [figure clean active_width1]
    set results [list]
    foreach factor {1.049 1.051 0.951 0.949} {
        lappend results [alike [expr {$reference * $factor}] $reference 0.05]
    }
    lappend results [alike $reference [expr {$reference * 1.049}] 0.05] \
        [alike [expr {$reference * 1.049}] $reference 0.05] \
        [alike -1e6 $reference 0.05] [alike $reference -1e6 0.05] [alike -1e6 -1e6 0.05]
} -result {1 0 1 0 1 1 0 0 0}

test control-bound-4 {levels just past 10 % and 90 % of VDD fall on the right side} -body {
    list [low_level [expr {0.1 * $vdd - 1e-4}]] [low_level [expr {0.1 * $vdd + 1e-4}]] \
        [high_level [expr {0.9 * $vdd + 1e-4}]] [high_level [expr {0.9 * $vdd - 1e-4}]]
} -result {1 0 1 0}

# The starting values of the deck's figures are read back as if no measure
# had run, and every check of every cycle must fail on them.
test control-bound-5 {every printed figure has a starting value, and the starting values fail every check} -body {
    set starts [dict create]
    set names  [list]
    foreach line [split [dict get $decks clean] \n] {
        if {[regexp {^let (\w+) = (\S+)$} $line -> name start] && ![dict exists $starts $name]} {
            dict set starts $name [string map [list supply $vdd level_half [expr {$vdd / 2}]] $start]
        }
        if {[regexp {^print (.*)$} $line -> printed_names]} {
            lappend names {*}$printed_names
        }
    }
    set unstarted [lmap name $names {expr {[dict exists $starts $name] ? [continue] : $name}}]
    set text [join [lmap name $names {expr {"$name = [dict get $starts $name]"}}] \n]
    dict set outputs unmeasured [maatilekit::spice::figures $text]

    set passed [list]
    for {set cycle 1} {$cycle <= [llength $sequence]} {incr cycle} {
        foreach {label problems} [list \
                quiet     [quiet unmeasured $cycle {gclk active wlen wden sae}] \
                single    [single unmeasured $cycle {gclk active wlen wden sae}] \
                opened    [opened unmeasured $cycle 0] \
                width     [same_width unmeasured $cycle 1 active] \
                holds_0   [holds unmeasured $cycle 0x0] \
                holds_f   [holds unmeasured $cycle 0xF] \
                takes     [takes unmeasured $cycle 0x0 0xF] \
                low_regs  [registers unmeasured $cycle 0 0x0 0] \
                high_regs [registers unmeasured $cycle 63 0xF 1]] {
            if {[llength $problems] == 0} {
                lappend passed $cycle:$label
            }
        }
    }
    list [expr {[llength $names] > 300}] $unstarted $passed
} -result {1 {} {}}

# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

test control-input-1 {a missing macro netlist fails the run} -body {
    set deck [control_deck [file join $folder absent.spice] {{write 21 0x5}}]
    lassign [failing absent $deck] status message log
    list $status [string match "ngspice failed in *" $message] \
        [string match "*Could not find include file*absent.spice*" $log]
} -result {1 1 1}

test control-input-2 {a macro whose stand-in core is missing fails the run} -body {
    set deck [control_deck [macro orphan [file join $folder missing_core.spice]] {{write 21 0x5}}]
    lassign [failing orphan $deck] status message log
    list $status [string match "ngspice failed in *" $message] \
        [string match "*Could not find include file*missing_core.spice*" $log]
} -result {1 1 1}

test control-input-3 {a macro without the net AQ0 fails the run} -body {
    set deck [control_deck [macro unnamed_register $clean_core \
        "ADDR0 AQ0 HOLD VGND VGND VPWR VPWR AQ0 sky130_fd_sc_hd__sdfxtp_2" \
        "ADDR0 ADDRQ0 HOLD VGND VGND VPWR VPWR ADDRQ0 sky130_fd_sc_hd__sdfxtp_2" \
        "XCORE AQ0 " "XCORE ADDRQ0 "] {{write 21 0x5}}]
    lassign [failing unnamed_register $deck] status message log
    list $status [string match "ngspice * in *unnamed_register*" $message] \
        [string match "*no such vector*xdut.aq0*" $log]
} -result {1 1 1}

test control-input-4 {an unknown cycle kind, a line, gate or parameter that is not there, and a missing netlist fail} -body {
    list [catch {control_deck $clean_core {{write 21 0x5} {refresh 0}}} first] $first \
        [catch {clock_gate [file join $cases control_core.spice]} gate] $gate \
        [catch {macro nowhere $clean_core "XCG CLK EN " "XCG CLK VPWR "} second] $second \
        [catch {parameter stored_bits 3} third] $third \
        [catch {changed [file join $folder absent.spice] absent_copy {}} fourth] \
        [string match "netlist * is missing" $fourth]
} -result {1 {cycle 2 has an unknown kind 'refresh'} 1 {clock gate XCG is not in control_core.spice} 1 {line 'XCG CLK EN ' is not in sram64x4.spice} 1 {parameter stored_bits is not in control_core.spice} 1 1}

test control-input-5 {a figure that was not printed or is garbled fails its check} -body {
    dict set outputs truncated [maatilekit::spice::figures "gclk_peak1 = 0.0\nactive_peak1 = nan"]
    list [catch {quiet truncated 1 {gclk active}} message] $message \
        [catch {figure clean gclk_peak9} message] $message
} -result {1 {figure active_peak1 was not printed} 1 {figure gclk_peak9 was not printed}}

cleanupTests
