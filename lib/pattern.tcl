# ------------------------------------------------------------------------------
# pattern.tcl   expected reads and rules of the macro's pattern bench
# ------------------------------------------------------------------------------

namespace eval maatilekit::pattern {
    variable length 32
}

# ------------------------------------------------------------------------------
# Follow the array through a list of cycles
# ------------------------------------------------------------------------------
# Each cycle is {write address data}, {read address} or {deselect address
# data}, the last an edge with CS low and WE high. The result holds the
# reads as {cycle address word}, the reads that count for a deselected edge
# and the reads that return the word DOUT already holds. The array starts
# undefined, so every word must be written before it is read. The column is
# the address modulo columns. A list that breaks a rule of the pattern is
# refused.

proc maatilekit::pattern::plan {cycles corners bits words columns} {
    variable length
    set full [expr {(1 << $bits) - 1}]
    if {[llength $cycles] != $length} {
        error "the pattern has [llength $cycles] cycles, not $length"
    }

    foreach entry $cycles {
        if {[lindex $entry 1] < 0 || [lindex $entry 1] >= $words} {
            error "address [lindex $entry 1] lies outside the $words words"
        }
    }

    # the array through the cycles
    set memory     [dict create]
    set reads      [list]
    set last_write [dict create]
    set polarities [dict create]
    set toggled    [dict create]
    set pending    [dict create]
    set rereads    [list]
    set number     0
    foreach entry $cycles {
        incr number
        lassign $entry operation address data
        switch -- $operation {
            write {
                dict set memory $address $data
                dict set last_write $address $number
            }
            deselect {
                if {$number == 1 || [lindex $cycles $number-2 0] ne "write"} {
                    error "the deselected edge of cycle $number does not follow a write"
                }
                set written [lindex $cycles $number-2 1]
                if {$written == $address} {
                    error "the deselected edge of cycle $number names the word just written"
                }
                foreach word [list $address $written] {
                    if {![dict exists $memory $word]} {
                        error "word $word of the deselected edge of cycle $number is not written before it"
                    }
                    if {$data == [dict get $memory $word]} {
                        error "the deselected edge of cycle $number carries the data that word $word holds"
                    }
                    dict set pending $word $number
                }
            }
            read {
                if {![dict exists $memory $address]} {
                    error "the read of cycle $number reads word $address before it is written"
                }
                set value [dict get $memory $address]
                lappend reads [list $number $address $value]
                if {$address in $corners} {
                    dict set polarities $address $value 1
                }
                if {[dict exists $pending $address]} {
                    lappend rereads $number
                    dict unset pending $address
                }

                # a neighbour written later with other data toggles that bit
                for {set index 0} {(1 << $index) < $words} {incr index} {
                    set neighbour [expr {$address ^ (1 << $index)}]
                    if {[dict exists $last_write $neighbour] && [dict exists $last_write $address]
                        && [dict get $last_write $neighbour] > [dict get $last_write $address]
                        && [dict get $memory $neighbour] != $value} {
                        dict set toggled $index 1
                    }
                }
            }
            default {
                error "cycle $number has an unknown operation $operation"
            }
        }
    }

    # rules of the pattern
    if {![llength $reads]} {
        error "the pattern reads nothing"
    }
    if {[dict size $pending]} {
        error "word [lindex [dict keys $pending] 0] of a deselected edge is not read after it"
    }
    for {set index 0} {(1 << $index) < $words} {incr index} {
        if {![dict exists $toggled $index]} {
            error "no read follows a write to a word that differs in ADDR$index alone"
        }
    }
    foreach address $corners {
        set values [expr {[dict exists $polarities $address]
                          ? [dict keys [dict get $polarities $address]] : {}}]
        if {[llength $values] != 2 || ([lindex $values 0] ^ [lindex $values 1]) != $full} {
            error "corner word $address is not read in both polarities"
        }
    }

    # every column read with both values in every bit
    for {set column 0} {$column < $columns} {incr column} {
        set ones  0
        set zeros 0
        foreach read $reads {
            if {[lindex $read 1] % $columns == $column} {
                set ones  [expr {$ones | [lindex $read 2]}]
                set zeros [expr {$zeros | ([lindex $read 2] ^ $full)}]
            }
        }
        if {$ones != $full || $zeros != $full} {
            error "column $column is not read with both values in every bit"
        }
    }

    # each read changes every DOUT bit or none
    set latch [expr {[lindex $reads 0 2] ^ $full}]
    set same  [list]
    foreach read $reads {
        lassign $read number address value
        if {$value == $latch} {
            lappend same $number
        } elseif {($value ^ $latch) != $full} {
            error "the read of cycle $number changes some DOUT bits but not all"
        }
        set latch $value
    }
    if {![llength $same]} {
        error "no read returns the word that DOUT already holds"
    }

    return [dict create reads $reads rereads $rereads same $same]
}

# ------------------------------------------------------------------------------
# Column selects that open a second column
# ------------------------------------------------------------------------------
# For every ordered pair of columns a and b, the list is run on a model of
# the array in which selecting column a also opens column b of the same
# row: a write to column a writes that word of column b as well, and a read
# of column a returns its word only where the word of column b agrees, and
# nothing sure where they differ. A pair counts as caught where some read
# returns a sure word that differs from the fault-free one. The result is
# the list of pairs {a b} that no read catches.

proc maatilekit::pattern::column_faults {cycles columns} {
    set missed [list]
    for {set first 0} {$first < $columns} {incr first} {
        for {set second 0} {$second < $columns} {incr second} {
            if {$first == $second} {
                continue
            }
            set good   [dict create]
            set faulty [dict create]
            set caught 0
            foreach entry $cycles {
                lassign $entry operation address data
                set partner [expr {$address - $address % $columns + $second}]
                set opened  [expr {$address % $columns == $first}]
                switch -- $operation {
                    write {
                        dict set good $address $data
                        dict set faulty $address $data
                        if {$opened} {
                            dict set faulty $partner $data
                        }
                    }
                    read {
                        set word [dict get $faulty $address]
                        if {$opened && (![dict exists $faulty $partner]
                                        || [dict get $faulty $partner] != $word)} {
                            continue
                        }
                        if {$word != [dict get $good $address]} {
                            set caught 1
                        }
                    }
                }
            }
            if {!$caught} {
                lappend missed [list $first $second]
            }
        }
    }
    return $missed
}
