# ------------------------------------------------------------------------------
# recovery.test   reset-recovery edge bench and its edge search
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] harness.tcl]
source [file join $::root sizing recovery_edge.tcl]

set benches [file join $::root benches]
set cases   [file join $::root tests cases]
set folder  [scratch recovery]

# ------------------------------------------------------------------------------
# Stand-in macro
# ------------------------------------------------------------------------------
# The stand-in has the macro's ports and its nets GCLK, ACTIVE and RST_B,
# each an ideal source. With the deck's gap of 3.9 ns the edges come at
# 1.0 and 4.9 ns. GCLK rises 0.3 ns after each edge and RST_B returns at
# 4.5 ns. The first edge reads 1111 onto DOUT at 2.5 ns. A served second
# edge raises ACTIVE again and reads its word at 7.0 ns. Settings change
# the second GCLK delay or drop its pulse, serve or refuse the second edge,
# set the word it reads, drop the first GCLK pulse or leave DOUT0 halfway.

proc standin {name args} {
    set settings [dict create gclk 0.3 first 1 served 1 word 5 level {}]
    foreach {key value} $args {
        if {![dict exists $settings $key]} {
            error "unknown setting $key"
        }
        dict set settings $key $value
    }
    dict with settings {}

    set lines [list "* stand-in sram64x4 $name for the recovery bench tests"]
    lappend lines ".subckt sram64x4 CLK CS WE ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5\
        DIN0 DIN1 DIN2 DIN3 DOUT0 DOUT1 DOUT2 DOUT3 VPWR VGND"

    set clocks [list 0 0]
    if {$first} {
        lappend clocks 1.25n 0 1.35n {vdd} 2.75n {vdd} 2.85n 0
    }
    if {$gclk ne "none"} {
        set rise [expr {4.9 + $gclk}]
        lappend clocks [format %.4fn [expr {$rise - 0.05}]] 0 [format %.4fn [expr {$rise + 0.05}]] {vdd} \
                       6.75n {vdd} 6.85n 0
    }
    lappend lines "VGCLK GCLK VGND PWL($clocks)"

    set active [list 0 0 1.45n 0 1.55n {vdd} 3.45n {vdd} 3.55n 0]
    if {$served} {
        lappend active 5.75n 0 5.85n {vdd} 7.45n {vdd} 7.55n 0
    }
    lappend lines "VACTIVE ACTIVE VGND PWL($active)"
    lappend lines "VRST_B RST_B VGND PWL(0 {vdd} 3.45n {vdd} 3.55n 0 4.45n 0 4.55n {vdd})"

    for {set bit 0} {$bit < 4} {incr bit} {
        set after [expr {!$served || ($word >> $bit) & 1 ? {{vdd}} : 0}]
        if {$level ne "" && $bit == 0} {
            set after "{$level*vdd}"
        }
        set points [list 0 0 2.45n 0 2.55n {vdd}]
        if {$after ne "{vdd}"} {
            lappend points 6.95n {vdd} 7.05n $after
        }
        lappend lines "VDOUT$bit DOUT$bit VGND PWL($points)"
    }
    lappend lines ".ends sram64x4"

    set path [file join $::folder $name.spice]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# The committed deck, title line first, then the models and the stand-in,
# as the sign-off command supplies them. Its initial conditions are left
# out, because the stand-in has no array or latch for them to reach.
proc deck {macro} {
    set handle [open [file join $::benches recovery.sp] r]
    set lines [lsearch -all -inline -not -regexp [split [read $handle] \n] {^\.ic }]
    close $handle
    return [join [list [lindex $lines 0] \
        [maatilekit::spice::header tt 1.80 27] \
        ".include \"$macro\"" \
        [join [lrange $lines 1 end] \n]] \n]
}

# ------------------------------------------------------------------------------
# Runs at tt, 1.80 V and 27 C
# ------------------------------------------------------------------------------

set standins [dict create \
    served      [standin served] \
    refused     [standin refused served 0 gclk none] \
    gated       [standin gated served 0] \
    late_above  [standin late_above gclk 0.321] \
    late_below  [standin late_below gclk 0.319] \
    moved       [standin moved word 10] \
    changed     [standin changed served 0 level 0.0] \
    halfway     [standin halfway served 0 level 0.5] \
    nearly      [standin nearly served 0 level 0.95] \
    ungated     [standin ungated first 0]]

set list [list]
dict for {name macro} $standins {
    lappend list [list [deck $macro] [file join $folder $name]]
}
set outputs [dict create]
foreach name [dict keys $standins] output [maatilekit::spice::run_many $list 2] {
    dict set outputs $name $output
}

proc figure {run name} {
    return [maatilekit::spice::figure [maatilekit::spice::figures [dict get $::outputs $run]] $name]
}

proc summary {run} {
    lmap name {errors served gated word} {format %.0f [figure $run $name]}
}

# ------------------------------------------------------------------------------
# Deck checks
# ------------------------------------------------------------------------------

test recovery-deck-1 {a served edge that reads word 21 on time passes, with its GCLK and reset times} -body {
    list {*}[summary served] [format %.3f [figure served t_gclk1_ns]] [format %.3f [figure served t_gclk2_ns]] \
        [expr {abs([figure served gclk_shift_ns]) < 0.001}] [format %.3f [figure served edge_after_reset_ns]]
} -result {0 1 1 5 0.300 0.300 1 0.400}

test recovery-deck-2 {an edge refused without a GCLK pulse passes and prints no second GCLK figure} -body {
    list {*}[summary refused] [dict exists [maatilekit::spice::figures [dict get $outputs refused]] t_gclk2_ns]
} -result {0 0 0 15 0}

test recovery-deck-3 {an edge refused after a GCLK pulse passes} -body {
    summary gated
} -result {0 0 1 15}

test recovery-deck-4 {a second GCLK 21 ps late is an error and one 19 ps late is none} -body {
    list [summary late_above] [summary late_below]
} -result {{1 1 1 5} {0 1 1 5}}

test recovery-deck-5 {a served edge that reads the moved address is an error} -body {
    summary moved
} -result {1 1 1 10}

test recovery-deck-6 {an edge that is not served but changes DOUT is an error} -body {
    summary changed
} -result {1 0 1 14}

# DOUT0 ends halfway in one run and at 95 % in the other, with the edge
# refused. Halfway is undecided, and the word then lacks bit 0 as well.
test recovery-deck-7 {a DOUT bit left halfway is an error, and one at 95 % is none} -body {
    list [summary halfway] [summary nearly]
} -result {{2 0 1 14} {0 0 1 15}}

# The missing first pulse counts once, and the shift taken from its
# missing time once more.
test recovery-deck-8 {a first edge without a GCLK pulse is an error and prints no GCLK delay} -body {
    list [lindex [summary ungated] 0] \
        [dict exists [maatilekit::spice::figures [dict get $outputs ungated]] t_gclk1_ns]
} -result {2 0}

test recovery-deck-9 {the committed deck reads only GCLK, ACTIVE and RST_B inside the macro} -body {
    set handle [open [file join $benches recovery.sp] r]
    set text [read $handle]
    close $handle
    lsort -unique [regexp -all -inline {v\(xdut\.(?!xcore)[a-z0-9_.]+\)} $text]
} -result {v(xdut.active) v(xdut.gclk) v(xdut.q0) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.qb0) v(xdut.qb1) v(xdut.qb2) v(xdut.qb3) v(xdut.rst_b)}

# ------------------------------------------------------------------------------
# Figures of a search run
# ------------------------------------------------------------------------------

set clean_text [join {
    "errors = 0" "served = 1" "gated = 1" "word = 5" "edge_after_reset_ns = 0.1"
    "t_gclk1_ns = 0.18" "t_gclk2_ns = 0.18" "gclk_shift_ns = 0.0"} \n]

test recovery-figures-1 {a clean run is read in full} -body {
    dict get [maatilekit::recovery_edge::read_figures $clean_text] word
} -result 5

test recovery-figures-2 {a refused edge without a GCLK pulse needs no second GCLK figure} -body {
    set text [join {"errors = 0" "served = 0" "gated = 0" "word = 15" "edge_after_reset_ns = -0.5"
        "t_gclk1_ns = 0.18"} \n]
    dict get [maatilekit::recovery_edge::read_figures $text] gclk_shift_ns
} -result nan

test recovery-figures-3 {a gated edge without its GCLK figures is an error} -body {
    set text [join {"errors = 0" "served = 0" "gated = 1" "word = 15" "edge_after_reset_ns = -0.5"
        "t_gclk1_ns = 0.18"} \n]
    maatilekit::recovery_edge::read_figures $text
} -returnCodes error -result {figure t_gclk2_ns was not printed}

test recovery-figures-4 {a missing, garbled or twice-printed figure is an error} -body {
    list [catch {maatilekit::recovery_edge::read_figures [string map {"word = 5" ""} $clean_text]} first] $first \
        [catch {maatilekit::recovery_edge::read_figures [string map {"served = 1" "served = nan"} $clean_text]} second] \
        [catch {maatilekit::recovery_edge::read_figures "$clean_text\nerrors = 0"} third] $third
} -result {1 {figure word was not printed} 1 1 {figure errors was printed 2 times}}

test recovery-figures-5 {a served figure of 2 is an error} -body {
    maatilekit::recovery_edge::read_figures [string map {"served = 1" "served = 2"} $clean_text]
} -returnCodes error -result {figure served is 2, not 0 or 1}

# ------------------------------------------------------------------------------
# Deck of a search run
# ------------------------------------------------------------------------------

proc run_folder {name text} {
    set path [file join $::folder $name]
    file mkdir $path
    foreach {file body} [list run.sp $text cells.spice "* cells"] {
        set handle [open [file join $path $file] w]
        puts $handle $body
        close $handle
    }
    return $path
}

test recovery-search-1 {every line of the gap parameter and the temperature are replaced} -body {
    set source [run_folder replaced [join {"* title" ".temp 27" ".param gap=3.7n" ".include cells.spice"
        ".param gap = 3.9000n" ".param gap=3.7n" ".end"} \n]]
    set text [maatilekit::recovery_edge::deck $source 3.0687 -40]
    list [regexp -all -line {^\.param gap = 3\.0687n$} $text] [regexp -all -line {^\.param gap} $text] \
        [regexp -line {^\.temp -40$} $text] [regexp {\.include ".*cells\.spice"} $text]
} -result {3 3 1 1}

test recovery-search-2 {a run without the gap parameter or its cells is refused} -body {
    set source [run_folder ungapped [join {"* title" ".temp 27" ".include cells.spice" ".end"} \n]]
    set first [catch {maatilekit::recovery_edge::deck $source 3.0 ""} message]
    file delete [file join $source cells.spice]
    list $first $message [catch {maatilekit::recovery_edge::deck $source 3.0 ""} second] \
        [string match "*cells.spice is missing" $second]
} -result {1 {the deck holds no line of the parameter gap} 1 1}

cleanupTests
