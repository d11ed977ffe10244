# ------------------------------------------------------------------------------
# core.tcl   array core: decoders beside four bit slices
# ------------------------------------------------------------------------------

namespace eval maatilekit::tiler {
    namespace path {::maatilekit::draw ::maatilekit::rows}

    # Decoder column, um from the core's left edge. The channel holds one
    # metal 2 track per net that crosses rows; the gap holds the column
    # select lines and keeps the gates' n-well 1.27 um from the slices'.
    variable decoder {
        gnd_strap     0.30
        pwr_strap     0.80
        first_track   1.30
        track_pitch   0.46
        cells_margin  0.40
        row_width     4.60
        gap_first     0.60
        gap_pitch     0.46
        gap_end       0.60
        stub_half     0.115
        pad_long      0.16
        pad_short     0.13
    }
    variable channel {ADDR0 ADDR1 COLEN CP0 ADDR2 ADDR3 ADDR4 ADDR5 WLEN
                      PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3}
    variable select_lines {CSEL0 CSEL1 CSEL2 CSEL3 CSELB0 CSELB1 CSELB2 CSELB3}

    # Widths of the kit's gates, um, from their LEF.
    variable gate_width {
        tapvpwrvgnd_1 0.46  and3_4 4.14  nor2_1 1.38  nor2b_1 2.30  and2_1 2.30
        and2_2 2.76  and3_2 2.76  and3b_2 3.68  inv_2 1.38  nor2_2 2.30  and2b_2 3.22
    }

    # Pin access of each gate in its own unflipped frame: pin, contact x and
    # y on the pin's li1, the y of its metal 1 stub, and the side that the
    # stub leaves by (either: the side of its net's track). Where the stub's
    # y differs from the contact's, a metal 2 jog joins them, because two
    # pins of the gate share one li1 band.
    variable access {
        and3_4  {A 0.24 2.00 2.00 left   B 1.21 0.83 0.83 left   C 1.71 1.24 1.24 left}
        nor2_1  {B 0.26 1.20 1.20 left   A 1.12 1.20 0.60 left   Y 0.26 2.00 2.00 left}
        nor2b_1 {B_N 0.21 0.81 0.81 left A 1.14 1.24 1.24 left   Y 1.94 2.20 2.20 left}
        and2_1  {A 0.23 1.60 1.60 left   B 1.165 1.20 1.20 left  X 1.985 2.20 2.20 left}
        nor2_2  {A 0.30 1.175 1.175 left B 1.50 1.175 0.60 left  Y 1.54 2.00 2.00 left}
        and2b_2 {A_N 0.30 1.40 1.40 left B 1.85 1.80 1.80 left   X 2.59 1.00 1.00 left}
        and2_2  {A 0.24 1.60 1.60 left   B 1.17 1.20 1.20 left   X 2.09 0.80 0.80 either}
        and3_2  {A 0.20 1.16 1.16 left   C 1.18 0.55 0.55 left   B 1.13 2.21 2.21 left
                 X 2.16 1.60 1.60 right}
        and3b_2 {A_N 0.28 1.24 1.24 left C 2.215 0.85 0.85 left B 2.05 2.21 2.21 left
                 X 3.075 1.60 1.60 right}
        inv_2   {A 0.27 1.20 1.20 right  Y 0.69 2.00 2.00 right}
    }

    # The word-line driver's output column, where the via stack meets the
    # word line in either flip.
    variable driver_output 3.405

    # Gates of the rows below the array, from the row next to the array
    # downwards: {gate {pin net ...}}, the second gate at the row's right end.
    # Rows beside the select band hold gates whose stubs all leave to the
    # left, so that no stub meets the select lines' metal 1 into the slices.
    variable periphery_rows {
        {{nor2_2 {A ADDR3 B ADDR2 Y PA0}}    {inv_2 {A CSEL0 Y CSELB0}}}
        {{and2b_2 {A_N ADDR3 B ADDR2 X PA1}}}
        {{and2b_2 {A_N ADDR2 B ADDR3 X PA2}}}
        {{and2_2 {A ADDR3 B ADDR2 X PA3}}    {inv_2 {A CSEL1 Y CSELB1}}}
        {{nor2_2 {A ADDR5 B ADDR4 Y PB0}}    {inv_2 {A CSEL2 Y CSELB2}}}
        {{and2_2 {A ADDR5 B ADDR4 X PB3}}    {inv_2 {A CSEL3 Y CSELB3}}}
        {{and2b_2 {A_N ADDR5 B ADDR4 X PB1}}}
        {{and2b_2 {A_N ADDR4 B ADDR5 X PB2}}}
        {{nor2_2 {A ADDR1 B ADDR0 Y CP0}}}
        {{and2_2 {A CP0 B COLEN X CSEL0}}}
        {{and3b_2 {A_N ADDR1 B ADDR0 C COLEN X CSEL1}}}
        {{and3b_2 {A_N ADDR0 B ADDR1 C COLEN X CSEL2}}}
        {{and3_2 {A ADDR1 B ADDR0 C COLEN X CSEL3}}}
    }
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc maatilekit::tiler::decoder_value {name} {
    variable decoder
    return [dict get $decoder $name]
}

proc maatilekit::tiler::kit_cell {gate} {
    return sky130_fd_sc_hd__$gate
}

# x of a channel track or a gap line by net name.
proc maatilekit::tiler::track_x {net} {
    variable channel
    variable select_lines
    set index [lsearch -exact $channel $net]
    if {$index >= 0} {
        return [snap [expr {[decoder_value first_track] + $index * [decoder_value track_pitch]}]]
    }
    set index [lsearch -exact $select_lines $net]
    if {$index >= 0} {
        return [snap [expr {[cells_end] + [decoder_value gap_first] + $index * [decoder_value gap_pitch]}]]
    }
    error "net $net has no track"
}

proc maatilekit::tiler::cells_x {} {
    variable channel
    return [snap [expr {[decoder_value first_track] + ([llength $channel] - 1) * [decoder_value track_pitch]
        + [decoder_value cells_margin]}]]
}

proc maatilekit::tiler::cells_end {} {
    return [snap [expr {[cells_x] + [decoder_value row_width]}]]
}

proc maatilekit::tiler::slices_x {} {
    variable select_lines
    return [snap [expr {[cells_end] + [decoder_value gap_first]
        + ([llength $select_lines] - 1) * [decoder_value gap_pitch] + [decoder_value gap_end]}]]
}

# Metal 1 stub from x1 to x2 at y, with a via pad on the metal 2 end.
proc maatilekit::tiler::stub {x1 x2 y} {
    set half [decoder_value stub_half]
    rect metal1 [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# Metal 2 line between two via centres, past each via by the end rule.
proc maatilekit::tiler::via_line {x y1 y2} {
    set end 0.16
    line $x [expr {min($y1, $y2) - $end}] [expr {max($y1, $y2) + $end}]
}

proc maatilekit::tiler::via_pad {x y} {
    set long  [decoder_value pad_long]
    set short [decoder_value pad_short]
    square via1 $x $y
    rect metal1 [expr {$x - $long}] [expr {$y - $short}] [expr {$x + $long}] [expr {$y + $short}]
}

# ------------------------------------------------------------------------------
# One gate and its pin connections
# ------------------------------------------------------------------------------
# A gate in a row at y_row, flipped when the row is, with its pins joined to
# their nets: left stubs end on the net's channel track, right stubs on its
# gap line. Contacts land on the gate's own li1 pins.

proc maatilekit::tiler::gate {gate x y_row flip nets} {
    variable access
    variable used
    set height 2.72
    place [kit_cell $gate] $x [expr {$flip ? $y_row + $height : $y_row}] [expr {$flip ? "v" : "none"}]
    if {![dict exists $access $gate]} {
        return
    }
    foreach {pin px py sy side} [dict get $access $gate] {
        if {![dict exists $nets $pin]} {
            continue
        }
        set net [dict get $nets $pin]
        set xc  [expr {$x + $px}]
        set yc  [expr {$flip ? $y_row + $height - $py : $y_row + $py}]
        set ys  [expr {$flip ? $y_row + $height - $sy : $y_row + $sy}]
        set xt  [track_x $net]
        if {$side eq "either"} {
            set side [expr {$xt < $xc ? "left" : "right"}]
        }

        square mcon $xc $yc
        if {$yc != $ys} {
            via_pad $xc $yc
            via_line $xc $yc $ys
            via_pad $xc $ys
        }
        stub $xt [expr {$side eq "left" ? $xc + 0.145 : $xc - 0.145}] $ys
        via_pad $xt $ys
        lappend used($net) $ys
    }
}

# ------------------------------------------------------------------------------
# One standard-cell row of the decoder column
# ------------------------------------------------------------------------------
# The row carries a tap cell at its left end, the n-well across its whole
# width so that the gates' wells merge, and its rails from the supply straps
# to x_rail.

proc maatilekit::tiler::decoder_row {y_row flip gates x_rail} {
    variable gate_width
    set height 2.72
    set x [cells_x]
    gate tapvpwrvgnd_1 $x $y_row $flip {}
    set x [expr {$x + [dict get $gate_width tapvpwrvgnd_1]}]

    foreach entry $gates {
        lassign $entry name nets
        gate $name $x $y_row $flip $nets
        set x [expr {$x + [dict get $gate_width $name]}]
    }
    if {$x > [cells_end] + 1e-9} {
        error "the gates of the row at $y_row um overrun the decoder column"
    }

    set well_low  [expr {$flip ? $y_row - 0.19 : $y_row + 1.305}]
    set well_high [expr {$flip ? $y_row + $height - 1.305 : $y_row + $height + 0.19}]
    rect nwell [expr {[cells_x] - 0.19}] $well_low [expr {[cells_end] + 0.19}] $well_high
    foreach y_rail [list $y_row [expr {$y_row + $height}]] {
        rect metal1 [expr {[decoder_value gnd_strap] - 0.16}] [expr {$y_rail - 0.24}] \
            $x_rail [expr {$y_rail + 0.24}]
    }
}

# ------------------------------------------------------------------------------
# Draw cell sram64x4_core
# ------------------------------------------------------------------------------

proc maatilekit::tiler::core {plan slice} {
    variable channel
    variable select_lines
    variable periphery_rows
    variable driver_output
    variable used
    namespace upvar ::maatilekit::rows via2_half via2_half rule rule

    ::array unset used
    set s_width [dict get $slice width]
    set height  [dict get $slice height]
    set rows    [dict get $slice rows]
    set cell    [dict get $plan cell]
    set ch      [dict get $cell height]
    set x_s     [slices_x]

    # heights of the slice rows from its pin list
    set y_array [expr {$height - $rows * $ch}]
    set pins    [dict create]
    foreach {name layer x y} [dict get $slice pins] {
        dict set pins $name [list $layer $x $y]
    }

    new_cell sram64x4_core
    place bit_slice_pair $x_s 0 none
    place bit_slice_pair [expr {$x_s + 2 * $s_width}] 0 none

    # ------------------------------------------------------------------
    # Word-line drivers beside the array rows
    # ------------------------------------------------------------------

    set x_driver [expr {[cells_x] + 0.46}]
    set m3_half  [expr {$via2_half + $rule(m3_via2)}]
    for {set row 0} {$row < $rows} {incr row} {
        set flip  [expr {$row % 2}]
        set y_row [expr {$y_array + $row * $ch}]
        set nets  [list A PA[expr {$row % 4}] B PB[expr {$row / 4}] C WLEN]
        decoder_row $y_row $flip [list [list and3_4 $nets]] [expr {$x_s + 0.1}]

        # output stack from li1 to the word line in metal 3
        set y_word [lindex [dict get $pins WL$row] 2]
        set x_out  [expr {$x_driver + $driver_output}]
        square mcon $x_out $y_word
        via_pad $x_out $y_word
        via2_at $x_out $y_word
        rect metal3 [expr {$x_out - $m3_half}] [expr {$y_word - $m3_half}] \
            [expr {$x_s + 0.1}] [expr {$y_word + $m3_half}]
        label WL$row c metal3
    }

    # ------------------------------------------------------------------
    # Predecoders and column decoder below the array
    # ------------------------------------------------------------------

    set index 1
    foreach gates $periphery_rows {
        set y_row [expr {$y_array - $index * $ch}]
        set flip  [expr {$index % 2}]
        if {$y_row < 0} {
            error "the decoder rows reach below the core"
        }
        decoder_row $y_row $flip $gates [cells_end]
        incr index
    }
    set y_lowest [expr {$y_array - [llength $periphery_rows] * $ch}]

    # ------------------------------------------------------------------
    # Channel tracks and supply straps
    # ------------------------------------------------------------------
    # Inputs run from the core's lower edge, where their ports sit; the
    # predecoder outputs from their own row up to the last array row.

    set y_top  [expr {$y_array + $rows * $ch}]
    foreach net $channel {
        set ys [list]
        foreach y [used_at $net] {
            lappend ys $y
        }
        if {[string match ADDR* $net] || $net in {COLEN WLEN}} {
            lappend ys 0.16
        }
        set ys [lsort -real $ys]
        via_line [track_x $net] [lindex $ys 0] [lindex $ys end]
    }
    foreach net {VGND VPWR} strap {gnd_strap pwr_strap} {
        set x [decoder_value $strap]
        via_line $x $y_lowest $y_top
        set count [expr {round(($y_top - $y_lowest) / $ch)}]
        for {set rail 0} {$rail <= $count} {incr rail} {
            set y_rail [expr {$y_lowest + $rail * $ch}]
            set kind [expr {round(($y_rail - $y_array) / $ch) % 2 ? "VPWR" : "VGND"}]
            if {$kind eq $net} {
                square via1 $x $y_rail
            }
        }
    }

    # ------------------------------------------------------------------
    # Column select lines in the gap
    # ------------------------------------------------------------------

    foreach net $select_lines {
        set y_track [lindex [dict get $pins $net] 2]
        set ys [concat [used_at $net] [list $y_track]]
        set ys [lsort -real $ys]
        set x  [track_x $net]
        via_line $x [lindex $ys 0] [lindex $ys end]
        via_pad $x $y_track
        stub $x [expr {$x_s + 0.1}] $y_track
        label $net c metal1
    }

    # ------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------

    foreach net $channel {
        if {[string match ADDR* $net] || $net in {COLEN WLEN}} {
            pin_at $net metal2 [track_x $net] 0.2
        } else {
            area [expr {[track_x $net] - 0.05}] [expr {$y_top - 0.5}] \
                [expr {[track_x $net] + 0.05}] [expr {$y_top - 0.4}]
            label $net c metal2
        }
    }
    # Ports and, for the metal 3 lines, the x range that a via from above
    # may take: the shared lines cross every slice, and each DIN line runs
    # from 0.4 um inside its slice's left edge to 0.4 um inside its right.
    set width [expr {$x_s + 4 * $s_width}]
    set ports   [dict create]
    set windows [dict create]
    foreach net $channel {
        if {[string match ADDR* $net] || $net in {COLEN WLEN}} {
            dict set ports $net [list metal2 [track_x $net] 0.0]
        }
    }
    foreach name {PCH_B DPCH_B WDEN SAE} {
        lassign [dict get $pins $name] layer x y
        pin_at $name $layer [expr {$x_s + $x}] $y
        dict set ports $name [list $layer [expr {$x_s + $x}] $y]
        dict set windows $name [list [expr {$x_s + 0.25}] [expr {$width - 0.25}]]
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        set x0 [expr {$x_s + $bit * $s_width}]
        foreach name {DIN OUT OUTB} {
            lassign [dict get $pins $name] layer x y
            pin_at $name$bit $layer [expr {$x0 + $x}] $y
            dict set ports $name$bit [list $layer [expr {$x0 + $x}] $y]
        }
        dict set windows DIN$bit [list [expr {$x0 + 0.65}] [expr {$x0 + $s_width - 0.65}]]
    }
    pin_at VGND metal2 [decoder_value gnd_strap] [expr {$y_lowest + 1.0}]
    pin_at VPWR metal2 [decoder_value pwr_strap] [expr {$y_lowest + 1.0}]

    boundary $width $height
    return [dict create width [snap $width] height [snap $height] pins $ports windows $windows]
}

# y of every stub that ends on the net's track or line, as gate drew them.
proc maatilekit::tiler::used_at {net} {
    variable used
    if {![info exists used($net)]} {
        error "net $net has no connection in the decoder column"
    }
    return $used($net)
}
