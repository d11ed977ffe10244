#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# size_write_driver.tcl   write driver width from the predicted write time
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require maatilekit
source [file join $here ratios.tcl]
source [file join $here write_time.tcl]

# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------

set options [maatilekit::sizing::arguments $argv sizing/size_write_driver.tcl]

# ------------------------------------------------------------------------------
# Study, checks and choice
# ------------------------------------------------------------------------------

set folder [maatilekit::sizing::fresh [file normalize [dict get $options --folder]]]

set status [catch {
    set used [maatilekit::write_time::room [maatilekit::write_time::setting target_share] \
        [maatilekit::write_time::setting agreement] [maatilekit::write_time::setting spread_cv]]
    set study     [maatilekit::write_time::study $root $folder]
    maatilekit::write_time::study_write [file join $folder study.txt] $study
    set agreement [maatilekit::write_time::agree $study]
    set choice    [maatilekit::write_time::choose $study [maatilekit::write_time::candidates]]

    set width     [dict get $choice wd_w]
    set simulated [maatilekit::write_time::transients $root $folder $width]
    dict for {name time} $simulated {
        maatilekit::write_time::confirm [dict get $choice times $name] $time
    }
    set summary [maatilekit::write_time::summary $study $choice $agreement $simulated $used]
} message]
if {$status} {
    puts stderr "size_write_driver: $message"
    exit 1
}

puts $summary
maatilekit::sizing::save [file join $folder summary.txt] "$summary\n"

# ------------------------------------------------------------------------------
# Generated sizing file
# ------------------------------------------------------------------------------

maatilekit::sizing::save [dict get $options --output] \
    [maatilekit::write_time::sizing_text [maatilekit::write_time::sizes_of $width]]
