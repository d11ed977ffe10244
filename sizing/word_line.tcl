# ------------------------------------------------------------------------------
# word_line.tcl   word-line rise from the driver's current and the load
# ------------------------------------------------------------------------------

namespace eval maatilekit::word_line {

    # AC levels, frequency, rise thresholds and integration steps
    variable settings {
        levels      4
        frequency   1e8
        low         0.1
        high        0.9
        sweep       32
        agreement   0.35
    }
}

proc maatilekit::word_line::setting {name} {
    variable settings
    return [dict get $settings $name]
}

# ------------------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------------------
# The flat netlist of signoff extract holds each wiring capacitor as a line
# of a name, two nets and a value. Every capacitor line must parse.

proc maatilekit::word_line::farads {text} {
    set scales {meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[kmunpfa])?f?$} \
            $text -> number suffix]} {
        error "capacitor value '$text' is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

# Wiring capacitance on net in F, and the count of capacitors that touch it.
proc maatilekit::word_line::wiring {text net} {
    set total 0.0
    set count 0
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*c} $line]} {
            continue
        }
        if {[llength $line] != 4} {
            error "capacitor line '$line' is not a name, two nets and a value"
        }
        lassign $line name first second value
        set size [farads $value]
        if {[string equal -nocase $first $net] || [string equal -nocase $second $net]} {
            set total [expr {$total + $size}]
            incr count
        }
    }
    if {$count == 0} {
        error "no capacitor touches net $net"
    }
    return [list $total $count]
}

# The netlist with net added to the ports of subcircuit cell, so that a
# bench can reach an inner net of the flat extraction.
proc maatilekit::word_line::with_port {text cell net} {
    set count [regsub -line "^(\\.subckt\\s+$cell\\s.*)\$" $text "\\1 $net" text]
    if {$count != 1} {
        error "the netlist has no single subcircuit $cell"
    }
    if {![regexp -nocase -line "^\[^*.\].*\\s${net}(\\s|\$)" $text]} {
        error "no device or capacitor of the netlist touches net $net"
    }
    return $text
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# Capacitance of the word line by AC analysis at each level, the core held
# with WLEN low, every address bit low and precharge on. The driver then
# holds its output low, so the source sees the driver's conductance in the
# real part and every capacitance of the line in the imaginary part.
proc maatilekit::word_line::load_deck {point netlist row} {
    set vdd  [dict get $point vdd]
    set ports [list 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 out0 out1 out2 out3 outb0 outb1 outb2 outb3 vpwr 0 wl]
    set lines [list \
        "* word-line load of the extracted core" \
        [maatilekit::spice::header [dict get $point process] $vdd [dict get $point temp]] \
        ".include \"$netlist\"" \
        "" \
        "VSUP vpwr 0 {vdd}" \
        "VWL  wl   0 dc 0 ac 1" \
        "XDUT [join $ports { }] sram64x4_core" \
        "" \
        ".control"]
    for {set index 0} {$index <= [setting levels]} {incr index} {
        set level [format %.6f [expr {$vdd * $index / double([setting levels])}]]
        lappend lines "alter VWL dc = $level" \
            "ac lin 1 [setting frequency] [setting frequency]" \
            "let c_line_$index = abs(imag(i(VWL)))/(2*pi*[setting frequency])" \
            "print c_line_$index"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Pull-up current of the word-line driver, the kit's and3_4 with every
# input high, its output swept from 0 to VDD.
proc maatilekit::word_line::driver_deck {point} {
    set vdd  [dict get $point vdd]
    set library [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set step [format %.6f [expr {$vdd / [setting sweep]}]]
    return [join [list \
        "* word-line driver pull-up current" \
        [maatilekit::spice::header [dict get $point process] $vdd [dict get $point temp]] \
        ".include \"$library\"" \
        "" \
        "VSUP vpwr 0 {vdd}" \
        "VOUT x    0 0" \
        "XDRV vpwr vpwr vpwr 0 0 vpwr vpwr x sky130_fd_sc_hd__and3_4" \
        "" \
        ".control" \
        "dc VOUT 0 $vdd $step" \
        "let count = length(v(x))" \
        "print count" \
        "let i_pull = i(VOUT)" \
        "print i_pull" \
        ".endc" \
        ".end"] \n]
}

# One word-line pulse of the extracted core: the address of row, column 0,
# held from the start, and WLEN rising at 0.5 ns on a 100 ps edge, as in
# the decode bench.
proc maatilekit::word_line::pulse_deck {point netlist row} {
    set vdd  [dict get $point vdd]
    set address [expr {4 * $row}]
    set ports [list]
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend ports [expr {($address >> $bit) & 1 ? "vpwr" : "0"}]
    }
    lappend ports wlen 0 0 0 0 0 0 0 0 0 out0 out1 out2 out3 outb0 outb1 outb2 outb3 vpwr 0
    set half [format %.6f [expr {$vdd / 2.0}]]
    set low  [format %.6f [expr {[setting low] * $vdd}]]
    set high [format %.6f [expr {[setting high] * $vdd}]]
    return [join [list \
        "* one word-line pulse of the extracted core" \
        [maatilekit::spice::header [dict get $point process] $vdd [dict get $point temp]] \
        ".include \"$netlist\"" \
        "" \
        "VSUP  vpwr 0 {vdd}" \
        "VWLEN wlen 0 PWL(0 0 0.5n 0 0.6n {vdd})" \
        "XDUT  [join $ports { }] sram64x4_core" \
        "COUT0 out0 0 5f" "COUT1 out1 0 5f" "COUT2 out2 0 5f" "COUT3 out3 0 5f" \
        "COUTB0 outb0 0 5f" "COUTB1 outb1 0 5f" "COUTB2 outb2 0 5f" "COUTB3 outb3 0 5f" \
        "" \
        ".control" \
        "tran 20p 2.5n" \
        "meas tran t_decode trig v(wlen) val=$half rise=1 targ v(xdut.wl$row) val=$high rise=1" \
        "meas tran t_rise trig v(xdut.wl$row) val=$low rise=1 targ v(xdut.wl$row) val=$high rise=1" \
        "let t_decode_ns = 1e9*t_decode" \
        "let t_rise_ns = 1e9*t_rise" \
        "print t_decode_ns t_rise_ns" \
        ".endc" \
        ".end"] \n]
}

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

proc maatilekit::word_line::loads {output} {
    set figures [maatilekit::spice::figures $output]
    set values [list]
    for {set index 0} {$index <= [setting levels]} {incr index} {
        set value [maatilekit::spice::figure $figures c_line_$index]
        if {!($value > 0)} {
            error "line capacitance c_line_$index is $value, not positive"
        }
        lappend values $value
    }
    return $values
}

# Pull-up currents {volts amperes ...} from the printed sweep.
proc maatilekit::word_line::currents {output vdd} {
    set values [list]
    set inside 0
    foreach line [split $output \n] {
        if {[regexp {^\s*Index\s+v-sweep\s+i_pull} $line]} {
            set inside 1
            continue
        }
        if {$inside && [regexp {^\s*(\d+)\s+(\S+)\s+(\S+)\s*$} $line -> index volts amperes]} {
            if {![string is double -strict $volts] || ![string is double -strict $amperes]} {
                error "sweep line '$line' does not hold numbers"
            }
            lappend values $volts $amperes
        }
    }
    set expected [expr {[setting sweep] + 1}]
    if {[llength $values] != 2 * $expected} {
        error "the driver sweep printed [expr {[llength $values] / 2}] points, $expected expected"
    }
    return $values
}

# ------------------------------------------------------------------------------
# Rise time
# ------------------------------------------------------------------------------
# The line charges from low to high of VDD through the pull-up,
# t = C x integral of dV / I(V) by the trapezoid rule on the sweep's points,
# with C the mean of the AC levels.

proc maatilekit::word_line::rise_ns {capacitance currents vdd} {
    if {!($capacitance > 0)} {
        error "line capacitance $capacitance is not positive"
    }
    set low  [expr {[setting low] * $vdd}]
    set high [expr {[setting high] * $vdd}]
    set sum 0.0
    set previous ""
    foreach {volts amperes} $currents {
        if {$previous ne ""} {
            lassign $previous v0 i0
            set a [expr {max($v0, $low)}]
            set b [expr {min($volts, $high)}]
            if {$b > $a} {
                if {!($i0 > 0 && $amperes > 0)} {
                    error "the driver carries no pull-up current between $v0 and $volts V"
                }
                set sum [expr {$sum + ($b - $a) * (1.0 / $i0 + 1.0 / $amperes) / 2.0}]
            }
        }
        set previous [list $volts $amperes]
    }
    if {$sum <= 0} {
        error "the sweep does not span [format %.3f $low] to [format %.3f $high] V"
    }
    return [expr {1e9 * $capacitance * $sum}]
}

proc maatilekit::word_line::mean {values} {
    if {[llength $values] == 0} {
        error "no value to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Calculated against simulated rise, failing past the agreement.
proc maatilekit::word_line::compare {calculated simulated} {
    if {!($simulated > 0) || !($calculated > 0)} {
        error "rise times $calculated and $simulated ns cannot be compared"
    }
    set difference [expr {abs($calculated / $simulated - 1)}]
    if {$difference > [setting agreement]} {
        error [format "calculated rise %.4f ns differs from the bench's %.4f ns by %.1f %%, more than %.0f %%" \
            $calculated $simulated [expr {100 * $difference}] [expr {100 * [setting agreement]}]]
    }
    return $difference
}
