# ------------------------------------------------------------------------------
# write_time.test   write driver choice and write-time prediction
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] harness.tcl]
source [file join $::root sizing ratios.tcl]
source [file join $::root sizing write_time.tcl]

set cases  [file join $::root tests cases]
set folder [scratch write_time]
set script [file join $::root sizing size_write_driver.tcl]
set config [file join $::root signoff sram64x4.toml]

# The stored study holds the fits, loads, body currents and path currents of
# one run of sizing/size_write_driver.tcl, so that most cases need no ngspice.
set study [maatilekit::write_time::study_read [file join $cases write_time_study.txt]]

proc predicted {name width} {
    return [maatilekit::write_time::predict_width $::study $name $width]
}

proc choice {} {
    if {![info exists ::choice]} {
        set ::choice [maatilekit::write_time::choose $::study [maatilekit::write_time::candidates]]
    }
    return $::choice
}

# ------------------------------------------------------------------------------
# Choice at the target
# ------------------------------------------------------------------------------

test write_time-choose-1 {a width one grid step below the choice is refused at the slowest point} -body {
    set chosen [dict get [choice] wd_w]
    set point  [dict get [choice] point]
    set below  [format %.2f [expr {$chosen - 0.01}]]
    set refused [catch {maatilekit::write_time::check $study $point $below} message]
    list [expr {[predicted $point $below] > 0.5 && [predicted $point $below] < 0.52}] \
        $refused [string match "*$below um refused at $point: predicted write time * exceeds 0.5000 ns" $message] \
        [expr {[maatilekit::write_time::check $study $point $chosen] <= 0.5}]
} -result {1 1 1 1}

test write_time-choose-2 {the least width that meets the target everywhere is chosen in both orders} -body {
    set chosen [dict get [choice] wd_w]
    set widths [list [format %.2f [expr {$chosen + 0.3}]] $chosen \
        [format %.2f [expr {$chosen - 0.01}]] [format %.2f [expr {$chosen - 0.2}]]]
    list \
        [expr {[dict get [maatilekit::write_time::choose $study $widths] wd_w] == $chosen}] \
        [expr {[dict get [maatilekit::write_time::choose $study [lreverse $widths]] wd_w] == $chosen}]
} -result {1 1}

test write_time-choose-3 {no candidate inside the target fails the choice} -body {
    set chosen [dict get [choice] wd_w]
    maatilekit::write_time::choose $study [list \
        [format %.2f [expr {$chosen - 0.02}]] [format %.2f [expr {$chosen - 0.01}]]]
} -returnCodes error -match glob -result {no driver width from * um meets 0.5000 ns at *}

test write_time-choose-4 {a width off the grid or outside the range fails, never passes} -body {
    list [catch {maatilekit::write_time::choose $study {1.005 2.0}} first] $first \
        [catch {maatilekit::write_time::check $study ss_125 3.01} second] $second
} -result {1 {driver width 1.005 um is off the 0.01 um grid} 1 {driver width 3.01 um lies outside 0.42 to 3.0 um}}

test write_time-choose-5 {the next smaller candidate and its time at the slowest point are reported} -body {
    lassign [dict get [choice] below] width time
    list [expr {abs($width - ([dict get [choice] wd_w] - 0.01)) < 1e-9}] [expr {$time > 0.5}] \
        [expr {abs($time - [predicted [dict get [choice] point] $width]) < 1e-9}]
} -result {1 1 1}

test write_time-choose-6 {the choice meets the target at all ten points} -body {
    set times [dict get [choice] times]
    list [lsort [dict keys $times]] [expr {[tcl::mathfunc::max {*}[dict values $times]] <= 0.5}]
} -result {{ff_-40 ff_125 fs_-40 fs_125 sf_-40 sf_125 ss_-40 ss_125 tt_-40 tt_125} 1}

# ------------------------------------------------------------------------------
# Slowest point
# ------------------------------------------------------------------------------

test write_time-slowest-1 {the greater of two unequal times is picked in both orders} -body {
    list [maatilekit::write_time::slowest {ss_125 0.49 fs_125 0.51}] \
        [maatilekit::write_time::slowest {fs_125 0.51 ss_125 0.49}]
} -result {{fs_125 0.51} {fs_125 0.51}}

test write_time-slowest-2 {no time or a garbled time fails} -body {
    list [catch {maatilekit::write_time::slowest {}} first] $first \
        [catch {maatilekit::write_time::slowest {ss_125 0.49 fs_125 nan}} second] $second
} -result {1 {no predicted time given} 1 {predicted time 'nan' at fs_125 is not a number}}

# ------------------------------------------------------------------------------
# Room in the window
# ------------------------------------------------------------------------------

test write_time-room-1 {a spread just past the room fails and one just inside passes} -body {
    # share 0.5 and agreement 0.3 leave room for a spread of 0.17949 of the mean
    list [catch {maatilekit::write_time::room 0.5 0.30 0.1796} message] \
        [string match "*fills 100.0 % of the write window" $message] \
        [expr {[maatilekit::write_time::room 0.5 0.30 0.1794] <= 1.0}]
} -result {1 1 1}

test write_time-room-2 {the committed target leaves room for the recorded spread} -body {
    expr {[maatilekit::write_time::room [maatilekit::write_time::setting target_share] \
        [maatilekit::write_time::setting agreement] [maatilekit::write_time::setting spread_cv]] < 1.0}
} -result 1

test write_time-room-3 {a garbled or negative input fails} -body {
    list [catch {maatilekit::write_time::room 0.5 0.3 abc} first] $first \
        [catch {maatilekit::write_time::room 0.5 -0.1 0.05} second] $second
} -result {1 {room: cv 'abc' is not a number of at least zero} 1 {room: agreement '-0.1' is not a number of at least zero}}

test write_time-room-4 {the target is the planned share of the macro's write window} -body {
    list [maatilekit::cycle::value write_window] [maatilekit::write_time::target_ns]
} -result {1.0 0.5}

# ------------------------------------------------------------------------------
# Prediction arithmetic
# ------------------------------------------------------------------------------

test write_time-predict-1 {the prediction falls with width and grows with the storage node load} -body {
    set narrow [predicted ss_125 0.84]
    set wide   [predicted ss_125 1.68]
    set loaded [dict replace $study ss_125 [dict replace [dict get $study ss_125] \
        c_q [expr {2 * [dict get $study ss_125 c_q]}]]]
    set heavy  [maatilekit::write_time::predict_width $loaded ss_125 1.68]
    list [expr {$wide < $narrow}] [expr {$heavy > $wide}]
} -result {1 1}

test write_time-predict-2 {a zero storage node load, a cell that never flips, or a step too long fails} -body {
    set empty [dict replace $study ss_125 [dict replace [dict get $study ss_125] c_q 0]]
    set pullup [dict get $study ss_125 pullup]
    set stiff [dict replace $study ss_125 [dict replace [dict get $study ss_125] \
        pullup [dict replace $pullup k [expr {20 * [dict get $pullup k]}]]]]
    list [catch {maatilekit::write_time::simulate $empty ss_125 [maatilekit::write_time::sizes_of 1.0]} first] \
        $first \
        [catch {maatilekit::write_time::simulate $stiff ss_125 [maatilekit::write_time::sizes_of 1.0]} second] \
        $second \
        [catch {maatilekit::write_time::simulate [dict replace $study ss_125 [dict replace \
            [dict get $study ss_125] c_q 1e-18]] ss_125 [maatilekit::write_time::sizes_of 1.0]} third] \
        [string match "the integration at ss_125 left the supply range at *" $third]
} -result {1 {c_q at ss_125 is 0, not positive} 1 {the cell at ss_125 does not flip within 5.0 ns} 1 1}

test write_time-predict-3 {the fit of a width between two fitted widths lies between them} -body {
    set fits [dict get $study ss_125 fits]
    set low  [dict get [maatilekit::write_time::fit_at $fits n 0.84] k]
    set mid  [dict get [maatilekit::write_time::fit_at $fits n 1.5] k]
    set high [dict get [maatilekit::write_time::fit_at $fits n 3.0] k]
    list [expr {$low < $mid && $mid < $high}] \
        [catch {maatilekit::write_time::fit_at $fits n 3.5} message] $message
} -result {1 1 {width 3.5 um lies outside the fitted widths 0.42 0.84 3.0}}

test write_time-predict-4 {the write is slowest at fs and 125 C, and at ss and 125 C among the specification's points} -body {
    set times [dict get [choice] times]
    set specified [dict filter $times key tt_* ss_* ff_*]
    list [lindex [maatilekit::write_time::slowest $times] 0] \
        [lindex [maatilekit::write_time::slowest $specified] 0]
} -result {fs_125 ss_125}

# ------------------------------------------------------------------------------
# Body coefficient
# ------------------------------------------------------------------------------
# Currents made from the fit with a known coefficient must give it back, and
# the same currents with every threshold shift doubled must give twice it.

proc made_currents {type gamma} {
    set device [maatilekit::write_time::fit_at [dict get $::study ss_125 fits] $type 0.42]
    dict set device gamma $gamma
    set vdd [dict get $::study ss_125 vdd]
    set ratio [expr {0.42 / 0.15}]
    set currents [list]
    foreach body [maatilekit::write_time::setting body_levels] {
        if {$type eq "n"} {
            lappend currents $body [maatilekit::write_time::nfet $device $ratio $vdd $body $vdd]
        } else {
            dict set device well $vdd
            lappend currents $body [maatilekit::write_time::pfet $device $ratio 0 [expr {$vdd - $body}] 0]
        }
    }
    return [list [dict remove $device gamma well] $ratio $vdd $currents]
}

test write_time-body-1 {a known body coefficient is recovered for either polarity} -body {
    set result [list]
    foreach type {n p} gamma {0.50 0.25} {
        lassign [made_currents $type $gamma] device ratio vdd currents
        lappend result [format %.3f [maatilekit::write_time::gamma $type $device $ratio $vdd $currents]]
    }
    set result
} -result {0.500 0.250}

test write_time-body-2 {a current that is not positive fails} -body {
    lassign [made_currents n 0.5] device ratio vdd currents
    maatilekit::write_time::gamma n $device $ratio $vdd [lreplace $currents end end 0.0]
} -returnCodes error -result {n body current at 0.6 V is 0.0, not positive}

# ------------------------------------------------------------------------------
# Agreement limits
# ------------------------------------------------------------------------------

test write_time-agree-1 {the worst pair is found in both orders} -body {
    list [maatilekit::write_time::worst_difference {1.0 1.0 1.5 1.0}] \
        [maatilekit::write_time::worst_difference {1.5 1.0 1.0 1.0}]
} -result {0.5 0.5}

test write_time-agree-2 {a prediction 31 % off the transient fails and 29 % off passes} -body {
    list [catch {maatilekit::write_time::confirm 1.31 1.0} message] \
        [string match "*by 31.0 %, more than 30 %" $message] \
        [expr {abs([maatilekit::write_time::confirm 0.71 1.0] - 0.29) < 1e-9}]
} -result {1 1 1}

test write_time-agree-3 {a pair that cannot be compared fails} -body {
    list [catch {maatilekit::write_time::worst_difference {1.0 0.0}} first] $first \
        [catch {maatilekit::write_time::worst_difference {}} second] $second
} -result {1 {pair 1.0 against 0.0 cannot be compared} 1 {no calculated and simulated pairs given}}

# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

test write_time-input-1 {a capacitance output holding nan fails} -body {
    maatilekit::write_time::capacitances \
        [maatilekit::sizing::text [file join $cases write_time_garbled.out]] 1.62
} -returnCodes error -result {figure c_dl_low_7 was not printed}

test write_time-input-2 {a capacitance output cut short fails} -body {
    maatilekit::write_time::capacitances \
        [maatilekit::sizing::text [file join $cases write_time_truncated.out]] 1.62
} -returnCodes error -result {figure c_bl_low_10 was not printed}

test write_time-input-3 {a body output without its last level fails} -body {
    maatilekit::write_time::body_currents \
        [maatilekit::sizing::text [file join $cases write_time_nobody.out]]
} -returnCodes error -result {figure i_body_p_6 was not printed}

test write_time-input-4 {a run folder without outputs fails} -body {
    maatilekit::write_time::study_from $::root [file join $folder absent]
} -returnCodes error -match glob -result {*sweep output */fits/w0.42/tt/sweep_-40.txt is missing}

test write_time-input-5 {an output that reports an ngspice error fails} -body {
    file mkdir [file join $folder broken body]
    set handle [open [file join $folder broken body run.log] w]
    puts $handle "Error: no such vector v(dn)\ni_body_n_0 = 5.0e-05"
    close $handle
    maatilekit::write_time::log_of [file join $folder broken] body
} -returnCodes error -match glob -result {ngspice reported 'Error: no such vector v(dn)' in *}

test write_time-input-6 {a stored study with a garbled fit fails} -body {
    maatilekit::write_time::study_read [file join $cases write_time_study_garbled.txt]
} -returnCodes error -match glob -result {*: n fit vt at 0.84 um at ss_125 is 'nan', not a number}

test write_time-input-7 {a stored study without one point fails} -body {
    set path [file join $folder nopoint.txt]
    set handle [open $path w]
    puts $handle [dict remove $study fs_125]
    close $handle
    maatilekit::write_time::study_read $path
} -returnCodes error -match glob -result {* has no point fs_125}

# The runs go through sh, so the search path keeps sh and loses ngspice.
test write_time-input-8 {the script fails with a message when ngspice cannot run} -body {
    set bin [file join $folder bin]
    file mkdir $bin
    file link -symbolic [file join $bin sh] [auto_execok sh]
    set path $::env(PATH)
    set ::env(PATH) $bin
    set failed [catch {
        exec [info nameofexecutable] $script --output [file join $folder unused.spice] \
            --folder [file join $folder unused] 2>@1
    } message]
    set ::env(PATH) $path
    list $failed [string match "*size_write_driver:*ngspice*" $message] \
        [file exists [file join $folder unused.spice]]
} -result {1 1 0}

# ------------------------------------------------------------------------------
# Generated sizing file
# ------------------------------------------------------------------------------

test write_time-file-1 {the sizing text has the fixed form} -body {
    maatilekit::write_time::sizing_text [maatilekit::write_time::sizes_of 0.84]
} -result {* generated by sizing/size_write_driver.tcl, do not edit; rerun make sizing-periphery
* ------------------------------------------------------------------------------
* periphery_sizing.spice   column periphery widths and lengths in um
* ------------------------------------------------------------------------------
.param pre_w=0.42 pre_l=0.15 eq_w=0.42 eq_l=0.15
.param mux_nw=0.84 mux_pw=0.84 mux_l=0.15
.param wd_w=0.84 wd_l=0.15 wd_inv_nw=0.42 wd_inv_pw=0.84 wd_inv_l=0.15
}

test write_time-file-2 {the committed driver width is the choice of the stored study} -body {
    set sizes [maatilekit::sizing::read [file join $::root cells periphery_sizing.spice]]
    expr {[maatilekit::sizing::value $sizes wd_w] == [dict get [choice] wd_w]}
} -result 1

# ------------------------------------------------------------------------------
# Hand calculation against ngspice
# ------------------------------------------------------------------------------
# The path current of the fits must fall within 30 % of an ngspice DC run of
# the same devices, so that a factor of 2 fails, and the predicted write time
# within 10 % of a transient of the slice schematic, both at ss and 125 C.

test write_time-spice-1 {the calculated path current agrees with ngspice within 30 %} -body {
    set point  [maatilekit::write_time::point ss_125]
    set output [maatilekit::spice::run [maatilekit::write_time::stack_deck $point] [file join $folder stack]]
    set fresh  [maatilekit::write_time::path_currents $output 1.62]
    set result [list]
    foreach width {0.84 1.68} {
        set simulated [lindex [dict get $fresh $width] end]
        set devices [maatilekit::write_time::devices $study ss_125 [maatilekit::write_time::sizes_of $width]]
        set calculated [maatilekit::write_time::path_current $devices 1.62 1.62]
        puts [format "path current at %s um, bitline at 1.62 V: calculated %.1f uA, ngspice %.1f uA" \
            $width [expr {1e6 * $calculated}] [expr {1e6 * $simulated}]]
        lappend result [expr {abs($calculated / $simulated - 1) <= 0.30}]
    }
    set result
} -result {1 1}

test write_time-spice-2 {the predicted write time agrees with the slice transient within 10 %} -body {
    set width  1.0
    set point  [maatilekit::write_time::point ss_125]
    set output [maatilekit::spice::run [maatilekit::write_time::write_deck $::root $point $width] \
        [file join $folder transient]]
    set simulated [maatilekit::write_time::simulated_ns $output]
    set predicted [predicted ss_125 $width]
    puts [format "write time at %s um, ss and 125 C: predicted %.4f ns, transient %.4f ns" \
        $width $predicted $simulated]
    expr {abs($predicted / $simulated - 1) <= 0.10}
} -result 1

# ------------------------------------------------------------------------------
# Sign-off rows of the extracted write time
# ------------------------------------------------------------------------------
# Each write_time row holds the extracted slice within 30 % of the prediction
# at its own corner and temperature, so its bounds must follow the committed
# width, and the mismatch row must end at the macro's write window.

proc row_block {path name} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    foreach block [lrange [split [string map {"\[\[spec\]\]" \x01} $text] \x01] 1 end] {
        if {[regexp -line {^name\s*=\s*"([^"]+)"} $block -> found] && $found eq $name} {
            return $block
        }
    }
    error "no row named $name in $path"
}

proc row_value {block key} {
    if {![regexp -line "^$key\\s*=\\s*(\[-0-9.\]+)\\s*\$" $block -> value]} {
        error "row has no $key"
    }
    return $value
}

# Point name of a row that names one corner and one temperature.
proc row_point {block} {
    if {![regexp -line {^corners\s*=\s*\["([a-z]+)"\]\s*$} $block -> corner]
            || ![regexp -line {^at\s*=\s*\{temp\s*=\s*\[(-?[0-9]+)\]\}\s*$} $block -> temp]} {
        error "row does not name one corner and one temperature"
    }
    return ${corner}_$temp
}

test write_time-row-1 {every write_time row spans 0.7 to 1.3 times the prediction at its point} -body {
    set width [maatilekit::sizing::value \
        [maatilekit::sizing::read [file join $::root cells periphery_sizing.spice]] wd_w]
    set result [list]
    foreach corner {tt ss ff} {
        foreach word {cold hot} {
            set block [row_block $config write_time_${corner}_$word]
            set point [row_point $block]
            set time  [predicted $point $width]
            lappend result $point [expr {abs([row_value $block min] - 0.7 * $time) < 0.001
                && abs([row_value $block max] - 1.3 * $time) < 0.001}]
        }
    }
    set result
} -result {tt_-40 1 tt_125 1 ss_-40 1 ss_125 1 ff_-40 1 ff_125 1}

test write_time-row-2 {a configuration without the row, or a row without bounds, fails} -body {
    set path [file join $folder norow.toml]
    set handle [open $path w]
    puts $handle "\[\[spec\]\]\nname = \"other\"\nmin = 1\nmax = 2\n\[\[spec\]\]\nname = \"bare\"\nmax = 2"
    close $handle
    list [catch {row_block $path write_time_ss_hot} first] [string match "no row named write_time_ss_hot*" $first] \
        [catch {row_value [row_block $path bare] min} second] $second
} -result {1 1 1 {row has no min}}

test write_time-row-3 {the mismatch rows sample the slowest point of the specification} -body {
    set point [lindex [maatilekit::write_time::slowest [dict filter [dict get [choice] times] key tt_* ss_* ff_*]] 0]
    set block [row_block $config write_time_mismatch]
    list [expr {[row_point $block] eq $point}] [expr {[row_value $block max] == [maatilekit::cycle::value write_window]}] \
        [expr {[row_point [row_block $config slice_errors_mismatch]] eq $point}]
} -result {1 1 1}

cleanupTests
