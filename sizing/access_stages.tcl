#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# access_stages.tcl   read access time as a sum of stages
# ------------------------------------------------------------------------------

namespace eval maatilekit::access_stages {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # point, comparison tolerance, source edges and run settings
    variable settings {
        point       ss_125
        tolerance   0.25
        edge        0.1
        start       2.0
        stop        8.0
        step        5p
        jobs        2
    }

    # Load of the access bench on each DOUT in fF. No wiring is added to
    # any net, and the sums are compared with the access bench run on the
    # schematic. The kit's gate netlists carry no diffusion areas, so kit
    # gates cannot stand for the extracted macro, and only the schematic
    # can be cut into stages.
    variable outputs {
        DOUT     20
    }

    # Levels of inputs that no deck drives, as they stand while the read's
    # edges pass. The latches start opposite to the data read. One word-line
    # driver is selected in every read, here XWL5 of word 21 through the
    # core's predecodes PA1 and PB1.
    variable levels {
        CS          1
        WE          0
        WEQ         0
        HOLD        0
        AQ          0
        DQ          0
        RST_B       1
        DEC         0
        PDLY        0
        WLGO        0
        WLEN        0
        OUT         0
        OUTB        0
        ADDR        0
        DIN         0
        XCORE_PA    0
        XCORE_PB    0
        XCORE_PA1   1
        XCORE_PB1   1
    }

    # bits of the word read, bit 0 first
    variable data {1 0 1 0}

    # Data lines at the SAE edge, from benches/access.sp run on the macro
    # schematic at ss, 1.62 V and 125 C. The least split of both reads is
    # 219.0 mV in the read of word 42, where DL and DLB stand at 1.461 V
    # and 1.680 V. Each senseamp holds its lines at these levels from the
    # start, so the split stops growing after SAE and the amplifier comes
    # out about a third slower than in the macro.
    variable data_lines {
        split    0.219
        common   1.571
    }

    # stages of the read in order, and those of each edge
    variable shared {clock flop decode enable sense}
    variable edges {
        rise     {amplifier_rise latch_rise buffer_rise}
        fall     {amplifier_fall latch_fall buffer_fall}
    }

    # stage names in the printed table
    variable titles {
        clock           "clock gate, CLK to GCLK"
        flop            "cycle flop, GCLK to ACTIVE"
        decode          "decode, ACTIVE to WLGO"
        enable          "word-line enable, WLGO to WLEN"
        sense           "sense gate, WLEN to SAE"
        amplifier_rise  "amplifier, SAE to OUT"
        amplifier_fall  "amplifier, SAE to OUTB"
        latch_rise      "latch, OUT to Q rising"
        latch_fall      "latch, OUTB to Q falling"
        buffer_rise     "output buffer, DOUT rising"
        buffer_fall     "output buffer, DOUT falling"
    }
}

proc maatilekit::access_stages::setting {name} {
    variable settings
    return [dict get $settings $name]
}

# ------------------------------------------------------------------------------
# Macro netlist
# ------------------------------------------------------------------------------
# Every kit gate of the macro is connected as its inputs, then VGND VGND
# VPWR VPWR, then its outputs. Other instances keep their whole pin list.

# Text of a netlist and of every file it includes, each include found
# beside the file that names it.
proc maatilekit::access_stages::netlist {path} {
    set queue [list [file normalize $path]]
    set done  [list]
    set texts [list]
    while {[llength $queue] > 0} {
        set queue [lassign $queue file]
        if {$file in $done} {
            continue
        }
        lappend done $file
        set text [maatilekit::sizing::text $file]
        lappend texts $text
        foreach {line name} [regexp -all -inline -line -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $text] {
            lappend queue [file normalize [file join [file dirname $file] $name]]
        }
    }
    return [join $texts \n]
}

# Ports and element lines of each subcircuit, continuation lines joined.
proc maatilekit::access_stages::subcircuits {text} {
    set joined [list]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $joined] > 0} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }

    set result [dict create]
    set inside ""
    foreach line $joined {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name ports]} {
            set inside $name
            dict set result $name [dict create ports [lsearch -all -inline -not $ports *=*] lines {}]
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside ""
            continue
        }
        if {$inside eq "" || $line eq "" || [string index $line 0] in {* . $}} {
            continue
        }
        set body [dict get $result $inside lines]
        lappend body $line
        dict set result $inside lines $body
    }
    return $result
}

proc maatilekit::access_stages::kit {cell} {
    return [string match sky130_fd_sc_hd__* $cell]
}

# Kit gates and other instances of the macro. An instance whose subcircuit
# holds kit gates (the core) is opened, so that its gates load the nets
# they share with the control. Its inner nets and instances take its name
# and an underscore before their own.
proc maatilekit::access_stages::instances {text} {
    set circuits [subcircuits $text]
    if {![dict exists $circuits sram64x4]} {
        error "the netlist holds no subcircuit sram64x4"
    }
    set gates [dict create]
    place gates $circuits sram64x4 "" {}
    if {[dict size $gates] == 0} {
        error "the netlist holds no instance of subcircuit sram64x4"
    }
    return $gates
}

proc maatilekit::access_stages::place {gates_name circuits circuit prefix mapping} {
    upvar 1 $gates_name gates
    foreach line [dict get $circuits $circuit lines] {
        set words    [regexp -all -inline {\S+} $line]
        set name     $prefix[lindex $words 0]
        set instance [string match -nocase x* [lindex $words 0]]
        set tokens   [lsearch -all -inline -not [lrange $words 1 end] *=*]
        set nets   [list]
        foreach net [lrange $tokens 0 end-1] {
            if {[dict exists $mapping $net]} {
                lappend nets [dict get $mapping $net]
            } else {
                lappend nets $prefix$net
            }
        }
        set cell [lindex $tokens end]

        # instances of subcircuits that hold kit gates
        if {$instance && ![kit $cell] && [dict exists $circuits $cell] && [opened $circuits $cell]} {
            set ports [dict get $circuits $cell ports]
            if {[llength $ports] != [llength $nets]} {
                error "instance $name has [llength $nets] pins, subcircuit $cell has [llength $ports] ports"
            }
            set inner [dict create]
            foreach port $ports net $nets {
                dict set inner $port $net
            }
            place gates $circuits $cell ${name}_ $inner
            continue
        }

        if {!$instance || ![kit $cell]} {
            dict set gates $name [dict create cell $cell kit 0 inputs $nets outputs {}]
            continue
        }
        set supply -1
        for {set index [expr {[llength $nets] - 5}]} {$index >= 1} {incr index -1} {
            if {[lrange $nets $index [expr {$index + 3}]] eq {VGND VGND VPWR VPWR}} {
                set supply $index
                break
            }
        }
        if {$supply < 1} {
            error "gate $name is not connected as inputs, VGND VGND VPWR VPWR, outputs"
        }
        dict set gates $name [dict create cell $cell kit 1 \
            inputs  [lrange $nets 0 [expr {$supply - 1}]] \
            outputs [lrange $nets [expr {$supply + 4}] end]]
    }
}

proc maatilekit::access_stages::opened {circuits cell} {
    foreach line [dict get $circuits $cell lines] {
        if {[kit [lindex [lsearch -all -inline -not [regexp -all -inline {\S+} $line] *=*] end]]} {
            return 1
        }
    }
    return 0
}

# A per-bit name without its bit number, for the load and level tables.
proc maatilekit::access_stages::family {net} {
    regsub {[0-9]+$} $net "" base
    if {$base eq ""} {
        return $net
    }
    return $base
}

proc maatilekit::access_stages::lookup {table net what} {
    if {[dict exists $table $net]} {
        return [dict get $table $net]
    }
    if {[dict exists $table [family $net]]} {
        return [dict get $table [family $net]]
    }
    error "no $what is given for net $net"
}

# Capacitance in fF on a net that a deck drives, the bench's load on DOUT.
proc maatilekit::access_stages::capacitance {net} {
    variable outputs
    if {[dict exists $outputs [family $net]]} {
        return [dict get $outputs [family $net]]
    }
    return 0
}

proc maatilekit::access_stages::level {levels net} {
    if {[catch {lookup $levels $net level} value]} {
        error "no deck drives net $net and no level is given for it"
    }
    return $value
}

# Initial latch levels of each bit, opposite to the data read.
proc maatilekit::access_stages::latch_levels {} {
    variable data
    set result [dict create]
    for {set bit 0} {$bit < [llength $data]} {incr bit} {
        set value [lindex $data $bit]
        dict set result Q$bit  [expr {1 - $value}]
        dict set result QB$bit $value
    }
    return $result
}

# ------------------------------------------------------------------------------
# Deck of one stage
# ------------------------------------------------------------------------------
# A stage is a dictionary of:
#   gates      macro instances kept with their connections (drivers and stage)
#   sources    net and source text pairs
#   senseamps  1 where the four senseamps are in the deck
#   levels     levels that differ from the table for this deck
#   measures   name, start net and edge, end net and edge
#
# Every other kit gate of the macro or its core with an input on a net
# that the deck drives is added as a load, its other inputs tied to their
# levels and its outputs left open.

proc maatilekit::access_stages::deck {macro stage point} {
    variable levels
    variable data
    variable data_lines
    variable root

    set vdd     [dict get $point vdd]
    set half    [format %.4f [expr {$vdd / 2.0}]]
    set library [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set table   [dict merge $levels [latch_levels] [dict get $stage levels]]
    set kept    [dict get $stage gates]
    set sources [dict get $stage sources]
    set amps    [dict get $stage senseamps]
    set bits    [llength $data]

    # nets driven by gates and senseamps of the deck, then by its sources
    set loaded [list]
    foreach name $kept {
        if {![dict exists $macro $name]} {
            error "the macro has no instance $name"
        }
        lappend loaded {*}[dict get $macro $name outputs]
    }
    set core [list]
    if {$amps} {
        set core SAE
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend loaded OUT$bit OUTB$bit
            lappend core   OUT$bit OUTB$bit
        }
    }
    set driven [concat $loaded [dict keys $sources]]

    # Loads on nets that a gate of the deck drives, gates of the core
    # included. Other instances may meet only the senseamp nets, because
    # the deck's own senseamps stand for the bit slices there.
    set loads [list]
    dict for {name gate} $macro {
        if {$name in $kept} {
            continue
        }
        set modelled [expr {[dict get $gate kit] ? {} : $core}]
        set touched  [list]
        foreach net [dict get $gate inputs] {
            if {$net in $loaded && $net ni $modelled} {
                lappend touched $net
            }
        }
        if {[llength $touched] == 0} {
            continue
        }
        if {![dict get $gate kit]} {
            error "nets $touched reach $name, which the deck does not model"
        }
        lappend loads $name
    }

    # gate lines, undriven inputs tied and load outputs open
    set lines [list]
    foreach name [concat $kept $loads] {
        set gate [dict get $macro $name]
        set pins [list]
        foreach net [dict get $gate inputs] {
            if {$net in $driven || $net in {VPWR VGND}} {
                lappend pins $net
            } else {
                lappend pins [expr {[level $table $net] ? "VPWR" : "VGND"}]
            }
        }
        lappend pins VGND VGND VPWR VPWR
        foreach net [dict get $gate outputs] {
            lappend pins [expr {$name in $kept ? $net : "${name}_$net"}]
        }
        lappend lines "$name [join $pins { }] [dict get $gate cell]"
    }

    # senseamps with their data lines held
    if {$amps} {
        set high [format %.4f [expr {[dict get $data_lines common] + [dict get $data_lines split] / 2.0}]]
        set low  [format %.4f [expr {[dict get $data_lines common] - [dict get $data_lines split] / 2.0}]]
        for {set bit 0} {$bit < $bits} {incr bit} {
            set one [lindex $data $bit]
            lappend lines \
                "XSA$bit DL$bit DLB$bit SAE OUT$bit OUTB$bit VPWR VGND senseamp" \
                "VDL$bit  DL$bit  VGND [expr {$one ? $high : $low}]" \
                "VDLB$bit DLB$bit VGND [expr {$one ? $low : $high}]"
        }
    }

    # bench loads of the driven nets
    set capacitors [list]
    foreach net [lsort -unique $loaded] {
        set value [capacitance $net]
        if {$value > 0} {
            lappend capacitors [format "C%-9s %-7s VGND %sf" $net $net $value]
        }
    }

    # latch state where a latch is kept
    set initial [list]
    for {set bit 0} {$bit < $bits} {incr bit} {
        if {"XLQ$bit" in $kept} {
            lappend initial "v(Q$bit)=[expr {[dict get $table Q$bit] * $vdd}]" \
                "v(QB$bit)=[expr {[dict get $table QB$bit] * $vdd}]"
        }
    }

    set deck [list \
        [format "* %s stage of the read at %s, %.2f V, %s C" [dict get $stage name] \
            [dict get $point process] $vdd [dict get $point temp]] \
        [maatilekit::spice::header [dict get $point process] $vdd [dict get $point temp]] \
        ".include \"$library\""]
    if {$amps} {
        lappend deck ".include \"[file join $root cells senseamp.spice]\""
    }
    lappend deck "" "VSUP  VPWR 0 {vdd}" "VGRND VGND 0 0"
    dict for {net source} $sources {
        lappend deck "V$net $net VGND $source"
    }
    lappend deck "" {*}$lines "" {*}$capacitors
    if {[llength $initial] > 0} {
        lappend deck ".ic [join $initial { }]"
    }

    # The operating point is seeded with ACTIVE low and found by source
    # stepping alone. Gmin stepping failed on the clock stage, whose twelve
    # flops have every input tied, before source stepping converged, and
    # on the earlier control's enable gate without the seed.
    lappend deck ".nodeset v(ACTIVE)=0" ".option gminsteps=0"

    # measures from 50 % to 50 %
    set td [format %.3fn [expr {[setting start] - 0.5}]]
    lappend deck "" ".control" "tran [setting step] [format %.3fn [setting stop]]"
    foreach measure [dict get $stage measures] {
        lassign $measure name from from_edge to to_edge
        lappend deck \
            "meas tran $name trig v($from) val=$half td=$td $from_edge=1 targ v($to) val=$half td=$td $to_edge=1" \
            "let ${name}_ns = 1e9*$name" \
            "print ${name}_ns"
    }
    lappend deck ".endc" ".end"
    return [join $deck \n]
}

# ------------------------------------------------------------------------------
# The eight stages
# ------------------------------------------------------------------------------
# Each stage is driven through the gates that drive it in the macro, the
# first of them fed by an ideal edge. The cycle flop is cleared by a pulse
# on RST_B before its clock edge, as the reset chain of the previous cycle
# leaves it.

proc maatilekit::access_stages::rising {} {
    return [maatilekit::spice::pwl [list [setting start] 1] 0 [setting edge]]
}

proc maatilekit::access_stages::stages {} {
    variable data
    set rise   [rising]
    set clear  [maatilekit::spice::pwl [list 0.5 1] 0 [setting edge]]
    set bits   [llength $data]

    # bit 0 reads a one and bit 1 a zero
    if {[lindex $data 0] != 1 || [lindex $data 1] != 0} {
        error "the data read must hold a one in bit 0 and a zero in bit 1"
    }

    set outputs [dict create]
    for {set bit 0} {$bit < $bits} {incr bit} {
        set one [lindex $data $bit]
        dict set outputs OUT$bit  [expr {$one ? $rise : 0}]
        dict set outputs OUTB$bit [expr {$one ? 0 : $rise}]
    }
    set latches [list]
    set buffers [list]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend latches XLQ$bit XLB$bit
        lappend buffers XOB$bit
    }

    return [list \
        [dict create name clock gates {XCG} \
            sources [dict create CLK $rise] senseamps 0 levels {} \
            measures {{clock CLK rise GCLK rise}}] \
        [dict create name flop gates {XCG XCYC} \
            sources [dict create CLK $rise RST_B $clear] senseamps 0 levels {} \
            measures {{flop GCLK rise ACTIVE rise}}] \
        [dict create name decode gates {XCYC XDC0 XWLG} \
            sources [dict create GCLK $rise RST_B $clear] senseamps 0 levels {} \
            measures {{decode ACTIVE rise WLGO rise}}] \
        [dict create name enable gates {XDC0 XWLG XWLB} \
            sources [dict create ACTIVE $rise] senseamps 0 levels {} \
            measures {{enable WLGO rise WLEN rise}}] \
        [dict create name sense gates {XDC0 XWLG XWLB XSAG XSAB} \
            sources [dict create ACTIVE $rise] senseamps 1 levels {} \
            measures {{sense WLEN rise SAE rise}}] \
        [dict create name amplifier gates {XSAG XSAB} \
            sources [dict create WLEN $rise] senseamps 1 levels {WLGO 1} \
            measures {{amplifier_rise SAE rise OUT0 rise} {amplifier_fall SAE rise OUTB1 rise}}] \
        [dict create name latch gates $latches \
            sources [dict create SAE $rise] senseamps 1 levels {} \
            measures {{latch_rise OUT0 rise Q0 rise} {latch_fall OUTB1 rise Q1 fall}}] \
        [dict create name buffer gates [concat $latches $buffers] \
            sources $outputs senseamps 0 levels {} \
            measures {{buffer_rise Q0 rise DOUT0 rise} {buffer_fall Q1 fall DOUT1 fall}}]]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

proc maatilekit::access_stages::runs {folder} {
    variable root
    set point [maatilekit::spice::point [setting point]]
    set macro [instances [netlist [file join $root cells sram64x4.spice]]]
    set runs  [list]
    foreach stage [stages] {
        lappend runs [list [deck $macro $stage $point] [file join $folder [dict get $stage name]]]
    }
    return $runs
}

# Stage delays in ns from the outputs of the runs, in the order of stages.
proc maatilekit::access_stages::delays {outputs} {
    set result [dict create]
    foreach stage [stages] output $outputs {
        if {$output eq ""} {
            error "stage [dict get $stage name] has no output"
        }
        set figures [maatilekit::spice::figures $output]
        foreach measure [dict get $stage measures] {
            set name [lindex $measure 0]
            dict set result $name [positive "stage $name" \
                [maatilekit::spice::figure $figures ${name}_ns]]
        }
    }
    return $result
}

proc maatilekit::access_stages::simulate {folder} {
    file mkdir $folder
    return [delays [maatilekit::spice::run_many [runs $folder] [setting jobs]]]
}

# ------------------------------------------------------------------------------
# Sums and comparison
# ------------------------------------------------------------------------------

# A figure must be a plain, finite and positive number.
proc maatilekit::access_stages::positive {what value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$what is '$value', not a number"
    }
    set number [expr {double($value)}]
    if {!($number > 0) || $number > 1e6} {
        error "$what is $value, not a positive finite delay"
    }
    return $number
}

# Predicted access of each edge from the stage delays.
proc maatilekit::access_stages::sums {delays} {
    variable shared
    variable edges
    set result [dict create]
    dict for {edge own} $edges {
        set total 0.0
        foreach name [concat $shared $own] {
            if {![dict exists $delays $name]} {
                error "stage $name has no delay"
            }
            set total [expr {$total + [positive "stage $name" [dict get $delays $name]]}]
        }
        dict set result $edge $total
    }
    return $result
}

# Measured access of each edge from an access bench log.
proc maatilekit::access_stages::measured {path} {
    if {![file readable $path]} {
        error "figures file $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set result [dict create]
    foreach {edge name} {rise t_rise_ns fall t_fall_ns} {
        set values [list]
        foreach line [split $text \n] {
            if {[regexp "^\\s*$name\\s*=\\s*(.*?)\\s*\$" $line -> value]} {
                lappend values $value
            }
        }
        if {[llength $values] == 0} {
            error "figure $name is missing from $path"
        }
        if {[llength $values] > 1} {
            error "figure $name is printed [llength $values] times in $path"
        }
        dict set result $edge [positive "figure $name in $path" [lindex $values 0]]
    }
    return $result
}

# Each edge's sum against its own measured figure: a list of the edge, the
# sum, the figure and the relative difference.
proc maatilekit::access_stages::compare {sums figures} {
    set rows [list]
    foreach edge {rise fall} {
        foreach {what table} [list sum $sums figure $figures] {
            if {![dict exists $table $edge]} {
                error "the $edge edge has no $what"
            }
        }
        set sum    [positive "$edge sum"    [dict get $sums $edge]]
        set figure [positive "$edge figure" [dict get $figures $edge]]
        lappend rows [list $edge $sum $figure [expr {$sum / $figure - 1.0}]]
    }
    return $rows
}

# Edges whose difference exceeds the tolerance, one message each.
proc maatilekit::access_stages::failures {rows} {
    set tolerance [setting tolerance]
    set messages [list]
    foreach row $rows {
        lassign $row edge sum figure difference
        if {abs($difference) > $tolerance} {
            lappend messages [format "%s edge: stages sum to %.3f ns, the bench gives %.3f ns,\
                %+.1f %% against %.0f %% allowed" $edge $sum $figure \
                [expr {100 * $difference}] [expr {100 * $tolerance}]]
        }
    }
    return $messages
}

# ------------------------------------------------------------------------------
# Printed tables
# ------------------------------------------------------------------------------

proc maatilekit::access_stages::table {delays sums} {
    variable shared
    variable edges
    variable titles
    set point [maatilekit::spice::point [setting point]]
    set lines [list \
        [format "Read access stages at %s, %.2f V, %s C, schematic (ns)" \
            [dict get $point process] [dict get $point vdd] [dict get $point temp]] \
        [format "%-32s %8s %8s" stage rise fall]]
    foreach name $shared {
        set value [dict get $delays $name]
        lappend lines [format "%-32s %8.3f %8.3f" [dict get $titles $name] $value $value]
    }
    foreach rise [dict get $edges rise] fall [dict get $edges fall] {
        lappend lines \
            [format "%-32s %8.3f %8s" [dict get $titles $rise] [dict get $delays $rise] -] \
            [format "%-32s %8s %8.3f" [dict get $titles $fall] - [dict get $delays $fall]]
    }
    lappend lines [format "%-32s %8.3f %8.3f" "sum, CLK to DOUT" [dict get $sums rise] [dict get $sums fall]]
    return [join $lines \n]
}

proc maatilekit::access_stages::comparison {rows} {
    set lines [list [format "%-6s %10s %10s %11s" edge stages bench difference]]
    foreach row $rows {
        lassign $row edge sum figure difference
        lappend lines [format "%-6s %10.3f %10.3f %9.1f %%" $edge $sum $figure [expr {100 * $difference}]]
    }
    lappend lines [format "tolerance %.0f %%" [expr {100 * [setting tolerance]}]]
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc maatilekit::access_stages::main {argv} {
    variable root
    set usage "usage: tclsh sizing/access_stages.tcl \[--folder FOLDER\] \[--figures FILE\]"
    set options [dict create --folder [file join $root build access_stages]]
    if {[llength $argv] % 2} {
        puts stderr $usage
        exit 2
    }
    foreach {key value} $argv {
        if {$key ni {--folder --figures} || $value eq ""} {
            puts stderr $usage
            exit 2
        }
        dict set options $key $value
    }

    # The figures are read before any run, so a bad log fails at once.
    set status [catch {
        if {[dict exists $options --figures]} {
            set figures [measured [dict get $options --figures]]
        }
        set delays [simulate [file normalize [dict get $options --folder]]]
        set totals [sums $delays]
    } message]
    if {$status} {
        puts stderr "access_stages: $message"
        exit 1
    }
    puts [table $delays $totals]

    if {![info exists figures]} {
        return
    }
    set rows [compare $totals $figures]
    puts ""
    puts [comparison $rows]
    set problems [failures $rows]
    foreach problem $problems {
        puts stderr "access_stages: $problem"
    }
    if {[llength $problems] > 0} {
        exit 1
    }
}

# The procedures load without running when a test sources this file.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lappend auto_path [file join $maatilekit::access_stages::root lib]
    package require maatilekit
    maatilekit::access_stages::main $::argv
}
