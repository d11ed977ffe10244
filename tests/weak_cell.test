# ------------------------------------------------------------------------------
# weak_cell.test   device finder and figures of the weak-cell study
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] harness.tcl]
source [file join $::root doc studies weak_cell.tcl]

set fixture [maatilekit::sizing::text [file join $::root tests cases weak_cell_macro.spice]]
set devices [maatilekit::weak_cell::devices $fixture]
set cell    [maatilekit::weak_cell::cell 21 1 16 4]

proc found {devices value} {
    set found [maatilekit::weak_cell::read_devices $devices $::cell $value]
    return [list [dict get $found pg name] [dict get $found pd name] [dict get $found bitline] \
        [dict get $found dataline]]
}

proc without {text name} {
    set lines [maatilekit::weak_cell::joined $text]
    return [join [lsearch -all -inline -not -regexp $lines "^$name "] \n]
}

# ------------------------------------------------------------------------------
# Cells of the word
# ------------------------------------------------------------------------------

test weak-cell-cell-1 {bit 3 of word 21 lies in slice pair 1, half 1, row 5, column 1} -body {
    maatilekit::weak_cell::cell 21 3 16 4
} -result {bit 3 slice 1 half 1 row 5 column 1}

test weak-cell-cell-2 {an address just past the array is refused} -body {
    maatilekit::weak_cell::cell 64 0 16 4
} -returnCodes error -result {address 64 lies outside 16 rows of 4 columns}

test weak-cell-cell-3 {a garbled bit value is refused} -body {
    maatilekit::weak_cell::nets $cell 2
} -returnCodes error -result {bit value '2' is not 0 or 1}

# ------------------------------------------------------------------------------
# Finder
# ------------------------------------------------------------------------------
# The fixture holds both sides of row 5, column 1 in slice pair 0, half 1,
# a continued line, the access devices of the neighbouring row and column,
# a column mux and a special nfet on the node.

test weak-cell-find-1 {a 0 is read through Q and BL} -body {
    found $devices 0
} -result {X1 X3 xcore_xs0_x1_bl1 xcore_dl1}

test weak-cell-find-2 {a 1 is read through QB and BLB, from a continued line} -body {
    found $devices 1
} -result {X2 X4 xcore_xs0_x1_blb1 xcore_dlb1}

test weak-cell-find-3 {the sizes of the devices are read} -body {
    set found [maatilekit::weak_cell::read_devices $devices $cell 1]
    list [dict get $found pg parameters w] [dict get $found pd parameters w] [dict get $found pd parameters l]
} -result {0.42 0.845 0.15}

test weak-cell-find-4 {a netlist without the pull-down fails} -body {
    found [maatilekit::weak_cell::devices [without $fixture X3]] 0
} -returnCodes error -result {found 0 pull-down devices of xcore_xs0_x1_q5_1, not one}

test weak-cell-find-5 {a netlist without the access device fails} -body {
    found [maatilekit::weak_cell::devices [without $fixture X2]] 1
} -returnCodes error -result {found 0 access devices of xcore_xs0_x1_qb5_1, not one}

test weak-cell-find-6 {a duplicated access device fails} -body {
    set text [string map [list "X1 xcore" "X1 xcore_xs0_x1_bl1 xcore_wl5 xcore_xs0_x1_q5_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nX15 xcore"] $fixture]
    found [maatilekit::weak_cell::devices $text] 0
} -returnCodes error -result {found 2 access devices of xcore_xs0_x1_q5_1, not one}

test weak-cell-find-7 {a duplicated pull-down in the other terminal order fails} -body {
    set text "$fixture\nX16 VGND xcore_xs0_x1_qb5_1 xcore_xs0_x1_q5_1 VGND sky130_fd_pr__nfet_01v8 w=0.845 l=0.15\n"
    found [maatilekit::weak_cell::devices $text] 0
} -returnCodes error -result {found 2 pull-down devices of xcore_xs0_x1_q5_1, not one}

test weak-cell-find-8 {a pull-down of another model is not taken} -body {
    set text [string map {"X3 xcore_xs0_x1_q5_1 xcore_xs0_x1_qb5_1 VGND VGND sky130_fd_pr__nfet_01v8"
                          "X3 xcore_xs0_x1_q5_1 xcore_xs0_x1_qb5_1 VGND VGND sky130_fd_pr__nfet_01v8_lvt"} $fixture]
    found [maatilekit::weak_cell::devices $text] 0
} -returnCodes error -result {found 0 pull-down devices of xcore_xs0_x1_q5_1, not one}

test weak-cell-find-9 {an instance that is not a kit device fails} -body {
    maatilekit::weak_cell::devices "X1 a b c d\n"
} -returnCodes error -result {line 1 is not a kit device with four nets: 'X1 a b c d'}

test weak-cell-find-10 {a garbled parameter fails} -body {
    maatilekit::weak_cell::devices "X1 a b c d sky130_fd_pr__nfet_01v8 w=0.42 l\n"
} -returnCodes error -result {line 1 holds 'l', which is not a parameter}

# ------------------------------------------------------------------------------
# Amplifiers and capacitors
# ------------------------------------------------------------------------------

test weak-cell-amplifier-1 {the devices gated by SAE in two amplifiers are found} -body {
    lmap device [maatilekit::weak_cell::amplifier_devices $devices 2] {dict get $device name}
} -result {X11 X12 X13}

test weak-cell-amplifier-2 {an amplifier without a device gated by SAE fails} -body {
    maatilekit::weak_cell::amplifier_devices $devices 3
} -returnCodes error -result {the amplifier of bit 2 has no device gated by sae}

test weak-cell-amplifier-3 {a device gated by SAE that neither senses nor drives fails} -body {
    set text "$fixture\nX17 a sae b VGND sky130_fd_pr__nfet_01v8 w=1 l=1\n"
    maatilekit::weak_cell::amplifier_devices [maatilekit::weak_cell::devices $text] 2
} -returnCodes error -result {device X17 is gated by sae but neither senses nor drives it}

test weak-cell-amplifier-4 {the amplifiers' gates go to VGND and the driver stays} -body {
    set cut [maatilekit::weak_cell::cut_sense $fixture \
        [maatilekit::weak_cell::amplifier_devices $devices 2]]
    lmap device [maatilekit::weak_cell::devices $cut] {
        expr {[dict get $device name] in {X11 X12 X13 X14} ? [dict get $device gate] : [continue]}}
} -result {VGND VGND VGND xsab_a_27_47}

test weak-cell-wiring-1 {capacitors between the two nets are left out, in both orders} -body {
    set capacitors [maatilekit::weak_cell::capacitors $fixture]
    list [format %.3g [maatilekit::weak_cell::wiring $capacitors {xcore_xs0_x1_bl1 xcore_dl1}]] \
         [format %.3g [maatilekit::weak_cell::wiring $capacitors {xcore_dl1 xcore_xs0_x1_bl1}]]
} -result {2.5e-15 2.5e-15}

test weak-cell-wiring-4 {the capacitors of one net leave out those between the two nets} -body {
    set capacitors [maatilekit::weak_cell::capacitors $fixture]
    set nets {xcore_xs0_x1_bl1 xcore_dl1}
    list [format %.3g [maatilekit::weak_cell::wiring $capacitors $nets xcore_xs0_x1_bl1]] \
         [format %.3g [maatilekit::weak_cell::wiring $capacitors $nets xcore_dl1]]
} -result {1.5e-15 1e-15}

test weak-cell-wiring-2 {a garbled capacitor value fails} -body {
    maatilekit::weak_cell::capacitors "C1 a b 1.5q\n"
} -returnCodes error -result {capacitor value '1.5q' is not a SPICE number}

test weak-cell-wiring-3 {a capacitor line with a missing net fails} -body {
    maatilekit::weak_cell::capacitors "C1 a 1.5f\n"
} -returnCodes error -result {capacitor line 1 is not a name, two nets and a value: 'C1 a 1.5f'}

# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

set printed "weak_split_mv_0 = 1.071460e+02\nweak_read_0 = 1.000000e+00\naccess_errors = 0.0000000000e+00\n"

test weak-cell-figures-1 {printed figures are read} -body {
    maatilekit::weak_cell::values $printed {weak_split_mv_0 access_errors}
} -result {weak_split_mv_0 1.071460e+02 access_errors 0.0000000000e+00}

test weak-cell-figures-2 {a missing figure fails} -body {
    maatilekit::weak_cell::values $printed {weak_split_mv_1}
} -returnCodes error -result {figure weak_split_mv_1 was not printed}

test weak-cell-figures-3 {a garbled figure fails} -body {
    maatilekit::weak_cell::values "weak_split_mv_0 = nan\n" {weak_split_mv_0}
} -returnCodes error -result {figure weak_split_mv_0 is garbled: 'weak_split_mv_0 = nan'}

test weak-cell-figures-4 {a figure with a trailing unit fails} -body {
    maatilekit::weak_cell::values "weak_split_mv_0 = 107.1 mV\n" {weak_split_mv_0}
} -returnCodes error -result {figure weak_split_mv_0 is garbled: 'weak_split_mv_0 = 107.1 mV'}

test weak-cell-figures-5 {a figure printed twice fails} -body {
    maatilekit::weak_cell::values "$printed$printed" {weak_read_0}
} -returnCodes error -result {figure weak_read_0 was printed 2 times}

test weak-cell-figures-6 {a longer name that begins the same is not taken} -body {
    maatilekit::weak_cell::values "weak_read_01 = 1\nweak_read_0 = 0\n" {weak_read_0}
} -result {weak_read_0 0}

# ------------------------------------------------------------------------------
# Least, greatest and verdict
# ------------------------------------------------------------------------------

test weak-cell-least-1 {the least split is found in either order} -body {
    list [maatilekit::weak_cell::least {0 93.5 1 88.2}] [maatilekit::weak_cell::least {1 88.2 0 93.5}]
} -result {{1 88.2} {1 88.2}}

test weak-cell-greatest-1 {the greatest delay is found in either order} -body {
    list [maatilekit::weak_cell::greatest {0 0.41 1 0.45}] [maatilekit::weak_cell::greatest {1 0.45 0 0.41}]
} -result {{1 0.45} {1 0.45}}

test weak-cell-least-2 {nothing to compare fails} -body {
    maatilekit::weak_cell::least {}
} -returnCodes error -result {no values to compare}

set right {access_errors 0 reads_checked 8 weak_read_0 1 weak_read_1 1}

test weak-cell-verdict-1 {a right read passes} -body {
    maatilekit::weak_cell::verdict $right {0 1} 8
} -result pass

test weak-cell-verdict-2 {one access error fails} -body {
    maatilekit::weak_cell::verdict [dict replace $right access_errors 1] {0 1} 8
} -result {1 access errors}

test weak-cell-verdict-3 {a weakened bit read wrong fails} -body {
    maatilekit::weak_cell::verdict [dict replace $right weak_read_1 0] {0 1} 8
} -result {bit 1 read wrong}

test weak-cell-verdict-4 {one DOUT edge unchecked fails} -body {
    maatilekit::weak_cell::verdict [dict replace $right reads_checked 7] {0 1} 8
} -result {checked 7 of 8 DOUT edges}

test weak-cell-verdict-5 {a missing read figure fails} -body {
    maatilekit::weak_cell::verdict [dict remove $right weak_read_1] {0 1} 8
} -returnCodes error -match glob -result {key "weak_read_1" not known in dictionary}

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

test weak-cell-limit-1 {ratios just inside and just past a factor of 2} -body {
    lmap ratio {1.99 2.01 0.503 0.497} {maatilekit::weak_cell::within_factor $ratio 2.0}
} -result {1 0 1 0}

test weak-cell-limit-2 {proof ratios just inside and just past the window} -body {
    lmap ratio {0.51 0.49 1.99 2.01} {maatilekit::weak_cell::within_window $ratio {0.5 2.0}}
} -result {1 0 1 0}

test weak-cell-limit-3 {a sampled sigma just inside and just past three standard errors} -body {
    # three standard errors of 200 values are 15.04 %
    lmap value {1.150 1.151 0.850 0.849} {maatilekit::weak_cell::sample_agrees $value 1.0 200}
} -result {1 0 1 0}

test weak-cell-sigma-1 {the continuous model's sigma of the access device} -body {
    set terms {constant 3.356e-03 length {0.064 0.992} width {0.245 0.965} area {0.056 0.999}}
    list [format %.2f [expr {1000 * [maatilekit::weak_cell::sigma $terms 0.42 0.15]}]] \
         [format %.2f [expr {1000 * [maatilekit::weak_cell::sigma $terms 0.845 0.15]}]]
} -result {55.45 24.18}

test weak-cell-sigma-2 {a garbled size fails} -body {
    maatilekit::weak_cell::sigma {constant 1 length {0 1} width {0 1} area {0 1}} 0.42u 0.15
} -returnCodes error -result {device size 0.42u by 0.15 um is not two positive numbers}

test weak-cell-deviation-1 {a deviation of one value fails} -body {
    maatilekit::weak_cell::deviation {0.05}
} -returnCodes error -result {a deviation needs two values at least, not 1}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

set bench "* Cycle 2: read address 21, row 5, column 1, expects 01\n"
set deck [join [list \
    {meas tran sense2 when v(xdut.sae)=$&level_half rise=1 td=11.000n} \
    {if begin2_0 lt level_low and end2_0 gt level_high} \
    {if begin2_1 gt level_high and end2_1 lt level_low}] \n]

test weak-cell-read-1 {the read is taken from the bench and checked against the deck} -body {
    maatilekit::weak_cell::read_of $bench $deck
} -result {cycle 2 address 21 row 5 column 1 values {1 0} start 11.000n}

test weak-cell-read-2 {a deck that checks a bit for the other value fails} -body {
    maatilekit::weak_cell::read_of [string map {"expects 01" "expects 11"} $bench] $deck
} -returnCodes error -result {the deck does not check bit 1 of cycle 2 for 1 once}

test weak-cell-read-3 {a bench without its read comment fails} -body {
    maatilekit::weak_cell::read_of "* access.sp\n" $deck
} -returnCodes error -result {the bench names no read cycle}

test weak-cell-header-1 {a deck without its cells fails} -body {
    maatilekit::weak_cell::header "* run\n.temp 125\n.param vdd=1.62\n"
} -returnCodes error -result {the deck does not include its cells once}

test weak-cell-header-2 {the header stops before the cells} -body {
    maatilekit::weak_cell::header "* run\n.temp 125\n.param vdd=1.62\n.include cells.spice\nV1 a 0 1\n"
} -result {{* run} {.temp 125} {.param vdd=1.62}}

test weak-cell-save-1 {vectors join the deck's one save line} -body {
    maatilekit::weak_cell::save ".save v(b) v(a)\n.control\n" {v(c) v(a)}
} -result ".save v(a) v(b) v(c)\n.control\n"

test weak-cell-save-2 {a deck with two save lines fails} -body {
    maatilekit::weak_cell::save ".save v(b)\n.save v(a)\n" {v(c)}
} -returnCodes error -result {the deck holds no single .save line}

test weak-cell-control-1 {control lines keep their ampersands and backslashes} -body {
    maatilekit::weak_cell::before_end "tran 1n\n.endc\n" {{meas tran t when v(a)=$&level_half} {echo a\b}}
} -result "tran 1n\nmeas tran t when v(a)=\$&level_half\necho a\\b\n.endc\n"

test weak-cell-control-2 {a deck without its control block fails} -body {
    maatilekit::weak_cell::after_control "* deck\n" {op}
} -returnCodes error -result {the deck holds 0 lines matching '^\.control$', not one}

cleanupTests
