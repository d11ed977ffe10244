# ------------------------------------------------------------------------------
# write_time_skewed.tcl   extracted write time at the skewed processes
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require maatilekit

set folder    [file join $root build studies write_time_skewed]
set extracted [file join $root build extracted bit_slice.spice]
set deck      [file join $root benches write_time.sp]
set seeds     20
set jobs      4

# The netlist carries the nominal extracted parasitics of signoff extract,
# since no sign-off corner has a skewed process.
if {![file readable $extracted]} {
    error "$extracted is missing, run 'signoff extract signoff/sram64x4.toml bit_slice'"
}
file delete -force $folder
file mkdir $folder

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# The kit's _mm sections switch device mismatch on, and each seed draws one
# sample. The nominal runs use the plain sections.

proc text_of {deck extracted process temp seed} {
    set handle [open $deck r]
    set lines [split [read -nonewline $handle] \n]
    close $handle
    set header [maatilekit::spice::header $process 1.62 $temp]
    set header [string map [list ".option seed=1" ".option seed=$seed"] $header]
    return [join [list [lindex $lines 0] $header ".include \"$extracted\"" \
        {*}[lrange $lines 1 end]] \n]
}

set runs  [list]
set cases [list]
foreach process {sf fs} {
    foreach temp {-40 125} {
        lappend runs [list [text_of $deck $extracted $process $temp 1] \
            [file join $folder ${process}_$temp]]
        lappend cases [list $process $temp nominal]
    }
}
for {set seed 1} {$seed <= $seeds} {incr seed} {
    lappend runs [list [text_of $deck $extracted fs_mm 125 $seed] \
        [file join $folder fs_125_seed$seed]]
    lappend cases [list fs 125 $seed]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set sampled [list]
foreach case $cases output [maatilekit::spice::run_many $runs $jobs] {
    lassign $case process temp seed
    set time [maatilekit::spice::figure [maatilekit::spice::figures $output] t_write_ns]
    if {$seed eq "nominal"} {
        puts [format "%-3s %4s C  1.62 V  t_write %.4f ns" $process $temp $time]
    } else {
        lappend sampled $time
    }
}

set count [llength $sampled]
set mean  [expr {[tcl::mathop::+ {*}$sampled] / $count}]
set sum   0.0
foreach time $sampled {
    set sum [expr {$sum + ($time - $mean) ** 2}]
}
set sigma [expr {sqrt($sum / ($count - 1))}]
puts [format "fs  125 C  1.62 V  %d seeds: mean %.4f ns, sigma %.4f ns, worst %.4f ns,\
    mean plus three sigma %.4f ns" $count $mean $sigma [tcl::mathfunc::max {*}$sampled] \
    [expr {$mean + 3 * $sigma}]]
