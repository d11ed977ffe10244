# ------------------------------------------------------------------------------
# core_check.tcl   decode check of the sram64x4_core schematic
# ------------------------------------------------------------------------------

namespace eval maatilekit::core {

    variable cell         sram64x4_core
    variable rows         16
    variable columns      4
    variable address_bits 6

    variable ports {
        ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5 WLEN COLEN PCH_B DPCH_B WDEN
        DIN0 DIN1 DIN2 DIN3 SAE OUT0 OUT1 OUT2 OUT3 OUTB0 OUTB1 OUTB2 OUTB3
        VPWR VGND
    }

    # ports the decode sets, and their levels apart from the address
    variable inputs {ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5 WLEN COLEN VPWR VGND}
    variable supply_levels {VPWR 1 VGND 0}

    # bit slice pairs, checked for their pin count only
    variable array      bit_slice_pair
    variable array_pins 40

    # kit gates: pins in the kit's order, output, logic of the inputs
    variable gates {
        sky130_fd_sc_hd__nor2_2  {pins {A B VGND VNB VPB VPWR Y}       output Y
                                  logic {{A B} {expr {!($A || $B)}}}}
        sky130_fd_sc_hd__and2b_2 {pins {A_N B VGND VNB VPB VPWR X}     output X
                                  logic {{A_N B} {expr {!$A_N && $B}}}}
        sky130_fd_sc_hd__and2_2  {pins {A B VGND VNB VPB VPWR X}       output X
                                  logic {{A B} {expr {$A && $B}}}}
        sky130_fd_sc_hd__and3b_2 {pins {A_N B C VGND VNB VPB VPWR X}   output X
                                  logic {{A_N B C} {expr {!$A_N && $B && $C}}}}
        sky130_fd_sc_hd__and3_2  {pins {A B C VGND VNB VPB VPWR X}     output X
                                  logic {{A B C} {expr {$A && $B && $C}}}}
        sky130_fd_sc_hd__and3_4  {pins {A B C VGND VNB VPB VPWR X}     output X
                                  logic {{A B C} {expr {$A && $B && $C}}}}
        sky130_fd_sc_hd__inv_2   {pins {A VGND VNB VPB VPWR Y}         output Y
                                  logic {{A} {expr {!$A}}}}
    }
    variable supply_pins {VGND VGND VNB VGND VPB VPWR VPWR VPWR}

    # kit gate of each decoded net, by the net's prefix and index
    variable drivers {
        PA    {sky130_fd_sc_hd__nor2_2 sky130_fd_sc_hd__and2b_2
               sky130_fd_sc_hd__and2b_2 sky130_fd_sc_hd__and2_2}
        PB    {sky130_fd_sc_hd__nor2_2 sky130_fd_sc_hd__and2b_2
               sky130_fd_sc_hd__and2b_2 sky130_fd_sc_hd__and2_2}
        CP    sky130_fd_sc_hd__nor2_2
        CSEL  {sky130_fd_sc_hd__and2_2 sky130_fd_sc_hd__and3b_2
               sky130_fd_sc_hd__and3b_2 sky130_fd_sc_hd__and3_2}
        CSELB sky130_fd_sc_hd__inv_2
        WL    sky130_fd_sc_hd__and3_4
    }
}

# ------------------------------------------------------------------------------
# Net names
# ------------------------------------------------------------------------------

proc maatilekit::core::words {prefix count} {
    set names [list]
    for {set index 0} {$index < $count} {incr index} {
        lappend names $prefix$index
    }
    return $names
}

proc maatilekit::core::internal_nets {} {
    variable rows
    variable columns
    set nets [concat [words PA 4] [words PB 4] CP0 [words WL $rows]]
    foreach prefix {CSEL CSELB DL DLB} {
        lappend nets {*}[words $prefix $columns]
    }
    return $nets
}

# kit gate expected on a decoded net
proc maatilekit::core::driver_cell {net} {
    variable drivers
    regexp {^([A-Z]+)(\d+)$} $net -> prefix index
    set cells [dict get $drivers $prefix]
    if {[llength $cells] == 1} {
        return $cells
    }
    return [lindex $cells $index]
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

proc maatilekit::core::read_netlist {path} {
    return [maatilekit::sizing::text $path]
}

# Continuation lines are joined to the card they extend, each card keeping
# the number of its first line.
proc maatilekit::core::cards {text} {
    set cards [list]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {$cards eq ""} {
                error "line $number continues no card"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $number $line]
    }
    return $cards
}

# ------------------------------------------------------------------------------
# Parse
# ------------------------------------------------------------------------------
# Returns a dict of the subcircuit's ports, its gates (instance to cell and
# pin nets) and the gates in the order they can be evaluated.

proc maatilekit::core::parse {text} {
    variable cell
    variable ports
    variable inputs
    variable gates
    variable array
    variable array_pins

    set known [concat $ports [internal_nets]]
    set state before
    set found ""
    set instances [dict create]
    set driven [dict create]

    foreach card [cards $text] {
        lassign $card number line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]

        # cards around the subcircuit
        if {$first eq ".include"} {
            if {[llength $words] != 2 || $state ne "before"} {
                error "line $number cannot be parsed: $line"
            }
            continue
        }
        if {$first eq ".subckt"} {
            if {$state ne "before" || [lindex $words 1] ne $cell} {
                error "line $number: only .subckt $cell is expected, not '$line'"
            }
            set found [lrange $words 2 end]
            set state inside
            continue
        }
        if {$first eq ".ends"} {
            if {$state ne "inside"} {
                error "line $number: .ends outside .subckt $cell"
            }
            set state after
            continue
        }
        if {$state ne "inside" || ![string match x* $first] || [llength $words] < 2} {
            error "line $number cannot be parsed: $line"
        }

        # instances
        set name [lindex $words 0]
        set type [lindex $words end]
        set nets [lrange $words 1 end-1]
        if {[string first = $line] >= 0} {
            error "line $number: $name carries a parameter"
        }
        if {[dict exists $instances $name]} {
            error "line $number: instance $name is named twice"
        }
        if {$type eq $array} {
            if {[llength $nets] != $array_pins} {
                error "line $number: $name has [llength $nets] pins, $array takes $array_pins"
            }
            set pins ""
        } elseif {[dict exists $gates $type]} {
            set pins [dict get $gates $type pins]
            if {[llength $nets] != [llength $pins]} {
                error "line $number: $name has [llength $nets] pins, $type takes [llength $pins]"
            }
        } else {
            error "line $number: $name is a $type, which is not a gate the check knows"
        }
        foreach net $nets {
            if {$net ni $known} {
                error "line $number: $name is on unknown net $net"
            }
        }
        if {$pins eq ""} {
            continue
        }

        set connections [dict create]
        foreach pin $pins net $nets {
            dict set connections $pin $net
        }
        set output [dict get $connections [dict get $gates $type output]]
        if {$output in $ports} {
            error "line $number: $name drives port $output"
        }
        if {[dict exists $driven $output]} {
            error "line $number: net $output is driven by [dict get $driven $output] and $name"
        }
        dict set driven $output $name
        dict set instances $name [dict create cell $type pins $connections line $number]
    }

    # subcircuit and ports
    if {$state eq "before"} {
        error "the netlist holds no .subckt $cell"
    }
    if {$state eq "inside"} {
        error ".subckt $cell has no .ends"
    }
    foreach port $ports {
        if {$port ni $found} {
            error "port $port is missing from .subckt $cell"
        }
    }
    if {$found ne [list {*}$ports]} {
        error "the ports of .subckt $cell are not in the interface order: $found"
    }

    # inputs that the decode sets or a gate drives
    dict for {name gate} $instances {
        set type [dict get $gate cell]
        foreach pin [lindex [dict get $gates $type logic] 0] {
            set net [dict get $gate pins $pin]
            if {$net ni $inputs && ![dict exists $driven $net]} {
                error "line [dict get $gate line]: $name reads $net, which neither the decode sets nor a gate drives"
            }
        }
    }

    return [dict create ports $found gates $instances drivers $driven \
        order [evaluation_order $instances $driven]]
}

proc maatilekit::core::evaluation_order {instances driven} {
    variable gates
    set order [list]
    set ready [dict create]
    set waiting [dict keys $instances]
    while {[llength $waiting] > 0} {
        set still [list]
        foreach name $waiting {
            set gate [dict get $instances $name]
            set blocked 0
            foreach pin [lindex [dict get $gates [dict get $gate cell] logic] 0] {
                set net [dict get $gate pins $pin]
                if {[dict exists $driven $net] && ![dict exists $ready $net]} {
                    set blocked 1
                }
            }
            if {$blocked} {
                lappend still $name
            } else {
                lappend order $name
                dict set ready [dict get $gate pins [dict get $gates [dict get $gate cell] output]] 1
            }
        }
        if {[llength $still] == [llength $waiting]} {
            error "gates [join [lsort $still] {, }] form a loop"
        }
        set waiting $still
    }
    return $order
}

# ------------------------------------------------------------------------------
# Evaluation
# ------------------------------------------------------------------------------

# levels of every gate output for one address and enable setting
proc maatilekit::core::levels {netlist address wlen colen} {
    variable gates
    variable supply_levels
    variable address_bits
    set levels [dict merge $supply_levels [dict create WLEN $wlen COLEN $colen]]
    for {set bit 0} {$bit < $address_bits} {incr bit} {
        dict set levels ADDR$bit [expr {($address >> $bit) & 1}]
    }
    foreach name [dict get $netlist order] {
        set gate [dict get $netlist gates $name]
        set kit [dict get $gates [dict get $gate cell]]
        set logic [dict get $kit logic]
        set values [list]
        foreach pin [lindex $logic 0] {
            lappend values [dict get $levels [dict get $gate pins $pin]]
        }
        dict set levels [dict get $gate pins [dict get $kit output]] \
            [expr {[apply $logic {*}$values] ? 1 : 0}]
    }
    return $levels
}

# Returns high (address to the raised word lines and column selects) and
# faults (every CSELBc that is not the complement of CSELc, and every level
# of CP0 other than the column-0 predecode of the address).
proc maatilekit::core::sweep {netlist wlen colen} {
    variable rows
    variable columns
    set high [dict create]
    set faults [list]
    for {set address 0} {$address < $rows * $columns} {incr address} {
        set levels [levels $netlist $address $wlen $colen]
        set raised [list]
        foreach net [concat [words WL $rows] [words CSEL $columns]] {
            if {[dict exists $levels $net] && [dict get $levels $net]} {
                lappend raised $net
            }
        }
        dict set high $address $raised
        for {set column 0} {$column < $columns} {incr column} {
            if {[dict exists $levels CSEL$column] && [dict exists $levels CSELB$column]
                    && [dict get $levels CSEL$column] == [dict get $levels CSELB$column]} {
                lappend faults "address $address with WLEN $wlen and COLEN $colen:\
                    CSELB$column equals CSEL$column"
            }
        }
        set predecode [expr {$address % $columns == 0}]
        if {[dict exists $levels CP0] && [dict get $levels CP0] != $predecode} {
            lappend faults "address $address with WLEN $wlen and COLEN $colen:\
                CP0 is [dict get $levels CP0], not $predecode"
        }
    }
    return [dict create high $high faults $faults]
}

proc maatilekit::core::decode {text {wlen 1} {colen 1}} {
    return [dict get [sweep [parse $text] $wlen $colen] high]
}

# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------

# decoded nets without a driver or on a gate other than the interface's, and
# gates whose supply pins are not on the rails
proc maatilekit::core::structure_faults {netlist} {
    variable rows
    variable columns
    variable supply_pins
    set faults [list]
    set decoded [concat [words PA 4] [words PB 4] CP0 [words CSEL $columns] \
        [words CSELB $columns] [words WL $rows]]
    foreach net $decoded {
        if {![dict exists $netlist drivers $net]} {
            lappend faults "no gate drives $net"
            continue
        }
        set name [dict get $netlist drivers $net]
        set type [dict get $netlist gates $name cell]
        set expected [driver_cell $net]
        if {$type ne $expected} {
            lappend faults "$net is driven by $name, a $type, not a $expected"
        }
    }
    foreach name [lsort -dictionary [dict keys [dict get $netlist gates]]] {
        set pins [dict get $netlist gates $name pins]
        foreach {pin rail} $supply_pins {
            if {[dict get $pins $pin] ne $rail} {
                lappend faults "$name pin $pin is on [dict get $pins $pin], not $rail"
            }
        }
    }
    return $faults
}

proc maatilekit::core::raised {nets prefix} {
    return [lsearch -all -inline -regexp $nets "^$prefix\\d+\$"]
}

# Every address must raise exactly its own word line and column select, and
# nothing may rise while WLEN and COLEN are low. CP0 is checked in both
# sweeps, because it must follow the address whatever the enables.
proc maatilekit::core::decode_faults {text} {
    variable rows
    variable columns
    set netlist [parse $text]
    set faults [structure_faults $netlist]

    set on [sweep $netlist 1 1]
    dict for {address nets} [dict get $on high] {
        set row [expr {$address / $columns}]
        set column [expr {$address % $columns}]
        foreach prefix {WL CSEL} expected [list WL$row CSEL$column] \
                what {"word line" "column select"} {
            set seen [raised $nets $prefix]
            if {$seen eq ""} {
                lappend faults "address $address raises no $what, not $expected"
            } elseif {$seen ne $expected} {
                lappend faults "address $address raises [join $seen { }], not $expected"
            }
        }
    }

    set off [sweep $netlist 0 0]
    dict for {address nets} [dict get $off high] {
        if {$nets ne ""} {
            lappend faults "address $address raises [join $nets { }] while WLEN and COLEN are low"
        }
    }
    return [concat $faults [dict get $on faults] [dict get $off faults]]
}
