# ------------------------------------------------------------------------------
# access_stages.test   stage delays of the read against the access bench
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] harness.tcl]
source [file join $::root sizing access_stages.tcl]

set cases  [file join $::root tests cases]
set folder [scratch access_stages]
set script [file join $::root sizing access_stages.tcl]

proc written {name text} {
    set path [file join $::folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc failed {sums figures} {
    return [llength [maatilekit::access_stages::failures \
        [maatilekit::access_stages::compare $sums $figures]]]
}

# ------------------------------------------------------------------------------
# Tolerance
# ------------------------------------------------------------------------------
# The bench gives 4.0 ns on the edge under test. A sum 25.5 % off on either
# side fails and one 24.5 % off passes, the other edge agreeing exactly.

test access_stages-compare-1 {a rise sum just past 25 % on either side fails, just inside passes} -body {
    list \
        [failed {rise 5.02 fall 4.0} {rise 4.0 fall 4.0}] \
        [failed {rise 2.98 fall 4.0} {rise 4.0 fall 4.0}] \
        [failed {rise 4.98 fall 4.0} {rise 4.0 fall 4.0}] \
        [failed {rise 3.02 fall 4.0} {rise 4.0 fall 4.0}]
} -result {1 1 0 0}

test access_stages-compare-2 {a fall sum just past 25 % on either side fails, just inside passes} -body {
    list \
        [failed {rise 4.0 fall 5.02} {rise 4.0 fall 4.0}] \
        [failed {rise 4.0 fall 2.98} {rise 4.0 fall 4.0}] \
        [failed {rise 4.0 fall 4.98} {rise 4.0 fall 4.0}] \
        [failed {rise 4.0 fall 3.02} {rise 4.0 fall 4.0}]
} -result {1 1 0 0}

test access_stages-compare-3 {the failure names the edge, both figures and the difference} -body {
    maatilekit::access_stages::failures \
        [maatilekit::access_stages::compare {rise 5.02 fall 4.0} {rise 4.0 fall 4.0}]
} -result {{rise edge: stages sum to 5.020 ns, the bench gives 4.000 ns, +25.5 % against 25 % allowed}}

test access_stages-compare-4 {a sum twice or half the bench fails} -body {
    list [failed {rise 8.0 fall 4.0} {rise 4.0 fall 4.0}] \
        [failed {rise 4.0 fall 2.0} {rise 4.0 fall 4.0}]
} -result {1 1}

# Each edge is compared with its own figure, so figures of unequal edges
# given the other way round fail on both, in either order.
test access_stages-compare-5 {rise and fall swapped fail where the edges differ by more than 25 %} -body {
    list \
        [failed {rise 5.0 fall 3.6} {rise 5.0 fall 3.6}] \
        [failed {rise 5.0 fall 3.6} {rise 3.6 fall 5.0}] \
        [failed {rise 3.6 fall 5.0} {rise 5.0 fall 3.6}]
} -result {0 2 2}

test access_stages-compare-6 {a missing or garbled sum or figure cannot be compared} -body {
    list \
        [catch {maatilekit::access_stages::compare {rise 4.0} {rise 4.0 fall 4.0}} first] $first \
        [catch {maatilekit::access_stages::compare {rise 4.0 fall 4.0} {fall 4.0}} second] $second \
        [catch {maatilekit::access_stages::compare {rise 4.0 fall nan} {rise 4.0 fall 4.0}} third] $third \
        [catch {maatilekit::access_stages::compare {rise 4.0 fall 4.0} {rise 0 fall 4.0}} fourth] $fourth
} -result {1 {the fall edge has no sum} 1 {the rise edge has no figure} 1 {fall sum is 'nan', not a number} 1 {rise figure is 0, not a positive finite delay}}

# ------------------------------------------------------------------------------
# Access bench figures
# ------------------------------------------------------------------------------

test access_stages-figures-1 {both edges are read from a bench log} -body {
    maatilekit::access_stages::measured [file join $cases access_stages_bench.out]
} -result {rise 2.57497 fall 2.47939}

test access_stages-figures-2 {a log without the slower rising edge fails} -body {
    maatilekit::access_stages::measured [file join $cases access_stages_one_edge.out]
} -returnCodes error -match glob -result {figure t_rise_ns is missing from *access_stages_one_edge.out}

test access_stages-figures-3 {a log with a cut-off figure fails} -body {
    maatilekit::access_stages::measured [file join $cases access_stages_garbled.out]
} -returnCodes error -match glob -result {figure t_rise_ns in *access_stages_garbled.out is '2.57497e+', not a number}

test access_stages-figures-4 {a missing log fails} -body {
    maatilekit::access_stages::measured [file join $folder absent.out]
} -returnCodes error -match glob -result {figures file *absent.out is missing}

test access_stages-figures-5 {a figure printed twice, not a number, zero or negative fails} -body {
    set results [list]
    foreach {name text} {
        twice     "t_rise_ns = 4.8\nt_fall_ns = 4.3\nt_fall_ns = 4.4\n"
        nan       "t_rise_ns = nan\nt_fall_ns = 4.3\n"
        zero      "t_rise_ns = 4.8\nt_fall_ns = 0.0\n"
        negative  "t_rise_ns = -4.8\nt_fall_ns = 4.3\n"
        empty     ""
    } {
        lappend results [catch {maatilekit::access_stages::measured [written $name.out $text]} message]
        lappend results [string map [list $::folder/ ""] $message]
    }
    set results
} -result {1 {figure t_fall_ns is printed 2 times in twice.out} 1 {figure t_rise_ns in nan.out is 'nan', not a number} 1 {figure t_fall_ns in zero.out is 0.0, not a positive finite delay} 1 {figure t_rise_ns in negative.out is -4.8, not a positive finite delay} 1 {figure t_rise_ns is missing from empty.out}}

# ------------------------------------------------------------------------------
# Sums
# ------------------------------------------------------------------------------

set delays {
    clock 0.3 flop 0.5 decode 1.0 enable 0.2 sense 1.2
    amplifier_rise 0.9 amplifier_fall 0.8
    latch_rise 0.4 latch_fall 0.15
    buffer_rise 0.28 buffer_fall 0.22
}

test access_stages-sums-1 {each edge sums the shared stages and its own} -body {
    lmap value [dict values [maatilekit::access_stages::sums $delays]] {format %.3f $value}
} -result {4.780 4.370}

test access_stages-sums-2 {a missing, zero or garbled stage delay fails} -body {
    list \
        [catch {maatilekit::access_stages::sums [dict remove $delays enable]} first] $first \
        [catch {maatilekit::access_stages::sums [dict replace $delays decode 0]} second] $second \
        [catch {maatilekit::access_stages::sums [dict replace $delays clock 0.3x]} third] $third
} -result {1 {stage enable has no delay} 1 {stage decode is 0, not a positive finite delay} 1 {stage clock is '0.3x', not a number}}

test access_stages-sums-3 {a stage run without output or without its figure fails} -body {
    list \
        [catch {maatilekit::access_stages::delays [list "clock_ns = 2.9e-01" "" "" "" "" "" "" ""]} first] $first \
        [catch {maatilekit::access_stages::delays [list "clock_ns = 2.9e-01" "flop = 3.8e-10"]} second] $second
} -result {1 {stage flop has no output} 1 {figure flop_ns was not printed}}

# ------------------------------------------------------------------------------
# Stage decks
# ------------------------------------------------------------------------------

set point [maatilekit::spice::point ss_125]
set macro [maatilekit::access_stages::instances \
    [maatilekit::access_stages::netlist [file join $::root cells sram64x4.spice]]]
set stages [dict create]
foreach stage [maatilekit::access_stages::stages] {
    dict set stages [dict get $stage name] $stage
}

proc stage_deck {name} {
    return [maatilekit::access_stages::deck $::macro [dict get $::stages $name] $::point]
}

proc lines_matching {text pattern} {
    return [llength [regexp -all -inline -line $pattern $text]]
}

test access_stages-deck-1 {GCLK carries the clock pins of the 12 flops} -body {
    lines_matching [stage_deck clock] {^X\S+ GCLK .*sky130_fd_sc_hd__s?df\S+$}
} -result 12

test access_stages-deck-2 {SAE carries the four senseamps, and each output its latch gate} -body {
    set text [stage_deck sense]
    list [lines_matching $text {^XSA[0-3] DL[0-3] DLB[0-3] SAE .* senseamp$}] \
        [lines_matching $text {^XLB[0-3] OUT[0-3] }] [lines_matching $text {^XLQ[0-3] OUTB[0-3] }]
} -result {4 4 4}

# The core is opened, so its word-line drivers load WLEN as in the macro.
test access_stages-deck-3 {WLEN carries the 16 word-line drivers of the core, one selected, and XSAG} -body {
    set text [stage_deck enable]
    list [lines_matching $text {^XCORE_XWL[0-9]+ \S+ \S+ WLEN .* sky130_fd_sc_hd__and3_4$}] \
        [lines_matching $text {^XCORE_XWL[0-9]+ VPWR VPWR WLEN }] \
        [lines_matching $text {^XSAG VGND WLGO WLEN .* sky130_fd_sc_hd__and3b_1$}]
} -result {16 1 1}

test access_stages-deck-4 {SAE follows WLEN through XSAG and XSAB} -body {
    set text [stage_deck sense]
    list [lines_matching $text {^XSAG VGND WLGO WLEN VGND VGND VPWR VPWR SAGO sky130_fd_sc_hd__and3b_1$}] \
        [lines_matching $text {^XSAB SAGO VGND VGND VPWR VPWR SAE sky130_fd_sc_hd__buf_4$}]
} -result {1 1}

test access_stages-deck-5 {a bit reading one holds DL above DLB by the split} -body {
    set text [stage_deck amplifier]
    regexp -line {^VDL0 +DL0 +VGND +(\S+)$} $text -> high
    regexp -line {^VDLB0 +DLB0 +VGND +(\S+)$} $text -> low
    regexp -line {^VDL1 +DL1 +VGND +(\S+)$} $text -> other
    list [expr {abs($high - $low - [dict get $maatilekit::access_stages::data_lines split]) < 1e-3}] \
        [expr {$other == $low}]
} -result {1 1}

test access_stages-deck-6 {the bench load on each DOUT is the only capacitor of any deck} -body {
    set counts [list]
    dict for {name stage} $stages {
        set text [stage_deck $name]
        lappend counts $name [lines_matching $text {^C}] \
            [lines_matching $text {^C\S* +DOUT[0-3] +VGND +20f$}]
    }
    set counts
} -result {clock 0 0 flop 0 0 decode 0 0 enable 0 0 sense 0 0 amplifier 0 0 latch 0 0 buffer 4 4}

test access_stages-deck-7 {a load with an input that nothing drives and no level fails} -body {
    set odd [dict replace $macro XODD [dict create cell sky130_fd_sc_hd__and2_1 kit 1 \
        inputs {GCLK STRAY} outputs {ODD}]]
    maatilekit::access_stages::deck $odd [dict get $stages clock] $point
} -returnCodes error -result {no deck drives net STRAY and no level is given for it}

test access_stages-deck-8 {a driven net that reaches the core outside the senseamps fails} -body {
    set odd [dict replace $macro XCORE [dict create cell sram64x4_core kit 0 \
        inputs {GCLK SAE} outputs {}]]
    maatilekit::access_stages::deck $odd [dict get $stages clock] $point
} -returnCodes error -result {nets GCLK reach XCORE, which the deck does not model}

# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

test access_stages-netlist-1 {a kit gate off the usual supply order, or no macro, fails} -body {
    list \
        [catch {maatilekit::access_stages::instances \
            ".subckt sram64x4 A\nX1 A VPWR VGND VGND VPWR Y sky130_fd_sc_hd__inv_1\n.ends"} first] $first \
        [catch {maatilekit::access_stages::instances ".subckt other A\n.ends"} second] $second
} -result {1 {gate X1 is not connected as inputs, VGND VGND VPWR VPWR, outputs} 1 {the netlist holds no subcircuit sram64x4}}

test access_stages-netlist-2 {a subcircuit with kit gates is opened, one without is kept whole} -body {
    maatilekit::access_stages::instances [join {
        ".subckt sram64x4 A B VPWR VGND"
        "XC A B VPWR VGND inner"
        "XK A VPWR VGND leaf"
        ".ends"
        ".subckt inner P Q VPWR VGND"
        "X1 P N VGND VGND VPWR VPWR Q sky130_fd_sc_hd__and2_1"
        "M2 Q N VGND VGND nfet w=1"
        ".ends"
        ".subckt leaf P VPWR VGND"
        "M1 P P VGND VGND nfet w=1"
        ".ends"} \n]
} -result {XC_X1 {cell sky130_fd_sc_hd__and2_1 kit 1 inputs {A XC_N} outputs B} XC_M2 {cell nfet kit 0 inputs {B XC_N VGND VGND} outputs {}} XK {cell leaf kit 0 inputs {A VPWR VGND} outputs {}}}

test access_stages-netlist-3 {an opened instance with the wrong pin count, or a missing include, fails} -body {
    set path [written missing_include.spice ".include absent.spice\n.subckt sram64x4 A\n.ends\n"]
    list \
        [catch {maatilekit::access_stages::instances [join {
            ".subckt sram64x4 A VPWR VGND"
            "XC A VPWR VGND inner"
            ".ends"
            ".subckt inner P Q VPWR VGND"
            "X1 P VGND VGND VPWR VPWR Q sky130_fd_sc_hd__inv_1"
            ".ends"} \n]} first] $first \
        [catch {maatilekit::access_stages::netlist $path} second] \
        [string match "*absent.spice is missing" $second]
} -result {1 {instance XC has 3 pins, subcircuit inner has 4 ports} 1 1}

test access_stages-netlist-4 {the macro netlist is read with its includes, the core opened} -body {
    list [dict exists $macro XCORE] [dict get $macro XCORE_XWL5 inputs] \
        [dict get $macro XCORE_XS0 cell] [dict get $macro XSAG inputs]
} -result {0 {XCORE_PA1 XCORE_PB1 WLEN} bit_slice_pair {WEQ WLGO WLEN}}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
# A bad figures file fails before any stage runs, so no run folder appears.

test access_stages-script-1 {a missing or one-edge figures file fails before any run} -body {
    set results [list]
    foreach {name path} [list absent [file join $folder absent.out] \
            one_edge [file join $cases access_stages_one_edge.out]] {
        set run [file join $folder script_$name]
        lappend results [catch {exec [info nameofexecutable] $script --folder $run --figures $path} message]
        lappend results [string match "access_stages: *" $message] [file exists $run]
    }
    set results
} -result {1 1 0 1 1 0}

test access_stages-script-2 {an unknown, incomplete or dropped option fails with the usage} -body {
    list \
        [catch {exec [info nameofexecutable] $script --figure x} first] [string match "usage:*" $first] \
        [catch {exec [info nameofexecutable] $script --folder} second] [string match "usage:*" $second] \
        [catch {exec [info nameofexecutable] $script --wiring none} third] [string match "usage:*" $third]
} -result {1 1 1 1 1 1}

# ------------------------------------------------------------------------------
# Stage runs at ss, 1.62 V and 125 C
# ------------------------------------------------------------------------------
# The script runs the eight decks, two at a time, and prints each stage and
# the two sums. Every printed delay must be a positive, finite number, and
# each sum that of its column.

test access_stages-spice-1 {every stage delay and both sums are positive and finite} -body {
    set output [exec [info nameofexecutable] $script --folder [file join $folder run] 2>@1]
    puts $output
    set rise_total 0.0
    set fall_total 0.0
    set stages_seen 0
    foreach line [split $output \n] {
        if {![regexp {^(.{32}) +(\S+) +(\S+)$} $line -> title rise fall]
                || [string trim $title] eq "stage"} {
            continue
        }
        foreach value [list $rise $fall] {
            if {$value ne "-"} {
                maatilekit::access_stages::positive [string trim $title] $value
            }
        }
        if {[string trim $title] eq "sum, CLK to DOUT"} {
            set sums [list $rise $fall]
            continue
        }
        incr stages_seen
        if {$rise ne "-"} {
            set rise_total [expr {$rise_total + $rise}]
        }
        if {$fall ne "-"} {
            set fall_total [expr {$fall_total + $fall}]
        }
    }
    list $stages_seen [expr {abs([lindex $sums 0] - $rise_total) < 0.005}] \
        [expr {abs([lindex $sums 1] - $fall_total) < 0.005}]
} -result {11 1 1}

cleanupTests
