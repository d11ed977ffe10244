# ------------------------------------------------------------------------------
# word_line.test   word-line rise calculation against the extracted core
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] harness.tcl]
source [file join $::root sizing word_line.tcl]

set folder [scratch word_line]

# ------------------------------------------------------------------------------
# Capacitor values and wiring
# ------------------------------------------------------------------------------

test word_line-farads-1 {values with and without a scale suffix are read} -body {
    lmap text {2.5e-15 3.1f 0.4p 12 1.5fF} {format %.4g [maatilekit::word_line::farads $text]}
} -result {2.5e-15 3.1e-15 4e-13 12 1.5e-15}

test word_line-farads-2 {a garbled value fails} -body {
    maatilekit::word_line::farads 3.1x
} -returnCodes error -result {capacitor value '3.1x' is not a number}

test word_line-wiring-1 {the wiring sums every capacitor on the net, in either position} -body {
    lassign [maatilekit::word_line::wiring "C1 wl5 VGND 1f\nC2 bl0 WL5 2f\nC3 bl0 VGND 4f\nX1 a b c d nfet" WL5] \
        total count
    list [format %.3g $total] $count
} -result {3e-15 2}

test word_line-wiring-2 {a net no capacitor touches, or a garbled capacitor line, fails} -body {
    list [catch {maatilekit::word_line::wiring "C1 a b 1f" WL5} first] $first \
        [catch {maatilekit::word_line::wiring "C1 wl5 b" WL5} second] $second
} -result {1 {no capacitor touches net WL5} 1 {capacitor line 'C1 wl5 b' is not a name, two nets and a value}}

test word_line-port-1 {the net joins the subcircuit's ports, and a missing net or cell fails} -body {
    set text ".subckt sram64x4_core A B\nX1 wl5 A B 0 nfet\nC1 wl5 0 1f\n.ends"
    list [lindex [split [maatilekit::word_line::with_port $text sram64x4_core WL5] \n] 0] \
        [catch {maatilekit::word_line::with_port $text sram64x4_core WL6} first] $first \
        [catch {maatilekit::word_line::with_port $text other WL5} second] $second
} -result {{.subckt sram64x4_core A B WL5} 1 {no device or capacitor of the netlist touches net WL6} 1 {the netlist has no single subcircuit other}}

# ------------------------------------------------------------------------------
# Rise arithmetic
# ------------------------------------------------------------------------------
# With a constant current the rise from 10 % to 90 % is C dV / I exactly.

proc constant {vdd current count} {
    set list [list]
    for {set index 0} {$index <= $count} {incr index} {
        lappend list [expr {$vdd * $index / double($count)}] $current
    }
    return $list
}

test word_line-rise-1 {a constant current gives C times 0.8 VDD over I} -body {
    format %.6f [maatilekit::word_line::rise_ns 40e-15 [constant 1.6 100e-6 32] 1.6]
} -result 0.512000

test word_line-rise-2 {halving the current doubles the rise} -body {
    set fast [maatilekit::word_line::rise_ns 40e-15 [constant 1.6 200e-6 32] 1.6]
    set slow [maatilekit::word_line::rise_ns 40e-15 [constant 1.6 100e-6 32] 1.6]
    format %.6f [expr {$slow / $fast}]
} -result 2.000000

test word_line-rise-3 {no current inside the swing, no load, or a short sweep fails} -body {
    set dead [constant 1.6 100e-6 32]
    lset dead 33 0.0
    list [catch {maatilekit::word_line::rise_ns 40e-15 $dead 1.6} first] $first \
        [catch {maatilekit::word_line::rise_ns 0 [constant 1.6 100e-6 32] 1.6} second] $second \
        [catch {maatilekit::word_line::rise_ns 40e-15 {0.0 1e-4 0.1 1e-4} 1.6} third] $third
} -result {1 {the driver carries no pull-up current between 0.75 and 0.8 V} 1 {line capacitance 0 is not positive} 1 {the sweep does not span 0.160 to 1.440 V}}

test word_line-compare-1 {a rise 36 % off fails, 34 % off passes, in both senses} -body {
    list [catch {maatilekit::word_line::compare 1.36 1.0} first] [string match "*by 36.0 %, more than 35 %" $first] \
        [catch {maatilekit::word_line::compare 0.64 1.0} second] \
        [expr {abs([maatilekit::word_line::compare 1.34 1.0] - 0.34) < 1e-9}] \
        [expr {abs([maatilekit::word_line::compare 0.66 1.0] - 0.34) < 1e-9}]
} -result {1 1 1 1 1}

test word_line-compare-2 {a rise that is not positive cannot be compared} -body {
    maatilekit::word_line::compare 0.3 0
} -returnCodes error -result {rise times 0.3 and 0 ns cannot be compared}

test word_line-output-1 {a driver sweep cut short or a load figure missing fails} -body {
    set text " Index   v-sweep         i_pull\n0 0.000000e+00 3.7e-04\n1 5.0e-02 3.6e-04"
    list [catch {maatilekit::word_line::currents $text 1.62} first] $first \
        [catch {maatilekit::word_line::loads "c_line_0 = 4e-14\nc_line_1 = 4e-14"} second] $second
} -result {1 {the driver sweep printed 2 points, 33 expected} 1 {figure c_line_2 was not printed}}

# ------------------------------------------------------------------------------
# Hand calculation against the extracted core
# ------------------------------------------------------------------------------
# At ss, 1.62 V and 125 C the load of word line 5 comes from AC runs of the
# extracted core, the driver's pull-up current from a DC sweep of the kit's
# and3_4, and the rise from 10 % to 90 % is compared with one word-line
# pulse of the same netlist, which times it as the decode bench does.

test word_line-spice-1 {the calculated rise of word line 5 agrees with the pulse within 35 %} -body {
    set point  [maatilekit::spice::point ss_125]
    set vdd    [dict get $point vdd]
    exec signoff extract [file join $::root signoff sram64x4.toml] sram64x4_core 2>@1
    set extracted [file join $::root build extracted sram64x4_core.spice]
    set text   [maatilekit::sizing::text $extracted]
    set probed [file join $folder core_wl5.spice]
    maatilekit::sizing::save $probed [maatilekit::word_line::with_port $text sram64x4_core WL5]

    set outputs [maatilekit::spice::run_many [list \
        [list [maatilekit::word_line::load_deck $point $probed 5] [file join $folder load]] \
        [list [maatilekit::word_line::driver_deck $point]         [file join $folder driver]] \
        [list [maatilekit::word_line::pulse_deck $point $extracted 5] [file join $folder pulse]]] 3]
    lassign $outputs load driver pulse

    set wire   [lindex [maatilekit::word_line::wiring $text WL5] 0]
    set total  [maatilekit::word_line::mean [maatilekit::word_line::loads $load]]
    set hand   [maatilekit::word_line::rise_ns $total [maatilekit::word_line::currents $driver $vdd] $vdd]
    set figures [maatilekit::spice::figures $pulse]
    set rise   [maatilekit::spice::figure $figures t_rise_ns]
    set decode [maatilekit::spice::figure $figures t_decode_ns]
    puts [format "word line 5 at ss, 125 C: wiring %.2f fF, total %.2f fF, calculated rise %.4f ns,\
        pulse rise %.4f ns, pulse decode %.4f ns" [expr {1e15 * $wire}] [expr {1e15 * $total}] \
        $hand $rise $decode]
    expr {[maatilekit::word_line::compare $hand $rise] <= 0.35 && $total > $wire}
} -result 1

cleanupTests
