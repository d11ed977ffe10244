# ------------------------------------------------------------------------------
# spice.test   figure parsing and sizing-file reading
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] harness.tcl]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

test spice-figures-1 {a printed figure is read} -body {
    set figures [maatilekit::spice::figures "x\nread_snm_mv = 2.31e+02\n"]
    maatilekit::spice::figure $figures read_snm_mv
} -result 2.31e+02

test spice-figures-2 {a missing figure fails} -body {
    set figures [maatilekit::spice::figures "read_snm_mv = nan\n"]
    maatilekit::spice::figure $figures read_snm_mv
} -returnCodes error -match glob -result {figure read_snm_mv was not printed}

test spice-figures-3 {a figure printed twice fails} -body {
    set figures [maatilekit::spice::figures "a = 1\na = 2\n"]
    maatilekit::spice::figure $figures a
} -returnCodes error -match glob -result {*printed 2 times}

test spice-check-1 {an error in the middle of an output line fails} -body {
    maatilekit::spice::check " Reference value :  0.00000e+00Error: no function as sum" run
} -returnCodes error -match glob -result {ngspice reported*Error: no function*}

test spice-check-2 {a clean output passes} -body {
    maatilekit::spice::check "offset_mv = 1.5\nNote: Simulation executed" run
} -result {}

test spice-run-many-1 {outputs come back in the order of the runs} -body {
    set folder [scratch run_many]
    set runs [list]
    foreach value {3 1 2} {
        lappend runs [list "* order $value\nR1 a 0 1\n.control\nop\nlet x = $value\nprint x\n.endc\n.end" \
            [file join $folder run$value]]
    }
    set values [list]
    foreach output [maatilekit::spice::run_many $runs 2] {
        lappend values [maatilekit::spice::figure [maatilekit::spice::figures $output] x]
    }
    set values
} -result {3.000000e+00 1.000000e+00 2.000000e+00}

test spice-run-many-2 {a deck that ngspice cannot run fails} -body {
    set folder [scratch run_many_bad]
    maatilekit::spice::run_many [list [list "* bad\nX1 a b nosuchcell\n.end" \
        [file join $folder bad]]] 1
} -returnCodes error -match glob -result {*}

test spice-run-many-3 {a job count under one fails} -body {
    maatilekit::spice::run_many {} 0
} -returnCodes error -result {job count 0 is less than one}

# ------------------------------------------------------------------------------
# Sizing file
# ------------------------------------------------------------------------------

test spice-sizing-1 {the committed sizing file is read} -body {
    set sizes [maatilekit::sizing::read [file join $::root cells sizing.spice]]
    expr {[maatilekit::sizing::value $sizes bitcell_pd_w] > 0}
} -result 1

test spice-sizing-2 {a missing sizing file fails} -body {
    maatilekit::sizing::read [file join [scratch spice] absent.spice]
} -returnCodes error -match glob -result {*is missing}

test spice-sizing-3 {a garbled sizing file fails} -body {
    set path [file join [scratch spice] garbled.spice]
    set handle [open $path w]
    puts $handle ".param bitcell_pd_w=0.8x4"
    close $handle
    maatilekit::sizing::read $path
} -returnCodes error -match glob -result {*garbled parameter*}

test spice-sizing-4 {a missing parameter fails} -body {
    maatilekit::sizing::value [dict create a 1] bitcell_pd_w
} -returnCodes error -result {sizing parameter bitcell_pd_w is missing}

test spice-pwl-1 {a source steps on each change of level and skips a repeated level} -body {
    maatilekit::spice::pwl {1.0 1 2.0 1 3.0 0} 0 0.1
} -result {PWL(
+ 0 0  1.000n 0  1.100n {vdd}  3.000n {vdd}
+ 3.100n 0 )}

test spice-pwl-2 {a source that starts high and never changes is one point} -body {
    maatilekit::spice::pwl {} 1 0.05
} -result {PWL(
+ 0 {vdd} )}

test spice-init-1 {every run folder holds one thread, the compatible parser and KLU} -body {
    set folder [scratch spice_init]
    maatilekit::spice::spiceinit $folder
    maatilekit::sizing::text [file join $folder .spiceinit]
} -result {set num_threads=1
set ngbehavior=hsa
option klu
}

test spice-save-1 {the nets read in the control block are saved, once each, before it} -body {
    maatilekit::spice::save_read [list "V1 a 0 1" "R1 a b 1k" "* v(c) in a comment above" \
        ".control" "meas tran x find v(b) at=1n" "print v(a) v(b)" ".endc"]
} -result {{V1 a 0 1} {R1 a b 1k} {* v(c) in a comment above} {.save v(a) v(b)} {} .control {meas tran x find v(b) at=1n} {print v(a) v(b)} .endc}

test spice-save-2 {a deck without a control block is refused} -body {
    maatilekit::spice::save_read [list "V1 a 0 1" ".tran 1n 10n"]
} -returnCodes error -result {the deck has no control block}

test spice-save-3 {a control block that reads no net is refused} -body {
    maatilekit::spice::save_read [list "V1 a 0 1" ".control" "op" ".endc"]
} -returnCodes error -result {the control block reads no net}

test spice-steps-1 {the inputs' step lists come in the order of the deck's sources} -body {
    dict keys [maatilekit::spice::input_steps {CLK WE} 2]
} -result {CLK WE ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5 DIN0 DIN1}

test spice-cycles-1 {a step of a cycle-timed source is drawn at its cycle and offset} -body {
    maatilekit::spice::pwl_cycles {1 0.45 1 1.5 0.95 0} 0 0.1
} -result {PWL(
+ 0 0  {1*period+0.450n} 0  {1*period+0.550n} {vdd}  {1.5*period+0.950n} {vdd}
+ {1.5*period+1.050n} 0 )}

cleanupTests
