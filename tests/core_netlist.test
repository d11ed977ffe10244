# ------------------------------------------------------------------------------
# core_netlist.test   array core netlist and its decode check
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] harness.tcl]
source [file join $::root cells core_check.tcl]

set cells     [file join $::root cells]
set generator [file join $cells core_netlist.tcl]
set folder    [scratch core_netlist]
set committed [maatilekit::core::read_netlist [file join $cells sram64x4_core.spice]]

# ------------------------------------------------------------------------------
# Core netlists with one change
# ------------------------------------------------------------------------------

proc variant {args} {
    set text $::committed
    foreach {old new} $args {
        if {[string first $old $text] < 0} {
            error "'$old' is not in the core netlist"
        }
        set text [string map [list $old $new] $text]
    }
    return $text
}

proc line_of {pattern} {
    return [expr {[lsearch -glob [split $::committed \n] $pattern] + 1}]
}

proc word_line {row pa pb} {
    return "XWL$row $pa $pb WLEN VGND VGND VPWR VPWR WL$row sky130_fd_sc_hd__and3_4"
}

set predecode "XCP0 ADDR1 ADDR0 VGND VGND VPWR VPWR CP0 sky130_fd_sc_hd__nor2_2"
set select0   "XCS0 CP0 COLEN VGND VGND VPWR VPWR CSEL0 sky130_fd_sc_hd__and2_2"

# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

test core_netlist-generate-1 {the committed netlists equal a fresh run of the generator} -body {
    set path  [file join $folder fresh.spice]
    set macro [file join $folder fresh_macro.spice]
    exec [info nameofexecutable] $generator --output $path --macro $macro
    list [expr {[maatilekit::core::read_netlist $path] eq $committed}] \
        [expr {[maatilekit::core::read_netlist $macro]
            eq [maatilekit::core::read_netlist [file join $cells sram64x4.spice]]}]
} -result {1 1}

test core_netlist-generate-2 {an unknown option and an option without a value fail} -body {
    set path [file join $folder unused.spice]
    list [catch {exec [info nameofexecutable] $generator --output $path \
            --macro [file join $folder unused_macro.spice] --rows 8} first] \
        [string match "*unknown option --rows*" $first] \
        [catch {exec [info nameofexecutable] $generator --output} second] \
        [string match "*option --output has no value*" $second] \
        [file exists $path]
} -result {1 1 1 1 0}

# ------------------------------------------------------------------------------
# Decode of the committed netlist
# ------------------------------------------------------------------------------

test core_netlist-decode-1 {every address raises its own word line and column select} -body {
    set decoded [maatilekit::core::decode $committed]
    set right 0
    dict for {address nets} $decoded {
        if {$nets eq [list WL[expr {$address / 4}] CSEL[expr {$address % 4}]]} {
            incr right
        }
    }
    list [maatilekit::core::decode_faults $committed] [dict size $decoded] $right \
        [dict get $decoded 0] [dict get $decoded 3] [dict get $decoded 60] [dict get $decoded 63]
} -result {{} 64 64 {WL0 CSEL0} {WL0 CSEL3} {WL15 CSEL0} {WL15 CSEL3}}

test core_netlist-decode-2 {nothing rises while WLEN and COLEN are low} -body {
    lsort -unique [dict values [maatilekit::core::decode $committed 0 0]]
} -result {{}}

# ------------------------------------------------------------------------------
# Faulty decodes
# ------------------------------------------------------------------------------

test core_netlist-fault-1 {a word-line driver on the wrong PA net gives a double and an empty row} -body {
    set faults [maatilekit::core::decode_faults [variant [word_line 5 PA1 PB1] [word_line 5 PA0 PB1]]]
    list [llength $faults] \
        [expr {"address 16 raises WL4 WL5, not WL4" in $faults}] \
        [expr {"address 20 raises no word line, not WL5" in $faults}]
} -result {8 1 1}

test core_netlist-fault-2 {a column complement on the wrong select gives a fault} -body {
    set faults [maatilekit::core::decode_faults [variant "XCSB2 CSEL2 " "XCSB2 CSEL1 "]]
    list [llength $faults] [lindex $faults 0]
} -result {32 {address 1 with WLEN 1 and COLEN 1: CSELB2 equals CSEL2}}

test core_netlist-fault-3 {a word line that ignores WLEN rises while the enables are low} -body {
    maatilekit::core::decode_faults [variant "XWL0 PA0 PB0 WLEN " "XWL0 PA0 PB0 VPWR "]
} -result {{address 0 raises WL0 while WLEN and COLEN are low} {address 1 raises WL0 while WLEN and COLEN are low} {address 2 raises WL0 while WLEN and COLEN are low} {address 3 raises WL0 while WLEN and COLEN are low}}

test core_netlist-fault-4 {a bulk pin off its rail gives a fault} -body {
    maatilekit::core::decode_faults [variant "XPA0 ADDR3 ADDR2 VGND VGND " "XPA0 ADDR3 ADDR2 VGND VPWR "]
} -result {{XPA0 pin VNB is on VPWR, not VGND}}

# PA0 is high in rows 0, 4, 8 and 12, so CSEL0 doubles the select of the
# twelve other columns there and is missing from column 0 in the other rows.
test core_netlist-fault-5 {a CSEL0 on the row predecode PA0 in place of CP0 gives a fault} -body {
    set faults [maatilekit::core::decode_faults [variant "XCS0 CP0 COLEN " "XCS0 PA0 COLEN "]]
    list [llength $faults] \
        [expr {"address 1 raises CSEL0 CSEL1, not CSEL1" in $faults}] \
        [expr {"address 4 raises no column select, not CSEL0" in $faults}] \
        [llength [lsearch -all $faults "* while WLEN and COLEN are low"]]
} -result {24 1 1 0}

# With A_N and B swapped, XPA1 decodes ADDR3 & !ADDR2, the predecode of PA2.
test core_netlist-fault-6 {a PA1 with its and2b_2 inputs swapped doubles row 2 and empties row 1} -body {
    set faults [maatilekit::core::decode_faults [variant "XPA1 ADDR3 ADDR2 " "XPA1 ADDR2 ADDR3 "]]
    list [llength $faults] \
        [expr {"address 4 raises no word line, not WL1" in $faults}] \
        [expr {"address 8 raises WL1 WL2, not WL2" in $faults}] \
        [llength [lsearch -all $faults "* while WLEN and COLEN are low"]]
} -result {32 1 1 0}

# ------------------------------------------------------------------------------
# Column predecode
# ------------------------------------------------------------------------------

test core_netlist-predecode-1 {CP0 is high exactly at column 0 whatever the enables} -body {
    set netlist [maatilekit::core::parse $committed]
    set high [list]
    foreach enables {{1 1} {0 0} {1 0} {0 1}} {
        set addresses [list]
        for {set address 0} {$address < 64} {incr address} {
            if {[dict get [maatilekit::core::levels $netlist $address {*}$enables] CP0]} {
                lappend addresses $address
            }
        }
        lappend high $addresses
    }
    list [lsort -unique $high] [dict get $netlist drivers CP0]
} -result {{{0 4 8 12 16 20 24 28 32 36 40 44 48 52 56 60}} XCP0}

# CP0 = !ADDR1 & !CSEL1 is the column-0 predecode while COLEN is high, but
# also rises at column 1 once CSEL1 has fallen.
test core_netlist-predecode-2 {a CP0 that follows COLEN fails only while the enables are low} -body {
    set faults [maatilekit::core::decode_faults [variant "XCP0 ADDR1 ADDR0 " "XCP0 ADDR1 CSEL1 "]]
    list [llength $faults] [lindex $faults 0] [lindex $faults end] \
        [llength [lsearch -all $faults "*WLEN 1 and COLEN 1*"]]
} -result {16 {address 1 with WLEN 0 and COLEN 0: CP0 is 1, not 0} {address 61 with WLEN 0 and COLEN 0: CP0 is 1, not 0} 0}

test core_netlist-predecode-3 {a CP0 on a gate other than nor2_2 gives a fault} -body {
    set faults [maatilekit::core::decode_faults [variant $predecode \
        [string map {nor2_2 and2b_2} $predecode]]]
    list [lindex $faults 0] \
        [expr {"address 1 raises CSEL0 CSEL1, not CSEL1" in $faults}] \
        [expr {"address 0 with WLEN 0 and COLEN 0: CP0 is 0, not 1" in $faults}]
} -result {{CP0 is driven by XCP0, a sky130_fd_sc_hd__and2b_2, not a sky130_fd_sc_hd__nor2_2} 1 1}

test core_netlist-predecode-4 {a core without XCP0 fails} -body {
    maatilekit::core::decode_faults [variant "$predecode\n" ""]
} -returnCodes error -result "line [expr {[line_of "XCS0 *"] - 1}]: XCS0 reads CP0, which neither the decode sets nor a gate drives"

test core_netlist-predecode-5 {the retired _1 column gates fail} -body {
    list [catch {maatilekit::core::decode_faults [variant $select0 \
            "XCS0 ADDR1 ADDR0 COLEN VGND VGND VPWR VPWR CSEL0 sky130_fd_sc_hd__nor3b_1"]} first] $first \
        [catch {maatilekit::core::decode_faults [variant "CSELB1 sky130_fd_sc_hd__inv_2" \
            "CSELB1 sky130_fd_sc_hd__inv_1"]} second] $second
} -result [list \
    1 "line [line_of "XCS0 *"]: XCS0 is a sky130_fd_sc_hd__nor3b_1, which is not a gate the check knows" \
    1 "line [line_of "XCSB1 *"]: XCSB1 is a sky130_fd_sc_hd__inv_1, which is not a gate the check knows"]

test core_netlist-predecode-6 {the retired nor2_1, nor2b_1 and and2_1 predecoders fail} -body {
    set refused [list]
    foreach {net old new} {
        PA0 nor2_2  nor2_1
        PB1 and2b_2 nor2b_1
        PA3 and2_2  and2_1
        CP0 nor2_2  nor2_1
    } {
        lappend refused [catch {maatilekit::core::decode_faults \
            [variant "$net sky130_fd_sc_hd__$old" "$net sky130_fd_sc_hd__$new"]} message] $message
    }
    set refused
} -result [list \
    1 "line [line_of "XPA0 *"]: XPA0 is a sky130_fd_sc_hd__nor2_1, which is not a gate the check knows" \
    1 "line [line_of "XPB1 *"]: XPB1 is a sky130_fd_sc_hd__nor2b_1, which is not a gate the check knows" \
    1 "line [line_of "XPA3 *"]: XPA3 is a sky130_fd_sc_hd__and2_1, which is not a gate the check knows" \
    1 "line [line_of "XCP0 *"]: XCP0 is a sky130_fd_sc_hd__nor2_1, which is not a gate the check knows"]

# ------------------------------------------------------------------------------
# Inputs that fail
# ------------------------------------------------------------------------------

test core_netlist-error-1 {a missing netlist fails} -body {
    maatilekit::core::read_netlist [file join $folder absent.spice]
} -returnCodes error -result "[file join $folder absent.spice] is missing"

test core_netlist-error-2 {a truncated or garbled instance line fails} -body {
    list [catch {maatilekit::core::decode_faults [variant [word_line 3 PA3 PB0] \
            "XWL3 PA3 PB0 WLEN sky130_fd_sc_hd__and3_4"]} first] $first \
        [catch {maatilekit::core::decode_faults [variant [word_line 3 PA3 PB0] \
            "WL3 = PA3 & PB0"]} second] $second
} -result [list 1 "line [line_of "XWL3 *"]: XWL3 has 3 pins, sky130_fd_sc_hd__and3_4 takes 8" \
    1 "line [line_of "XWL3 *"] cannot be parsed: WL3 = PA3 & PB0"]

test core_netlist-error-3 {another kit gate or a gate of another kit fails} -body {
    list [catch {maatilekit::core::decode_faults [variant [word_line 0 PA0 PB0] \
            "XWL0 PA0 PB0 WLEN VGND VGND VPWR VPWR WL0 sky130_fd_sc_hd__and3_1"]} first] $first \
        [catch {maatilekit::core::decode_faults [variant [word_line 0 PA0 PB0] \
            "XWL0 PA0 PB0 WLEN VGND VGND VPWR VPWR WL0 nokit_fd_sc_hd__and3_4"]} second] $second
} -result [list \
    1 "line [line_of "XWL0 *"]: XWL0 is a sky130_fd_sc_hd__and3_1, which is not a gate the check knows" \
    1 "line [line_of "XWL0 *"]: XWL0 is a nokit_fd_sc_hd__and3_4, which is not a gate the check knows"]

test core_netlist-error-4 {a net driven twice, an unknown net and a missing port fail} -body {
    list [catch {maatilekit::core::decode_faults [variant "VPWR WL4 sky130" "VPWR WL3 sky130"]} first] \
        $first \
        [catch {maatilekit::core::decode_faults [variant [word_line 0 PA0 PB0] \
            "XWL0 PA4 PB0 WLEN VGND VGND VPWR VPWR WL0 sky130_fd_sc_hd__and3_4"]} second] $second \
        [catch {maatilekit::core::decode_faults [variant " ADDR5 WLEN " " WLEN "]} third] $third
} -result [list 1 "line [line_of "XWL4 *"]: net WL3 is driven by XWL3 and XWL4" \
    1 "line [line_of "XWL0 *"]: XWL0 is on unknown net PA4" \
    1 "port ADDR5 is missing from .subckt sram64x4_core"]

# ------------------------------------------------------------------------------
# Ports and word-line drivers
# ------------------------------------------------------------------------------

test core_netlist-ports-1 {the port line is the interface's order} -body {
    regexp -line {^\.subckt sram64x4_core (.*)$} $committed -> ports
    set ports
} -result {ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5 WLEN COLEN PCH_B DPCH_B WDEN DIN0 DIN1 DIN2 DIN3 SAE OUT0 OUT1 OUT2 OUT3 OUTB0 OUTB1 OUTB2 OUTB3 VPWR VGND}

test core_netlist-ports-2 {each word line WLr is driven by one and3_4, XWLr} -body {
    set netlist [maatilekit::core::parse $committed]
    set drivers [list]
    for {set row 0} {$row < 16} {incr row} {
        set name [dict get $netlist drivers WL$row]
        lappend drivers [expr {$name eq "XWL$row"
            && [dict get $netlist gates $name cell] eq "sky130_fd_sc_hd__and3_4"}]
    }
    set count 0
    dict for {name gate} [dict get $netlist gates] {
        incr count [expr {[dict get $gate cell] eq "sky130_fd_sc_hd__and3_4"}]
    }
    list [lsort -unique $drivers] $count
} -result {1 16}

test core_netlist-ports-3 {fifteen word-line drivers fail} -body {
    maatilekit::core::decode_faults [variant "[word_line 15 PA3 PB3]\n" ""]
} -result {{no gate drives WL15} {address 60 raises no word line, not WL15} {address 61 raises no word line, not WL15} {address 62 raises no word line, not WL15} {address 63 raises no word line, not WL15}}

test core_netlist-ports-4 {a word line on a gate other than and3_4 gives a fault} -body {
    maatilekit::core::decode_faults [variant [word_line 3 PA3 PB0] \
        "XWL3 PA3 PB0 WLEN VGND VGND VPWR VPWR WL3 sky130_fd_sc_hd__and3_2"]
} -result {{WL3 is driven by XWL3, a sky130_fd_sc_hd__and3_2, not a sky130_fd_sc_hd__and3_4}}

test core_netlist-ports-5 {the column decoder is XCP0, XCS0-3 and XCSB0-3 on the interface's gates} -body {
    set netlist [maatilekit::core::parse $committed]
    set drivers [list]
    foreach net {CP0 CSEL0 CSEL1 CSEL2 CSEL3 CSELB0 CSELB3} {
        set name [dict get $netlist drivers $net]
        lappend drivers $name [string map {sky130_fd_sc_hd__ ""} [dict get $netlist gates $name cell]]
    }
    set drivers
} -result {XCP0 nor2_2 XCS0 and2_2 XCS1 and3b_2 XCS2 and3b_2 XCS3 and3_2 XCSB0 inv_2 XCSB3 inv_2}

test core_netlist-ports-6 {the row predecoders are XPA0-3 and XPB0-3 on the interface's gates} -body {
    set netlist [maatilekit::core::parse $committed]
    set drivers [list]
    foreach net {PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3} {
        set name [dict get $netlist drivers $net]
        lappend drivers $name [string map {sky130_fd_sc_hd__ ""} [dict get $netlist gates $name cell]]
    }
    set drivers
} -result {XPA0 nor2_2 XPA1 and2b_2 XPA2 and2b_2 XPA3 and2_2 XPB0 nor2_2 XPB1 and2b_2 XPB2 and2b_2 XPB3 and2_2}

# An and2_2 in place of the and2b_2 decodes ADDR3 & ADDR2, the predecode of
# PA3, so row 3 of each quarter doubles and row 1 is empty.
test core_netlist-ports-7 {a PA on a gate other than the interface's gives a fault} -body {
    set faults [maatilekit::core::decode_faults [variant "PA1 sky130_fd_sc_hd__and2b_2" \
        "PA1 sky130_fd_sc_hd__and2_2"]]
    list [llength $faults] [lindex $faults 0] \
        [expr {"address 12 raises WL1 WL3, not WL3" in $faults}]
} -result {33 {PA1 is driven by XPA1, a sky130_fd_sc_hd__and2_2, not a sky130_fd_sc_hd__and2b_2} 1}

# ------------------------------------------------------------------------------
# Kit pin orders
# ------------------------------------------------------------------------------

test core_netlist-kit-1 {the check's pin orders are the kit's, for every cell a decoded net expects} -body {
    set library [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set text [maatilekit::core::read_netlist $library]
    set wrong [list]
    dict for {type gate} $maatilekit::core::gates {
        if {![regexp -line "^\\.subckt $type (.*)\$" $text -> pins]
                || [string trim $pins] ne [dict get $gate pins]} {
            lappend wrong $type
        }
    }
    set unknown [list]
    foreach type [lsort -unique [concat {*}[dict values $maatilekit::core::drivers]]] {
        if {![dict exists $maatilekit::core::gates $type]} {
            lappend unknown $type
        }
    }
    list [lsort [string map {sky130_fd_sc_hd__ ""} [dict keys $maatilekit::core::gates]]] $wrong $unknown
} -result {{and2_2 and2b_2 and3_2 and3_4 and3b_2 inv_2 nor2_2} {} {}}

cleanupTests
