# ------------------------------------------------------------------------------
# build.tcl   Magic entry script that draws and writes one cell
# ------------------------------------------------------------------------------

lappend auto_path lib
package require maatilekit::layout

# ------------------------------------------------------------------------------
# Draw the cell named by CELL
# ------------------------------------------------------------------------------

set status [catch {
    if {![info exists ::env(CELL)]} {
        error "CELL is not set"
    }
    set cell  $::env(CELL)
    set sizes [maatilekit::sizing::read cells/sizing.spice]

    switch -- $cell {
        bitcell       { set size [maatilekit::bitcell::draw $sizes] }
        bitcell_array { set size [maatilekit::tiler::array $sizes] }
        senseamp      {
            set size [maatilekit::senseamp::draw \
                [maatilekit::sizing::read cells/senseamp_sizing.spice]]
        }
        precharge - data_precharge - column_mux - write_driver - tap_strip {
            set plan [maatilekit::tiler::slice_plan $sizes]
            set size [maatilekit::tiler::periphery_cell $cell $plan]
        }
        bit_slice {
            set size [maatilekit::tiler::slice [maatilekit::tiler::slice_plan $sizes]]
        }
        bit_slice_pair - bit_slice_pair_flip {
            set slice [maatilekit::tiler::slice [maatilekit::tiler::slice_plan $sizes]]
            set size  [maatilekit::tiler::slice_pair $cell $slice \
                [expr {$cell eq "bit_slice_pair_flip"}]]
        }
        sram64x4_core - sram64x4 {
            set plan  [maatilekit::tiler::slice_plan $sizes]
            set slice [maatilekit::tiler::slice $plan]
            maatilekit::tiler::slice_pair bit_slice_pair $slice 0
            addpath [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag]
            set size [maatilekit::tiler::core $plan $slice]
            if {$cell eq "sram64x4"} {
                set size [maatilekit::tiler::macro $size]
            }
        }
        default       { error "no procedure draws cell $cell" }
    }
    puts "CELL $cell [dict get $size width] x [dict get $size height] um"

    # full-rule count for the log, sign-off judges the GDS
    load $cell
    drc style drc(full)
    drc check
    drc catchup
    puts "DRC $cell [drc listall count total]"

    maatilekit::draw::write $cell build
} message]

if {$status} {
    puts stderr "build of [expr {[info exists cell] ? $cell : {?}}] failed: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
