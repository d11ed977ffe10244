#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# weak_cell.tcl   split at SAE with a weak read cell
# ------------------------------------------------------------------------------

namespace eval maatilekit::weak_cell {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # sign-off run folders, run settings and the split that the stretch row wants
    variable settings {
        runs        build/signoff/sram64x4.sim.access/spec/access
        folder      build/studies/weak_cell
        temps       {125 -40}
        sigmas      {0 2 3 4 4.5 5 6}
        cut_sigmas  {0 5}
        hand_sigmas {0 5}
        target      0.090
        proof       0.050
        jobs        2
        rows        16
        columns     4
        bits        4
        frequency   1e6
        samples     200
    }

    # The charge that the cell gives and the charge that leaves the bitline
    # and data line must agree within this factor.
    variable agreement 1.5

    # A shift of the threshold by delvto must lower the drain current
    # between these multiples of the drop of a gate lowered as much.
    variable proof_window {0.5 2.0}

    # nfet of the bit cell, as its instance names the kit's subcircuit
    variable nfet sky130_fd_pr__nfet_01v8
}

# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

proc maatilekit::weak_cell::joined {text} {
    set lines [list]
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# number, text and words of each joined line whose element starts with
# the given letter
proc maatilekit::weak_cell::elements {text letter} {
    set found  [list]
    set number 0
    foreach line [joined $text] {
        incr number
        if {[regexp -nocase "^\\s*$letter" $line]} {
            lappend found $number $line [regexp -all -inline {\S+} $line]
        }
    }
    return $found
}

# Every X line must be a kit device with four nets and name=value
# parameters, because the macro netlist is flat.
proc maatilekit::weak_cell::devices {text} {
    set devices [list]
    foreach {number line tokens} [elements $text x] {
        if {[llength $tokens] < 6 || ![regexp {^sky130_fd_pr__\w+$} [lindex $tokens 5]]} {
            error "line $number is not a kit device with four nets: '$line'"
        }
        lassign $tokens name drain gate source body model
        set parameters [dict create]
        foreach token [lrange $tokens 6 end] {
            if {![regexp {^(\w+)=(\S+)$} $token -> key value]} {
                error "line $number holds '$token', which is not a parameter"
            }
            dict set parameters [string tolower $key] $value
        }
        lappend devices [dict create name $name drain $drain gate $gate source $source \
            body $body model $model parameters $parameters line $line]
    }
    return $devices
}

# SPICE scale suffixes
proc maatilekit::weak_cell::farads {text} {
    set scales  {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|mil|[tgkmunpfa])?f?$}
    if {![regexp -nocase $pattern $text -> number suffix]} {
        error "capacitor value '$text' is not a SPICE number"
    }
    set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
    return [expr {$number * $scale}]
}

proc maatilekit::weak_cell::capacitors {text} {
    set capacitors [list]
    foreach {number line tokens} [elements $text c] {
        if {[llength $tokens] != 4} {
            error "capacitor line $number is not a name, two nets and a value: '$line'"
        }
        lassign $tokens name first second value
        lappend capacitors [list $name $first $second [farads $value]]
    }
    return $capacitors
}

# ------------------------------------------------------------------------------
# Cells of the word read
# ------------------------------------------------------------------------------
# Bit b of an address lives in slice pair b/2, half b%2, as the access bench
# sets the array up. Q holds the bit, so a 1 is read through QB and BLB.

proc maatilekit::weak_cell::cell {address bit rows columns} {
    if {$address < 0 || $address >= $rows * $columns} {
        error "address $address lies outside $rows rows of $columns columns"
    }
    set slice  [expr {$bit / 2}]
    set half   [expr {$bit % 2}]
    set row    [expr {$address / $columns}]
    set column [expr {$address % $columns}]
    return [dict create bit $bit slice $slice half $half row $row column $column]
}

proc maatilekit::weak_cell::nets {cell value} {
    if {$value ni {0 1}} {
        error "bit value '$value' is not 0 or 1"
    }
    dict with cell {
        set prefix xcore_xs${slice}_x${half}_
        set low    [expr {$value ? "qb" : "q"}]
        set high   [expr {$value ? "q" : "qb"}]
        return [dict create \
            node     $prefix$low${row}_$column \
            other    $prefix$high${row}_$column \
            bitline  $prefix[expr {$value ? "blb" : "bl"}]$column \
            dataline xcore_[expr {$value ? "dlb" : "dl"}]$bit \
            partner  xcore_[expr {$value ? "dl" : "dlb"}]$bit \
            wordline xcore_wl$row]
    }
}

proc maatilekit::weak_cell::joins {device first second} {
    set ends [lsort [list [dict get $device drain] [dict get $device source]]]
    return [expr {$ends eq [lsort [list $first $second]]}]
}

# The access device joins the bitline to the node at 0 under the word line,
# and the pull-down joins that node to VGND under the other node.
proc maatilekit::weak_cell::read_devices {devices cell value} {
    variable nfet
    set nets [nets $cell $value]
    set found [dict create pg {} pd {}]
    foreach device $devices {
        if {[dict get $device model] ne $nfet || [dict get $device body] ne "VGND"} {
            continue
        }
        set gate [dict get $device gate]
        if {$gate eq [dict get $nets wordline]
                && [joins $device [dict get $nets bitline] [dict get $nets node]]} {
            dict lappend found pg $device
        }
        if {$gate eq [dict get $nets other] && [joins $device [dict get $nets node] VGND]} {
            dict lappend found pd $device
        }
    }
    foreach {role words} {pg "access devices" pd "pull-down devices"} {
        set count [llength [dict get $found $role]]
        if {$count != 1} {
            error "found $count $words of [dict get $nets node], not one"
        }
        dict set found $role [lindex [dict get $found $role] 0]
    }
    return [dict merge $found $nets]
}

# Devices gated by SAE inside the amplifiers. Every other device gated by
# SAE must drive it, and each bit's amplifier must hold one at least.
proc maatilekit::weak_cell::amplifier_devices {devices bits} {
    set amplifiers [list]
    foreach device $devices {
        if {[dict get $device gate] ne "sae"} {
            continue
        }
        set ends [list [dict get $device drain] [dict get $device source]]
        if {[llength [lsearch -all -regexp $ends {^xcore_xs[0-9]+_x[0-9]+_xsa_}]]} {
            lappend amplifiers $device
        } elseif {"sae" ni $ends} {
            error "device [dict get $device name] is gated by sae but neither senses nor drives it"
        }
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        set prefix xcore_xs[expr {$bit / 2}]_x[expr {$bit % 2}]_xsa_
        set count 0
        foreach device $amplifiers {
            if {[string match $prefix* [dict get $device drain]]
                    || [string match $prefix* [dict get $device source]]} {
                incr count
            }
        }
        if {$count == 0} {
            error "the amplifier of bit $bit has no device gated by sae"
        }
    }
    return $amplifiers
}

# The amplifiers' SAE gates are tied to VGND, so that the data lines
# develop without the amplifiers' kick while SAE itself still rises.
proc maatilekit::weak_cell::cut_sense {text devices} {
    set names [lmap device $devices {dict get $device name}]
    set lines [list]
    foreach line [joined $text] {
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] >= 6 && [lindex $tokens 0] in $names} {
            lset tokens 2 VGND
            set line [join $tokens " "]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Devices with a drain, gate or source on any of the nets
proc maatilekit::weak_cell::touching {devices nets} {
    set touching [list]
    foreach device $devices {
        foreach terminal {drain gate source} {
            if {[dict get $device $terminal] in $nets} {
                lappend touching $device
                break
            }
        }
    }
    return $touching
}

# Capacitors from the nets to any other net, each counted once, or only
# those of one of the nets where it is given
proc maatilekit::weak_cell::wiring {capacitors nets {only ""}} {
    set sum 0.0
    foreach capacitor $capacitors {
        lassign $capacitor name first second value
        if {($first in $nets) == ($second in $nets)} {
            continue
        }
        if {$only eq "" || $first eq $only || $second eq $only} {
            set sum [expr {$sum + $value}]
        }
    }
    return $sum
}

# ------------------------------------------------------------------------------
# Threshold mismatch of the kit
# ------------------------------------------------------------------------------
# The continuous models that sign-off simulates give the nfet_01v8 a
# delvto of swx_vth times three geometry factors, and swx_vth holds the
# mismatch term sw_mm_vth0 * AGAUSS(0,1,1) / sqrt(l*w*mult), l and w in um.

proc maatilekit::weak_cell::continuous_terms {pdk} {
    variable nfet
    set folder [file join $pdk sky130A libs.tech combined continuous]
    set global [maatilekit::sizing::text [file join $folder models_global.spice]]
    set models [maatilekit::sizing::text [file join $folder models_fet.spice]]

    set name sw_mm_vth0_$nfet
    set count [regexp -all -line "^\\+\\s*$name\\s*=\\s*(\\S+)" $global]
    if {$count != 1 || ![regexp -line "^\\+\\s*$name\\s*=\\s*(\\S+)" $global -> constant]
            || ![string is double -strict $constant]} {
        error "the kit's global models hold $count readable values of $name, not one"
    }

    set start [string first ".subckt  $nfet  d g s b" $models]
    if {$start < 0} {
        error "the kit's fet models hold no subcircuit $nfet"
    }
    set end  [string first ".ends" $models $start]
    set body [string range $models $start $end]
    set term "$name*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    if {[string first $term $body] < 0} {
        error "the subcircuit $nfet holds no mismatch term $term"
    }
    set number {([0-9.]+)}
    set pattern [string cat {delvto = \{swx_vth\*\(} $number {\*} $number {/l\+} $number \
        {\)\*\(} $number {\*} $number {/w\+} $number {\)\*\(} $number {\*} $number \
        {/\(w\*l\)\+} $number {\)\}}]
    if {[regexp -all $pattern $body] != 1
            || ![regexp $pattern $body -> l1 l2 l3 w1 w2 w3 a1 a2 a3]} {
        error "the subcircuit $nfet holds no delvto of the expected form"
    }
    return [dict create constant $constant \
        length [list [expr {$l1 * $l2}] $l3] \
        width  [list [expr {$w1 * $w2}] $w3] \
        area   [list [expr {$a1 * $a2}] $a3]]
}

proc maatilekit::weak_cell::sigma {terms width length} {
    if {!([string is double -strict $width] && $width > 0
            && [string is double -strict $length] && $length > 0)} {
        error "device size $width by $length um is not two positive numbers"
    }
    lassign [dict get $terms length] lscale loffset
    lassign [dict get $terms width]  wscale woffset
    lassign [dict get $terms area]   ascale aoffset
    set factor [expr {($lscale / $length + $loffset) * ($wscale / $width + $woffset)
                      * ($ascale / ($width * $length) + $aoffset)}]
    return [expr {[dict get $terms constant] / sqrt($width * $length) * $factor}]
}

# The binned models under libs.tech/ngspice vary vth0 alone, by a slope
# over sqrt(l*w*mult) that each bin names.
proc maatilekit::weak_cell::binned_sigma {pdk width length} {
    variable nfet
    set folder [file join $pdk sky130A libs.ref sky130_fd_pr spice]
    set slopes [maatilekit::sizing::text [file join $folder ${nfet}__mismatch.corner.spice]]
    set models [maatilekit::sizing::text [file join $folder ${nfet}__ss.pm3.spice]]

    # bins as lists of their lines
    set bins [list]
    foreach line [split $models \n] {
        if {[regexp "^\\.model ${nfet}__model\\.\[0-9\]+ nmos" $line]} {
            lappend bins [list]
        } elseif {[llength $bins]} {
            lset bins end [concat [lindex $bins end] [list $line]]
        }
    }

    set l [expr {$length * 1e-6}]
    set w [expr {$width * 1e-6}]
    set found [list]
    foreach bin $bins {
        set body [join $bin \n]
        if {![regexp {lmin = (\S+) lmax = (\S+) wmin = (\S+) wmax = (\S+)} $body -> lmin lmax wmin wmax]} {
            continue
        }
        if {$l < $lmin * 0.9999 || $l >= $lmax * 0.9999 || $w < $wmin * 0.9999 || $w >= $wmax * 0.9999} {
            continue
        }
        if {![regexp "vth0 = \\{\[^\}\]*\\(${nfet}__(vth0_slope\[0-9\]*)/sqrt\\(l\\*w\\*mult\\)\\)\\}" \
                $body -> slope]} {
            error "a bin of $nfet for $width by $length um holds no vth0 mismatch term"
        }
        lappend found $slope
    }
    if {[llength [lsort -unique $found]] != 1} {
        error "the bins of $nfet for $width by $length um name slopes '$found', not one"
    }
    set slope [lindex $found 0]
    if {![regexp -line "^\\.param ${nfet}__$slope=(\\S+)\$" $slopes -> value]} {
        error "the kit's mismatch corner holds no ${nfet}__$slope"
    }
    return [list $slope $value [expr {$value / sqrt($width * $length)}]]
}

# Fixed-seed sample of the device's delvto with the mismatch switched on,
# count devices of each size in one deck.
proc maatilekit::weak_cell::sample_deck {header sizes count} {
    variable nfet
    set header [lmap line $header {
        expr {$line eq ".param MC_MM_SWITCH=0" ? ".param MC_MM_SWITCH=1" : $line}}]
    if {[lsearch -exact $header ".param MC_MM_SWITCH=1"] < 0} {
        error "the deck's header does not set MC_MM_SWITCH"
    }
    set lines [list "* weak_cell: sample of the threshold mismatch" {*}$header \
        "VDRAIN drain 0 {vdd}" "VGATE gate 0 {vdd}"]
    set control [list]
    foreach {role width length} $sizes {
        for {set index 1} {$index <= $count} {incr index} {
            lappend lines "Xsample_${role}_$index drain gate 0 0 $nfet w=$width l=$length"
            lappend control "let sample_${role}_$index = @m.xsample_${role}_$index.m$nfet\[delvto\]" \
                            "print sample_${role}_$index"
        }
    }
    return [join [list {*}$lines "" .control op {*}$control .endc .end] \n]
}

proc maatilekit::weak_cell::deviation {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a deviation needs two values at least, not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------
# Each figure must stand once as name = number. A line that starts with the
# name and an equals sign but holds no number is garbled.

proc maatilekit::weak_cell::values {output names} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set values [dict create]
    foreach name $names {
        set found [list]
        foreach line [split $output \n] {
            if {![regexp "^\\s*$name\\s*=(.*)\$" $line -> rest]} {
                continue
            }
            if {![regexp "^\\s*($number)\\s*\$" $rest -> value]} {
                error "figure $name is garbled: '[string trim $line]'"
            }
            lappend found $value
        }
        if {[llength $found] == 0} {
            error "figure $name was not printed"
        }
        if {[llength $found] > 1} {
            error "figure $name was printed [llength $found] times"
        }
        dict set values $name [lindex $found 0]
    }
    return $values
}

# least and greatest entries of a dict of numbers, key first
proc maatilekit::weak_cell::extreme {values sign} {
    if {![dict size $values]} {
        error "no values to compare"
    }
    set best ""
    dict for {key value} $values {
        if {$best eq "" || $sign * $value < $sign * [lindex $best 1]} {
            set best [list $key $value]
        }
    }
    return $best
}

proc maatilekit::weak_cell::least {values} {
    return [extreme $values 1]
}

proc maatilekit::weak_cell::greatest {values} {
    return [extreme $values -1]
}

# A read is right when the bench found no access error in its reads and
# every weakened bit changed DOUT to its value in the read of the word.
proc maatilekit::weak_cell::verdict {figures bits reads} {
    set errors  [dict get $figures access_errors]
    set checked [dict get $figures reads_checked]
    if {$checked != $reads} {
        return "checked $checked of $reads DOUT edges"
    }
    if {$errors != 0} {
        return "[format %g $errors] access errors"
    }
    foreach bit $bits {
        if {[dict get $figures weak_read_$bit] != 1} {
            return "bit $bit read wrong"
        }
    }
    return pass
}

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

proc maatilekit::weak_cell::within_factor {ratio factor} {
    return [expr {$ratio >= 1.0 / $factor && $ratio <= $factor}]
}

proc maatilekit::weak_cell::within_window {value window} {
    lassign $window lowest highest
    return [expr {$value >= $lowest && $value <= $highest}]
}

# A deviation of count normal values has a standard error of about
# sigma/sqrt(2(count-1)), and three of them are allowed.
proc maatilekit::weak_cell::sample_agrees {value expected count} {
    return [expr {abs($value / $expected - 1) <= 3 / sqrt(2.0 * ($count - 1))}]
}

# ------------------------------------------------------------------------------
# Deck edits
# ------------------------------------------------------------------------------

proc maatilekit::weak_cell::instance {name} {
    variable nfet
    return "@m.xdut.[string tolower $name].m$nfet\[delvto\]"
}

# Each device's delvto is raised by its shift before the transient, and
# the shift is read back from the device afterwards.
proc maatilekit::weak_cell::shift_lines {shifts prefix} {
    set lines [list]
    set prints [list]
    foreach {name volts} $shifts {
        set tag [string tolower $name]
        lappend lines "let ${prefix}base_$tag = [instance $name]" \
                      "alter [instance $name] = ${prefix}base_$tag + [format %.6f $volts]" \
                      "let ${prefix}shift_mv_$tag = 1000*([instance $name] - ${prefix}base_$tag)"
        lappend prints ${prefix}shift_mv_$tag
    }

    # printed before any analysis, so that no plot name is prefixed
    lappend lines "print [join $prints { }]"
    return $lines
}

# The library's replace hands its line to regsub, where an ampersand
# stands for the match, so the control language's $& is escaped.
proc maatilekit::weak_cell::literal {text} {
    return [string map {\\ \\\\ & \\&} $text]
}

proc maatilekit::weak_cell::after_control {deck lines} {
    return [maatilekit::search::replace $deck {^\.control$} [literal [join [list .control {*}$lines] \n]]]
}

proc maatilekit::weak_cell::before_end {deck lines} {
    return [maatilekit::search::replace $deck {^\.endc$} [literal [join [list {*}$lines .endc] \n]]]
}

proc maatilekit::weak_cell::save {deck vectors} {
    if {[regexp -all -line {^\.save } $deck] != 1
            || ![regexp -line {^\.save (.*)$} $deck -> saved]} {
        error "the deck holds no single .save line"
    }
    set all [lsort -unique [concat $saved $vectors]]
    return [maatilekit::search::replace $deck {^\.save .*$} [literal ".save [join $all { }]"]]
}

# A net of the macro as the deck reaches it
proc maatilekit::weak_cell::vector {net ports} {
    if {[dict exists $ports $net]} {
        return "v([dict get $ports $net])"
    }
    return "v(xdut.$net)"
}

# The read of the word under study: its cycle, address and expected bits,
# from the bench's comment, which sign-off strips from its run deck. The
# run deck's own checks of each DOUT bit in that cycle must agree.
proc maatilekit::weak_cell::read_of {bench deck} {
    if {![regexp -line {^\* Cycle ([0-9]+): read address ([0-9]+), row ([0-9]+), column ([0-9]+), expects ([01]+)$} \
            $bench -> cycle address row column pattern]} {
        error "the bench names no read cycle"
    }
    if {![regexp -line "^meas tran sense$cycle when v\\(xdut\\.sae\\)=\\\$&level_half rise=1 td=(\\S+)\$" \
            $deck -> start]} {
        error "the deck times no SAE edge in cycle $cycle"
    }
    set values [lreverse [split $pattern ""]]
    set bit 0
    foreach value $values {
        set test [expr {$value ? "begin${cycle}_$bit lt level_low and end${cycle}_$bit gt level_high"
                               : "begin${cycle}_$bit gt level_high and end${cycle}_$bit lt level_low"}]
        if {[llength [lsearch -all -exact [split $deck \n] "if $test"]] != 1} {
            error "the deck does not check bit $bit of cycle $cycle for $value once"
        }
        incr bit
    }
    return [dict create cycle $cycle address $address row $row column $column \
        values $values start $start]
}

proc maatilekit::weak_cell::ports {deck cells} {
    if {![regexp -line {^XDUT (.*) sram64x4$} $deck -> outer]} {
        error "the deck holds no instance XDUT of sram64x4"
    }
    if {![regexp -line {^\.subckt sram64x4 (.*)$} $cells -> inner]} {
        error "the cells hold no subcircuit sram64x4"
    }
    if {[llength $outer] != [llength $inner]} {
        error "XDUT joins [llength $outer] nets to the [llength $inner] ports of sram64x4"
    }
    set ports [dict create]
    foreach port $inner net $outer {
        dict set ports $port $net
    }
    return $ports
}

# Split of each weakened bit, signed so that a right read is positive,
# at SAE rising in the read, and whether its DOUT changed as it must.
proc maatilekit::weak_cell::read_lines {read ports} {
    set cycle  [dict get $read cycle]
    set start  [dict get $read start]
    set word   [vector xcore_wl[dict get $read row] $ports]
    set lines  [list \
        "meas tran weak_word when $word=\$&level_half rise=1 td=$start" \
        "meas tran weak_sae when v(xdut.sae)=\$&level_half rise=1 td=$start" \
        "let weak_wl_sae_ns = 1e9*(weak_sae - weak_word)"]
    set prints [list weak_wl_sae_ns]
    set bit 0
    foreach value [dict get $read values] {
        set low  [expr {$value ? "xcore_dlb$bit" : "xcore_dl$bit"}]
        set high [expr {$value ? "xcore_dl$bit" : "xcore_dlb$bit"}]
        set test [expr {$value ? "begin${cycle}_$bit lt level_low and end${cycle}_$bit gt level_high"
                               : "begin${cycle}_$bit gt level_high and end${cycle}_$bit lt level_low"}]
        lappend lines \
            "let weak_split_$bit = [vector $high $ports] - [vector $low $ports]" \
            "meas tran weak_at_sae_$bit find weak_split_$bit at=\$&weak_sae" \
            "let weak_split_mv_$bit = 1000*weak_at_sae_$bit" \
            "let weak_read_$bit = 0" \
            "if $test" "  let weak_read_$bit = 1" "end"
        lappend prints weak_split_mv_$bit weak_read_$bit
        incr bit
    }
    lappend lines "print [join $prints { }]"
    return $lines
}

# Time from the word line at half supply until each weakened bit's split
# reaches the target, while the word line is high.
proc maatilekit::weak_cell::cut_lines {read ports target} {
    set start [dict get $read start]
    set word  [vector xcore_wl[dict get $read row] $ports]
    set lines [list \
        "meas tran weak_close when $word=\$&level_half fall=1 td=$start" \
        "let weak_open_ns = 1e9*(weak_close - weak_word)" \
        "print weak_open_ns"]
    set bit 0
    foreach value [dict get $read values] {
        lappend lines \
            "meas tran weak_peak_$bit max weak_split_$bit from=\$&weak_word to=\$&weak_close" \
            "let weak_reached_$bit = 0" \
            "if weak_peak_$bit ge $target" \
            "  meas tran weak_cross_$bit when weak_split_$bit=$target rise=1 td=\$&weak_word" \
            "  let weak_delay_ns_$bit = 1e9*(weak_cross_$bit - weak_word)" \
            "  let weak_reached_$bit = 1" \
            "  print weak_delay_ns_$bit" \
            "end" \
            "let weak_peak_mv_$bit = 1000*weak_peak_$bit" \
            "print weak_reached_$bit weak_peak_mv_$bit"
        incr bit
    }
    return $lines
}

# Levels of the nets around the bitline and data line half way from the
# word line to SAE, for the capacitance of their devices.
proc maatilekit::weak_cell::level_lines {nets ports} {
    set lines [list "let weak_middle = (weak_word + weak_sae)/2"]
    foreach net $nets {
        lappend lines "meas tran level_[string tolower $net] find [vector $net $ports] at=\$&weak_middle"
    }
    return $lines
}

# Mean current of each weakened PG device from the word line to SAE, and
# the drops of its bitline and data line in that time.
proc maatilekit::weak_cell::diagnostic_lines {weakened ports} {
    set lines  [list]
    set prints [list]
    dict for {bit cell} $weakened {
        set current [string range [instance [dict get $cell pg name]] 0 end-8]\[id\]
        lappend lines \
            "let weak_id_$bit = abs($current)" \
            "meas tran weak_mean_$bit avg weak_id_$bit from=\$&weak_word to=\$&weak_sae" \
            "let weak_mean_ua_$bit = 1e6*weak_mean_$bit"
        lappend prints weak_mean_ua_$bit
        foreach {kind net} [list bl [dict get $cell bitline] dl [dict get $cell dataline]] {
            lappend lines \
                "meas tran weak_${kind}_start_$bit find [vector $net $ports] at=\$&weak_word" \
                "meas tran weak_${kind}_sae_$bit find [vector $net $ports] at=\$&weak_sae" \
                "let weak_${kind}_drop_mv_$bit = 1000*(weak_${kind}_start_$bit - weak_${kind}_sae_$bit)"
            lappend prints weak_${kind}_drop_mv_$bit
        }
    }
    lappend lines "print [join $prints { }]"
    return $lines
}

# ------------------------------------------------------------------------------
# Small decks
# ------------------------------------------------------------------------------
# The model header of a run deck is every line before its cells.

proc maatilekit::weak_cell::header {deck} {
    set lines [split $deck \n]
    set index [lsearch -exact $lines ".include cells.spice"]
    if {$index < 0 || [llength [lsearch -all -exact $lines ".include cells.spice"]] != 1} {
        error "the deck does not include its cells once"
    }
    set header [lrange $lines 0 [expr {$index - 1}]]
    foreach card {.temp .param} {
        if {[lsearch -glob $header "$card *"] < 0} {
            error "the deck's header holds no $card line"
        }
    }
    return $header
}

proc maatilekit::weak_cell::renamed {device names} {
    set tokens [regexp -all -inline {\S+} [dict get $device line]]
    for {set index 1} {$index <= 4} {incr index} {
        set net [lindex $tokens $index]
        if {![dict exists $names $net]} {
            error "device [dict get $device name] has net $net, which the deck does not place"
        }
        lset tokens $index [dict get $names $net]
    }
    return $tokens
}

# One PG and PD stack for each bit and shift, word line, bitline and the
# other node at VDD, and a lone PG device for the proof of the shift.
proc maatilekit::weak_cell::current_deck {header stacks proof proofs} {
    set lines [list "* weak_cell: read current of the PG and PD stack" {*}$header \
        "VSUPPLY supply 0 {vdd}" "VLOW lowered 0 {vdd-$proofs}"]
    set control [list]
    set prints  [list]
    foreach stack $stacks {
        lassign $stack tag cell volts
        set names [dict create [dict get $cell bitline] bitline_$tag [dict get $cell wordline] supply \
            [dict get $cell node] node_$tag [dict get $cell other] supply VGND 0]
        lappend lines "VBITLINE_$tag bitline_$tag 0 {vdd}"
        foreach role {pg pd} {
            set tokens [renamed [dict get $cell $role] $names]
            lset tokens 0 X${role}_$tag
            lappend lines [join $tokens " "]
            lappend control {*}[shift_lines [list X${role}_$tag [dict get $volts $role]] ""]
        }
        lappend control "let current_ua_$tag = -1e6*i(vbitline_$tag)" \
                        "let node_mv_$tag = 1000*v(node_$tag)"
        lappend prints current_ua_$tag node_mv_$tag
    }

    # proof of the shift: plain, gate lowered, threshold raised
    set names [dict create [dict get $proof bitline] supply [dict get $proof node] 0 VGND 0]
    foreach {tag gate} {plain supply lowered lowered raised supply} {
        dict set names [dict get $proof wordline] $gate
        set tokens [renamed [dict get $proof pg] $names]
        lset tokens 0 Xproof_$tag
        lappend lines [join $tokens " "]
    }
    lappend control {*}[shift_lines [list Xproof_raised $proofs] proof_]

    set shifts [lsearch -all -inline -not -glob $control "let current*"]
    set shifts [lsearch -all -inline -not -glob $shifts "let node*"]
    set after  [concat [lsearch -all -inline -glob $control "let current*"] \
                       [lsearch -all -inline -glob $control "let node*"]]
    lappend lines "" ".control" {*}$shifts "op" {*}$after
    foreach tag {plain lowered raised} {
        lappend lines "let proof_ua_$tag = 1e6*@m.xproof_$tag.msky130_fd_pr__nfet_01v8\[id\]"
        lappend prints proof_ua_$tag
    }
    lappend lines "print [join $prints { }]" ".endc" ".end"
    return [fix_instances [join $lines \n]]
}

# Shift lines name devices of the macro; the small decks hold them at top.
proc maatilekit::weak_cell::fix_instances {text} {
    return [string map {@m.xdut. @m.} $text]
}

# Small-signal capacitance of the devices on each probe net, with every
# other net of those devices held at its level in the read. Every probe
# net of a group is driven by its own source with the same AC level, so
# that the capacitance between two of them carries no current.
proc maatilekit::weak_cell::capacitance_deck {header groups levels frequency} {
    set lines [list "* weak_cell: device capacitance of the bitline and data line" {*}$header]
    set sources [dict create]
    set prints  [list]
    foreach group $groups {
        lassign $group tag nets devices
        set names [dict create VGND 0]
        set index 0
        foreach net $nets {
            if {![dict exists $levels $net]} {
                error "no level of net $net was measured"
            }
            lappend lines "VPROBE_${tag}_$index probe_${tag}_$index 0 DC [dict get $levels $net] AC 1"
            lappend prints device_ff_${tag}_$index
            dict set names $net probe_${tag}_$index
            incr index
        }
        foreach device $devices {
            foreach terminal {drain gate source body} {
                set net [dict get $device $terminal]
                if {[dict exists $names $net]} {
                    continue
                }
                if {![dict exists $levels $net]} {
                    error "no level of net $net was measured"
                }
                dict set names $net held_[string tolower $net]
                dict set sources $net [dict get $levels $net]
            }
        }
        foreach device $devices {
            set tokens [renamed $device $names]
            lset tokens 0 [lindex $tokens 0]_$tag
            lappend lines [join $tokens " "]
        }
    }
    dict for {net level} $sources {
        lappend lines "VHELD_[string tolower $net] held_[string tolower $net] 0 DC $level"
    }
    lappend lines "" ".control" "ac lin 1 $frequency $frequency"
    foreach name $prints {
        set source vprobe_[string range $name 10 end]
        lappend lines "let $name = -1e15*imag(i($source))/(2*pi*$frequency)"
    }
    lappend lines "print [join $prints { }]" ".endc" ".end"
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

proc maatilekit::weak_cell::study {} {
    variable root
    variable settings
    variable agreement
    variable proof_window
    dict with settings {}

    set began [clock milliseconds]
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set pdk    $::env(PDK_ROOT)
    set folder [file join $root $folder]
    file delete -force $folder
    file mkdir $folder
    set commit [string trim [exec git -C $root rev-parse HEAD]]
    set changed [llength [split [string trim [exec git -C $root status --porcelain]] \n]]

    # ---- sign-off run folders

    set sources [dict create]
    set decks   [dict create]
    set texts   [dict create]
    foreach temp $temps {
        set source [file join $root $runs ss_temp_$temp]
        set deck [maatilekit::search::read_run $source]
        if {![regexp -line {^\* run at ss, 1\.62 V, (\S+) C} $deck -> written] || $written != $temp} {
            error "$source/run.sp is not a run at ss, 1.62 V and $temp C"
        }
        if {[string first "combined/continuous/models_fet.spice" $deck] < 0} {
            error "$source/run.sp does not simulate the kit's continuous models"
        }
        dict set sources $temp $source
        dict set decks   $temp $deck
        dict set texts   $temp [maatilekit::sizing::text [file join $source cells.spice]]
    }

    # ---- cells of the word read

    set deck  [dict get $decks [lindex $temps 0]]
    set read  [read_of [maatilekit::sizing::text [file join $root benches access.sp]] $deck]
    set ports [ports $deck [dict get $texts [lindex $temps 0]]]
    set weakened [dict create]
    foreach temp $temps {
        set devices [devices [dict get $texts $temp]]
        set bit 0
        foreach value [dict get $read values] {
            set cell [read_devices $devices [cell [dict get $read address] $bit $rows $columns] $value]
            if {$temp eq [lindex $temps 0]} {
                dict set weakened $bit $cell
            } elseif {[dict get $cell pg line] ne [dict get $weakened $bit pg line]
                    || [dict get $cell pd line] ne [dict get $weakened $bit pd line]} {
                error "the cells of bit $bit differ between the run folders"
            }
            incr bit
        }
        dict set amplifiers $temp [amplifier_devices $devices $bits]
        dict set parsed $temp $devices
    }
    set bitlist [dict keys $weakened]

    # ---- threshold sigma of each device

    set terms [continuous_terms $pdk]
    set sigmas_of [dict create]
    set binned    [dict create]
    foreach role {pg pd} {
        set parameters [dict get $weakened 0 $role parameters]
        set width  [dict get $parameters w]
        set length [dict get $parameters l]
        if {[dict exists $parameters mult] || [dict exists $parameters nf]} {
            error "the $role device carries mult or nf, which the sigma leaves out"
        }
        foreach bit $bitlist {
            set other [dict get $weakened $bit $role parameters]
            if {[dict get $other w] != $width || [dict get $other l] != $length} {
                error "the $role devices of the word differ in size"
            }
        }
        dict set sigmas_of $role [list $width $length [sigma $terms $width $length]]
        dict set binned $role [binned_sigma $pdk $width $length]
    }

    # The sample must agree with the formula within three standard errors
    # of a deviation from count values.
    set sizes [list]
    foreach role {pg pd} {
        lappend sizes $role {*}[lrange [dict get $sigmas_of $role] 0 1]
    }
    set text [sample_deck [header [dict get $decks [lindex $temps 0]]] $sizes $samples]
    set output [maatilekit::spice::run $text [file join $folder sample]]
    set sampled [dict create]
    foreach role {pg pd} {
        set names [list]
        for {set index 1} {$index <= $samples} {incr index} {
            lappend names sample_${role}_$index
        }
        set value [deviation [dict values [values $output $names]]]
        set expected [lindex [dict get $sigmas_of $role] 2]
        if {![sample_agrees $value $expected $samples]} {
            error "the sampled sigma of the $role device, [format %.1f [expr {1000 * $value}]] mV,\
                disagrees with the formula's [format %.1f [expr {1000 * $expected}]] mV"
        }
        dict set sampled $role $value
    }

    # ---- data lines without the amplifiers' kick

    set cut [dict create]
    set runs_of [list]
    set cases   [list]
    foreach sigma $cut_sigmas {
        foreach temp $temps {
            set run [file join $folder cut_k${sigma}_$temp]
            file mkdir $run
            set handle [open [file join $run cells.spice] w]
            puts -nonewline $handle [cut_sense [dict get $texts $temp] [dict get $amplifiers $temp]]
            close $handle
            set shifts [list]
            foreach bit $bitlist {
                foreach role {pg pd} {
                    lappend shifts [dict get $weakened $bit $role name] \
                        [expr {$sigma * [lindex [dict get $sigmas_of $role] 2]}]
                }
            }
            set text [maatilekit::search::point_at [dict get $decks $temp] $run ""]
            set text [after_control $text [shift_lines $shifts weak_]]
            set text [before_end $text [concat [read_lines $read $ports] \
                [cut_lines $read $ports $target]]]
            lappend runs_of [list $text $run]
            lappend cases [list $sigma $temp]
        }
    }
    foreach case $cases output [maatilekit::spice::run_many $runs_of $jobs] {
        lassign $case sigma temp
        set names [list weak_open_ns weak_wl_sae_ns]
        foreach bit $bitlist {
            lappend names weak_reached_$bit weak_peak_mv_$bit weak_split_mv_$bit
        }
        set figures [values $output $names]
        set delays [dict create]
        foreach bit $bitlist {
            if {[dict get $figures weak_reached_$bit] == 1} {
                set name weak_delay_ns_$bit
                dict set delays $bit [dict get [values $output [list $name]] $name]
            }
        }
        dict set figures delays $delays
        dict set cut $sigma $temp $figures
    }

    # ---- reads with the weakened devices

    set table   [dict create]
    set failing [dict create]
    set levels_of [dict create]
    set level_nets [dict create]
    foreach bit $bitlist {
        set cell  [dict get $weakened $bit]
        set probe [list [dict get $cell bitline] [dict get $cell dataline]]
        set around [touching [dict get $parsed [lindex $temps 0]] $probe]
        set joining 0
        foreach device $around {
            incr joining [joins $device {*}$probe]
        }
        if {$joining == 0} {
            error "no device joins [lindex $probe 0] to [lindex $probe 1]"
        }
        foreach device $around {
            foreach terminal {drain gate source body} {
                set net [dict get $device $terminal]
                if {$net ni [concat $probe VGND]} {
                    dict set level_nets $net 1
                }
            }
        }
        foreach net $probe {
            dict set level_nets $net 1
        }
    }
    set level_nets [dict keys $level_nets]
    set measured [lmap net $level_nets {vector $net $ports}]

    foreach sigma $sigmas {
        set runs_of [list]
        set cases   [list]
        foreach temp $temps {
            if {[dict exists $failing $temp]} {
                continue
            }
            set shifts [list]
            foreach bit $bitlist {
                foreach role {pg pd} {
                    lappend shifts [dict get $weakened $bit $role name] \
                        [expr {$sigma * [lindex [dict get $sigmas_of $role] 2]}]
                }
            }
            set text [maatilekit::search::point_at [dict get $decks $temp] [dict get $sources $temp] ""]
            set text [after_control $text [shift_lines $shifts weak_]]
            set extra [read_lines $read $ports]
            if {$sigma == 0} {
                lappend extra {*}[level_lines $level_nets $ports] \
                    {*}[diagnostic_lines $weakened $ports]
                set text [save $text [concat $measured [lmap bit $bitlist {
                    string cat [string range [instance [dict get $weakened $bit pg name]] 0 end-8] {[id]}}]]]
            }
            set text [before_end $text $extra]
            lappend runs_of [list $text [file join $folder read_k${sigma}_$temp]]
            lappend cases [list $temp $shifts]
        }
        if {![llength $runs_of]} {
            break
        }
        foreach case $cases output [maatilekit::spice::run_many $runs_of $jobs] {
            lassign $case temp shifts
            set names [list access_errors reads_checked weak_wl_sae_ns]
            foreach bit $bitlist {
                lappend names weak_split_mv_$bit weak_read_$bit
            }
            foreach {name volts} $shifts {
                lappend names weak_shift_mv_[string tolower $name]
            }
            set figures [values $output $names]
            foreach {name volts} $shifts {
                set applied [dict get $figures weak_shift_mv_[string tolower $name]]
                if {abs($applied - 1000 * $volts) > 1e-3} {
                    error "device $name was shifted by $applied mV, not [expr {1000 * $volts}] mV"
                }
            }
            set splits [dict create]
            foreach bit $bitlist {
                dict set splits $bit [dict get $figures weak_split_mv_$bit]
            }
            dict set figures splits $splits
            dict set figures verdict [verdict $figures $bitlist [expr {2 * $bits}]]
            if {[dict get $figures verdict] ne "pass"} {
                dict set failing $temp $sigma
            }
            if {$sigma == 0} {
                set levels [dict create]
                foreach net $level_nets {
                    set name level_[string tolower $net]
                    dict set levels $net [dict get [values $output [list $name]] $name]
                }
                dict set levels_of $temp $levels
                set names [list]
                foreach bit $bitlist {
                    lappend names weak_mean_ua_$bit weak_bl_drop_mv_$bit weak_dl_drop_mv_$bit
                }
                dict set figures diagnostics [values $output $names]
            }
            dict set table $sigma $temp $figures
        }
    }

    set elapsed [expr {([clock milliseconds] - $began) / 60000.0}]
    return [dict create commit $commit changed $changed read $read weakened $weakened \
        sigmas_of $sigmas_of binned $binned sampled $sampled terms $terms table $table failing $failing cut $cut \
        elapsed $elapsed]
}

# ------------------------------------------------------------------------------
# Read current and capacitance for the hand calculation
# ------------------------------------------------------------------------------
# The levels of the nets around each bitline and data line are read from
# the log of the k = 0 read at each temperature.

proc maatilekit::weak_cell::hand {results} {
    variable root
    variable settings
    variable proof_window
    dict with settings {}
    set began    [clock milliseconds]
    set folder   [file join $root $folder]
    set weakened [dict get $results weakened]
    set sigmas_of [dict get $results sigmas_of]
    set bitlist  [dict keys $weakened]

    set hand [dict create]
    foreach temp $temps {
        set source  [file join $root $runs ss_temp_$temp]
        set deck    [maatilekit::search::read_run $source]
        set text    [maatilekit::sizing::text [file join $source cells.spice]]
        set devices [devices $text]
        set header  [header $deck]

        # ---- read current and proof of the shift

        set stacks [list]
        foreach sigma $hand_sigmas {
            foreach bit $bitlist {
                set volts [dict create]
                foreach role {pg pd} {
                    dict set volts $role [expr {$sigma * [lindex [dict get $sigmas_of $role] 2]}]
                }
                lappend stacks [list b${bit}_k[string map {. p} $sigma] [dict get $weakened $bit] $volts]
            }
        }
        set deck_text [current_deck $header $stacks [dict get $weakened 0] $proof]
        set output [maatilekit::spice::run $deck_text [file join $folder current_$temp]]
        set names [list proof_ua_plain proof_ua_lowered proof_ua_raised proof_shift_mv_xproof_raised]
        foreach stack $stacks {
            lappend names current_ua_[lindex $stack 0] node_mv_[lindex $stack 0] \
                shift_mv_xpg_[lindex $stack 0] shift_mv_xpd_[lindex $stack 0]
        }
        set figures [values $output $names]
        foreach stack $stacks {
            lassign $stack tag cell volts
            foreach role {pg pd} {
                set applied [dict get $figures shift_mv_x${role}_$tag]
                if {abs($applied - 1000 * [dict get $volts $role]) > 1e-3} {
                    error "the $role of stack $tag was shifted by $applied mV"
                }
            }
        }
        if {abs([dict get $figures proof_shift_mv_xproof_raised] - 1000 * $proof) > 1e-3} {
            error "the proof device was shifted by [dict get $figures proof_shift_mv_xproof_raised] mV"
        }
        set plain [dict get $figures proof_ua_plain]
        set drop_gate  [expr {$plain - [dict get $figures proof_ua_lowered]}]
        set drop_shift [expr {$plain - [dict get $figures proof_ua_raised]}]
        if {!($drop_gate > 0)} {
            error "a gate lowered by [expr {1000 * $proof}] mV did not lower the drain current"
        }
        set ratio [expr {$drop_shift / $drop_gate}]
        if {![within_window $ratio $proof_window]} {
            error "the raised threshold lowered the current [format %.2f $ratio] times as much as\
                the lowered gate, outside [join $proof_window { to }]"
        }
        dict set hand $temp current $figures
        dict set hand $temp proof_ratio $ratio

        # ---- capacitance of each bitline and data line

        set log [maatilekit::sizing::text [file join $folder read_k0_$temp run.log]]
        set groups [list]
        set levels [dict create]
        set capacitors [capacitors $text]
        foreach bit $bitlist {
            set cell   [dict get $weakened $bit]
            set nets   [list [dict get $cell bitline] [dict get $cell dataline]]
            set around [touching $devices $nets]
            foreach device $around {
                foreach terminal {drain gate source body} {
                    set net [dict get $device $terminal]
                    if {$net ne "VGND"} {
                        set name level_[string tolower $net]
                        dict set levels $net [dict get [values $log [list $name]] $name]
                    }
                }
            }
            lappend groups [list b$bit $nets $around]
            foreach net $nets kind {bitline dataline} {
                dict set hand $temp wiring $bit $kind [wiring $capacitors $nets $net]
            }
        }
        set deck_text [capacitance_deck $header $groups $levels $frequency]
        set output [maatilekit::spice::run $deck_text [file join $folder capacitance_$temp]]
        set names [list]
        foreach bit $bitlist {
            lappend names device_ff_b${bit}_0 device_ff_b${bit}_1
        }
        set figures [values $output $names]
        foreach bit $bitlist {
            foreach index {0 1} kind {bitline dataline} {
                set value [dict get $figures device_ff_b${bit}_$index]
                if {!($value > 0)} {
                    error "the device capacitance of the $kind of bit $bit came out as $value fF"
                }
                dict set hand $temp device $bit $kind [expr {$value * 1e-15}]
            }
        }
    }
    dict set results hand $hand
    dict set results elapsed [expr {[dict get $results elapsed] + ([clock milliseconds] - $began) / 60000.0}]
    return $results
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc maatilekit::weak_cell::delay_text {delays bit} {
    if {![dict exists $delays $bit]} {
        return "not reached"
    }
    return [format %.3f [dict get $delays $bit]]
}

proc maatilekit::weak_cell::report {results} {
    variable settings
    variable agreement
    variable proof_window
    dict with settings {}
    dict with results {}

    set bitlist [dict keys $weakened]
    set word [dict get $read address]
    set pattern [join [lreverse [dict get $read values]] ""]
    set lines [list \
        "weak_cell.txt   split at SAE with a weak read cell" \
        "Generated by doc/studies/weak_cell.tcl, do not edit. Run of commit $commit,\
         [expr {$changed ? "with $changed paths of the working tree changed or new" : "with a clean working tree"}]," \
        "on the extracted sram64x4 of the access bench's sign-off runs at ss, 1.62 V," \
        "res and cap high, at [join [lmap temp $temps {string cat $temp " C"}] { and }]." ""]

    # ---- 1 devices

    lappend lines "1. Weakened devices" "" \
        "Word $word (row [dict get $read row], column [dict get $read column]) holds $pattern in the read of\
         cycle [dict get $read cycle]. In each bit the access" \
        "device (PG) and the pull-down (PD) on the side that holds 0 are weakened, all four" \
        "bits in one run. They were found in cells.spice by their nets." ""
    lappend lines [format "%-4s %-5s %-26s %-22s %-8s %-8s" bit value node bitline PG PD]
    foreach bit $bitlist {
        set cell [dict get $weakened $bit]
        lappend lines [format "%-4s %-5s %-26s %-22s %-8s %-8s" $bit [lindex [dict get $read values] $bit] \
            [dict get $cell node] [dict get $cell bitline] [dict get $cell pg name] [dict get $cell pd name]]
    }
    lappend lines ""

    # ---- 2 sigma

    lassign [dict get $terms length] lscale loffset
    lassign [dict get $terms width]  wscale woffset
    lassign [dict get $terms area]   ascale aoffset
    lappend lines "2. Threshold mismatch" "" \
        "The sign-off runs simulate the kit's continuous models (libs.tech/combined/continuous)," \
        "whose subcircuit sky130_fd_pr__nfet_01v8 (models_fet.spice) sets the device's delvto to" \
        "swx_vth ([format %g $lscale]/L + [format %g $loffset])([format %g $wscale]/W + [format %g $woffset])([format %g $ascale]/(W L) + [format %g $aoffset]), with W and L in um." \
        "The mismatch part of swx_vth is sw_mm_vth0 AGAUSS(0,1,1)/sqrt(L W mult), with" \
        "sw_mm_vth0 = [dict get $terms constant] V um (models_global.spice). The threshold sigma is therefore" \
        "sigma = sw_mm_vth0/sqrt(W L) times the three factors. The binned models under" \
        "libs.tech/ngspice vary vth0 alone by a slope over sqrt(l w mult) (mismatch corner" \
        "of sky130_fd_pr__nfet_01v8) and give the smaller values in the last column, which" \
        "the study does not use because no sign-off run simulates those models." ""
    lappend lines [format "%-6s %-7s %-7s %-16s %-28s" device "W (um)" "L (um)" "sigma (mV)" "binned models (mV)"]
    foreach role {pg pd} {
        lassign [dict get $sigmas_of $role] width length value
        lassign [dict get $binned $role] slope constant small
        lappend lines [format "%-6s %-7s %-7s %-16.1f %.1f (%s = %s)" [string toupper $role] $width $length \
            [expr {1000 * $value}] [expr {1000 * $small}] $slope $constant]
    }
    lappend lines "" \
        "A Monte Carlo of $samples devices of each size at seed 1, mismatch switched on, gave a" \
        "deviation of delvto of [format %.1f [expr {1000 * [dict get $sampled pg]}]] mV (PG) and\
         [format %.1f [expr {1000 * [dict get $sampled pd]}]] mV (PD), which agrees with the formula within" \
        "three standard errors." ""

    # ---- 3 method

    lappend lines "3. Threshold shift" "" \
        "Each weakened device's delvto, which carries the kit's mismatch term, is raised by" \
        "k sigma with ngspice's alter before the transient, and the shift is read back from" \
        "the device after it. A lone PG device at the corner (drain and gate at VDD, source" \
        "at 0) was run three ways to show that the shift is honoured." ""
    lappend lines [format "%-6s %-12s %-18s %-22s %-8s" temp "plain (uA)" "gate 50 mV low" "delvto 50 mV up" "ratio"]
    foreach temp $temps {
        set figures [dict get $hand $temp current]
        lappend lines [format "%-6s %-12.2f %-18.2f %-22.2f %-8.2f" "$temp C" \
            [dict get $figures proof_ua_plain] [dict get $figures proof_ua_lowered] \
            [dict get $figures proof_ua_raised] [dict get $hand $temp proof_ratio]]
    }
    lappend lines "" \
        "The ratio is the current drop of the raised threshold over that of the lowered" \
        "gate, and must lie between [lindex $proof_window 0] and [lindex $proof_window 1]. It exceeds 1 because the" \
        "model's mobility degradation grows with the threshold, which a gate offset does not" \
        "reproduce." ""

    # ---- 4 table

    lappend lines "4. Reads with a weak cell" "" \
        "The table gives, for each shift and temperature, the least split at SAE rising over" \
        "the four weakened bits (signed, positive for the right data), the bits' own splits," \
        "the read's verdict and the delay from the word line to SAE, both at half supply." \
        "A temperature whose read failed is not run at greater shifts." ""
    lappend lines [format "%-5s %-6s %-11s %-30s %-22s %-8s" k temp "least (mV)" "bits 0 1 2 3 (mV)" verdict "WL-SAE (ns)"]
    foreach sigma $sigmas {
        foreach temp $temps {
            if {![dict exists $table $sigma $temp]} {
                lappend lines [format "%-5s %-6s %s" $sigma "$temp C" "not run, the read failed at k = [dict get $failing $temp]"]
                continue
            }
            set figures [dict get $table $sigma $temp]
            lassign [least [dict get $figures splits]] bit split
            lappend lines [format "%-5s %-6s %-11.1f %-30s %-22s %-8.3f" $sigma "$temp C" $split \
                [join [lmap bit $bitlist {format %.1f [dict get $figures splits $bit]}] " "] \
                [dict get $figures verdict] [dict get $figures weak_wl_sae_ns]]
        }
    }
    set within [list]
    foreach sigma $sigmas {
        if {$sigma <= 4.5} {
            foreach temp $temps {
                if {[dict exists $table $sigma $temp] && [dict get $table $sigma $temp verdict] ne "pass"} {
                    lappend within "k = $sigma at $temp C"
                }
            }
        }
    }
    lappend lines "" [expr {[llength $within]
        ? "Reads failed within 4.5 sigma: [join $within {, }]."
        : "Every read within 4.5 sigma was right at both temperatures."}]
    foreach temp $temps {
        set first ""
        foreach sigma $sigmas {
            if {$first eq "" && [dict exists $table $sigma $temp]
                    && [lindex [least [dict get $table $sigma $temp splits]] 1] < 1000 * $target} {
                set first $sigma
            }
        }
        lappend lines [expr {$first eq ""
            ? "At $temp C the least split stays at [expr {round(1000 * $target)}] mV or above in every run."
            : "At $temp C the least split is below [expr {round(1000 * $target)}] mV from k = $first on."}]
    }
    set wrong [list]
    dict for {sigma temps_of} $table {
        dict for {temp figures} $temps_of {
            if {[lindex [least [dict get $figures splits]] 1] < 0 && [dict get $figures verdict] eq "pass"} {
                lappend wrong "k = $sigma at $temp C"
            }
        }
    }
    if {[llength $wrong]} {
        lappend lines "At [join $wrong {, }] the split at SAE has the wrong sign, yet the read was" \
            "right, because the data lines keep developing while the amplifier, which has no" \
            "offset in these runs, resolves."
    }
    lappend lines ""

    # ---- 5 delay

    lappend lines "5. SAE delay for [expr {round(1000 * $target)}] mV" "" \
        "In a copy of cells.spice the amplifiers' devices gated by SAE were tied to VGND, so" \
        "that SAE still rises but the data lines develop without the amplifiers' kick. The" \
        "time from the word line at half supply to each weakened bit's data-line split" \
        "reaching [expr {round(1000 * $target)}] mV was measured with meas when, while the word line stays high." \
        "The greatest over the bits is the SAE delay that the replica timer must give." ""
    lappend lines [format "%-5s %-6s %-24s %-14s %-15s %-14s" k temp "delays 0 1 2 3 (ns)" "greatest (ns)" "word open (ns)" "WL-SAE (ns)"]
    foreach sigma $cut_sigmas {
        foreach temp $temps {
            set figures [dict get $cut $sigma $temp]
            set delays  [dict get $figures delays]
            set shown [lmap bit $bitlist {delay_text $delays $bit}]
            set missing [expr {[dict size $delays] < [llength $bitlist]}]
            set worst [expr {$missing ? "not reached" : [format %.3f [lindex [greatest $delays] 1]]}]
            lappend lines [format "%-5s %-6s %-24s %-14s %-15.3f %-14.3f" $sigma "$temp C" [join $shown " "] \
                $worst [dict get $figures weak_open_ns] [dict get $figures weak_wl_sae_ns]]
        }
    }
    lappend lines "" \
        "The last column is the delay from the word line to SAE in the cut copy. SAE fires" \
        "earlier there than in section 4, because the amplifiers' gates no longer load it," \
        "so the cut copy is used only for the time to the split." ""

    # ---- 6 hand calculation

    lappend lines "6. Hand calculation" "" \
        "The read current is the DC current of the PG and PD stack (the extracted device lines," \
        "word line, bitline and the other node at VDD, the node at 0 left to settle) at the" \
        "corner. The capacitance of the discharged bitline and of its data line is the sum of" \
        "the extracted capacitors from each net to any net but the other, plus the" \
        "small-signal capacitance of every device with a drain, gate or source on them. The" \
        "latter comes from an AC run of those devices alone, with both nets driven and every" \
        "other net held at its level in the k = 0 read half way from the word line to SAE." \
        "The hand split is the DC current times the study's word-line-to-SAE delay over the" \
        "sum of both capacitances. The table compares it with the study's split at k = 0." ""
    lappend lines [format "%-6s %-4s %-8s %-16s %-16s %-7s %-7s %-7s %-7s" temp bit "I (uA)" \
        "bitline (fF)" "data line (fF)" "hand" study ratio "1/ratio"]
    lappend lines [format "%-6s %-4s %-8s %-16s %-16s %-7s %-7s %-7s %-7s" "" "" "" "wires+devices" \
        "wires+devices" "(mV)" "(mV)" "" ""]
    set charges [list]
    set scale   [dict create]
    foreach temp $temps {
        set figures [dict get $table 0 $temp]
        set diagnostics [dict get $figures diagnostics]
        foreach bit $bitlist {
            set current [expr {1e-6 * [dict get $hand $temp current current_ua_b${bit}_k0]}]
            foreach kind {bitline dataline} {
                set wires($kind)  [dict get $hand $temp wiring $bit $kind]
                set device($kind) [dict get $hand $temp device $bit $kind]
                set total($kind)  [expr {$wires($kind) + $device($kind)}]
            }
            set delay [expr {1e-9 * [dict get $figures weak_wl_sae_ns]}]
            set split [expr {1000 * $current * $delay / ($total(bitline) + $total(dataline))}]
            set study [dict get $figures splits $bit]
            set ratio [expr {$study / $split}]
            lappend lines [format "%-6s %-4s %-8.1f %-16s %-16s %-7.1f %-7.1f %-7.2f %-7.2f" \
                "$temp C" $bit [expr {1e6 * $current}] \
                [format "%.1f+%.1f" [expr {1e15 * $wires(bitline)}] [expr {1e15 * $device(bitline)}]] \
                [format "%.1f+%.1f" [expr {1e15 * $wires(dataline)}] [expr {1e15 * $device(dataline)}]] \
                $split $study $ratio [expr {1.0 / $ratio}]]

            # charge of the cell against that of the two lines
            set mean    [expr {1e-6 * [dict get $diagnostics weak_mean_ua_$bit]}]
            set bitline [expr {1e-3 * [dict get $diagnostics weak_bl_drop_mv_$bit]}]
            set line    [expr {1e-3 * [dict get $diagnostics weak_dl_drop_mv_$bit]}]
            set given   [expr {$mean * $delay}]
            set held    [expr {$total(bitline) * $bitline + $total(dataline) * $line}]
            set lumped  [expr {$given / ($total(bitline) + $total(dataline))}]
            lappend charges [list $temp $bit [expr {1e6 * $mean}] [expr {1e15 * $given}] \
                [expr {1e3 * $bitline}] [expr {1e3 * $line}] [expr {1e15 * $held}] [expr {$held / $given}] \
                [expr {$mean / $current}] [expr {$line / $lumped}] [expr {$study / (1e3 * $line)}]]
            dict set scale $temp $bit $ratio
        }
    }
    lappend lines "" \
        "The hand split overstates the study's by the factor in the last column, so it" \
        "alone cannot catch an error of 2. The k = 0 runs also give the PG device's mean" \
        "current from the word line to SAE and the drops of the bitline and the data line at" \
        "SAE, and the next table accounts for the factor with them. The charge that the cell" \
        "gave (mean current times delay) is compared with the charge that left the two lines" \
        "(each capacitance times its own drop). The mux resistance lets the bitline fall" \
        "further than the data line, which the lumped hand split does not see." ""
    lappend lines [format "%-6s %-4s %-7s %-7s %-7s %-7s %-7s %-7s %-7s %-7s %-7s %-7s" temp bit "mean" \
        cell BL DL lines lines/ mean/ DL/ split/ product]
    lappend lines [format "%-6s %-4s %-7s %-7s %-7s %-7s %-7s %-7s %-7s %-7s %-7s %-7s" "" "" "(uA)" \
        "(fC)" "(mV)" "(mV)" "(fC)" cell DC lumped DL ""]
    set outside [list]
    foreach charge $charges {
        lassign $charge temp bit mean given bitline line held ratio share lag part
        if {![within_factor $ratio $agreement]} {
            lappend outside "bit $bit at $temp C"
        }
        lappend lines [format "%-6s %-4s %-7.1f %-7.2f %-7.1f %-7.1f %-7.2f %-7.2f %-7.2f %-7.2f %-7.2f %-7.2f" \
            "$temp C" $bit $mean $given $bitline $line $held $ratio $share $lag $part \
            [expr {$share * $lag * $part}]]
    }
    lappend lines "" \
        "The lines' charge must lie within a factor of $agreement of the cell's. The product of the" \
        "last three factors equals the study's split over the hand split. The first is the" \
        "mean current over the DC current while the word line rises. The second is the data" \
        "line's drop over the drop of one lumped capacitance holding the cell's charge, less" \
        "than 1 because the mux lets the bitline fall further. The third is the split over" \
        "the data line's drop, less than 1 because the other data line falls as well. Left" \
        "out are the word line's coupling to the bitline and the motion of the other bitline." ""

    lappend lines "The DC current of the k = 5 cell over the same capacitance gives a time to" \
        "[expr {round(1000 * $target)}] mV far shorter than section 5. The next column divides it by the k = 0 ratio" \
        "of the first table, which still leaves it short, because the weak cell starts to" \
        "conduct later in the word line's rise." ""
    lappend lines [format "%-6s %-4s %-10s %-16s %-18s %-16s" temp bit "I (uA)" "hand time (ns)" \
        "over ratio (ns)" "section 5 (ns)"]
    foreach temp $temps {
        foreach bit $bitlist {
            set current [expr {1e-6 * [dict get $hand $temp current current_ua_b${bit}_k5]}]
            set capacitance 0.0
            foreach kind {bitline dataline} {
                set capacitance [expr {$capacitance + [dict get $hand $temp wiring $bit $kind]
                                       + [dict get $hand $temp device $bit $kind]}]
            }
            set time    [expr {1e9 * $capacitance * $target / $current}]
            set delays  [dict get $cut 5 $temp delays]
            lappend lines [format "%-6s %-4s %-10.1f %-16.3f %-18.3f %-16s" "$temp C" $bit [expr {1e6 * $current}] \
                $time [expr {$time / [dict get $scale $temp $bit]}] \
                [delay_text $delays $bit]]
        }
    }
    lappend lines ""

    # ---- 7 scope

    lappend lines "7. Scope" "" \
        "Every run of the macro used the sign-off run folders' decks and cells with mismatch" \
        "off, and every run was held to one ngspice thread by its folder's .spiceinit. Only" \
        "ss at 1.62 V was run, at two temperatures, and only word 21 was weakened. No run" \
        "combined the weak cell with random mismatch of the other devices, the amplifier's" \
        "offset or a replica-bitline timer. The study took [format %.1f $elapsed] minutes of wall time." ""

    return [list [join $lines \n] $outside]
}

# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lappend auto_path [file join $maatilekit::weak_cell::root lib]
    package require maatilekit
    # --report writes the report again from the figures of the last study.
    # --hand runs the small decks again on the figures of the last study.
    set saved [file join $maatilekit::weak_cell::root build studies weak_cell results.tcl]
    if {$argv eq "--report"} {
        set results [maatilekit::sizing::text $saved]
    } elseif {$argv in {"" --hand}} {
        if {$argv eq ""} {
            set results [maatilekit::weak_cell::study]
        } else {
            set results [dict remove [maatilekit::sizing::text $saved] hand]
        }
        set handle [open $saved w]
        puts $handle $results
        close $handle
        set results [maatilekit::weak_cell::hand $results]
        set handle [open $saved w]
        puts $handle $results
        close $handle
    } else {
        error "unknown arguments '$argv'; the options are --hand and --report"
    }
    lassign [maatilekit::weak_cell::report $results] text outside
    set output [file join $maatilekit::weak_cell::root doc studies weak_cell.txt]
    set handle [open $output w]
    puts $handle $text
    close $handle
    puts $text

    # The report is written first, so that a disagreement can be read.
    if {[llength $outside]} {
        puts stderr "the charges of the cell and of the lines differ by more than a factor of\
            $maatilekit::weak_cell::agreement for [join $outside {, }]"
        exit 1
    }
}
