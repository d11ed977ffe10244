# ------------------------------------------------------------------------------
# control.tcl   clocked control below the core, and the macro
# ------------------------------------------------------------------------------

namespace eval maatilekit::tiler {
    namespace path {::maatilekit::draw ::maatilekit::rows}

    # Control floorplan, um. Rows of kit gates stand below the core between
    # routing channels: a pin rises in metal 2 to a horizontal metal 3
    # track of the channel above its row or drops to the one below, and
    # nets that reach more than one channel climb in metal 4.
    variable control_plan {
        row_height     2.72
        first_x        1.38
        site           0.46
        tap_every      12.0
        column_space   0.48
        pad_half_x     0.16
        pad_half_y     0.13
        pad_low        0.51
        pad_high       2.21
        m1_space       0.14
        track_pitch    0.68
        track_half     0.17
        track_end      0.20
        track_least    0.76
        track_gap      0.40
        channel_edge   0.45
        core_channel   2.00
        m4_space       0.72
        m4_half        0.17
        bottom_margin  0.30
        strap_top      2.00
    }

    # Rows from the core downwards: {instance gate {pin net ...}}. The pins
    # and nets repeat the control of the generated macro netlist, which LVS
    # compares with this table.
    variable control_rows {
        {
            {XCOL buf_4   {A ACTIVE X COLEN}}
            {XWLB buf_8   {A WLGO X WLEN}}
            {XSAB buf_4   {A SAGO X SAE}}
            {XWDB buf_4   {A WDGO X WDEN}}
            {XPCB buf_8   {A PCGO X PCH_B}}
            {XDPB buf_4   {A PCGO X DPCH_B}}
            {XLQ0 nor2_2  {A OUTB0 B QB0 Y Q0}}
            {XLB0 nor2_2  {A OUT0 B Q0 Y QB0}}
            {XOB0 buf_4   {A Q0 X DOUT0}}
            {XLQ1 nor2_2  {A OUTB1 B QB1 Y Q1}}
            {XLB1 nor2_2  {A OUT1 B Q1 Y QB1}}
            {XOB1 buf_4   {A Q1 X DOUT1}}
            {XLQ2 nor2_2  {A OUTB2 B QB2 Y Q2}}
            {XLB2 nor2_2  {A OUT2 B Q2 Y QB2}}
            {XOB2 buf_4   {A Q2 X DOUT2}}
            {XLQ3 nor2_2  {A OUTB3 B QB3 Y Q3}}
            {XLB3 nor2_2  {A OUT3 B Q3 Y QB3}}
            {XOB3 buf_4   {A Q3 X DOUT3}}
        }
        {
            {XCYC dfrtp_2         {CLK GCLK D VPWR RESET_B RST_B Q ACTIVE}}
            {XDC0 buf_1           {A ACTIVE X DEC}}
            {XWLG and2_1          {A ACTIVE B DEC X WLGO}}
            {XSAG and3b_1         {A_N WEQ B WLGO C WLEN X SAGO}}
            {XWDG and2_1          {A WEQ B WLGO X WDGO}}
            {XRC0 clkdlybuf4s50_1 {A WLGO X RC0}}
            {XRC1 clkdlybuf4s50_1 {A RC0 X RC1}}
            {XRC2 clkdlybuf4s50_1 {A RC1 X RDLY}}
            {XRSI inv_1           {A RDLY Y RST_B}}
            {XPC0 clkdlybuf4s50_1 {A WLGO X PDLY}}
            {XPCG or2_1           {A ACTIVE B PDLY X PCGO}}
        }
        {
            {XCG  dlclkp_4 {CLK CLK GATE CS GCLK GCLK}}
            {XHLD or2_4    {A ACTIVE B WLGO X HOLD}}
            {XRA0 sdfxtp_2 {CLK GCLK D ADDR0 SCD AQ0 SCE HOLD Q AQ0}}
            {XRA1 sdfxtp_2 {CLK GCLK D ADDR1 SCD AQ1 SCE HOLD Q AQ1}}
            {XRA2 sdfxtp_2 {CLK GCLK D ADDR2 SCD AQ2 SCE HOLD Q AQ2}}
            {XRA3 sdfxtp_2 {CLK GCLK D ADDR3 SCD AQ3 SCE HOLD Q AQ3}}
        }
        {
            {XRA4 sdfxtp_2 {CLK GCLK D ADDR4 SCD AQ4 SCE HOLD Q AQ4}}
            {XRA5 sdfxtp_2 {CLK GCLK D ADDR5 SCD AQ5 SCE HOLD Q AQ5}}
            {XRD0 sdfxtp_1 {CLK GCLK D DIN0 SCD DQ0 SCE HOLD Q DQ0}}
            {XRD1 sdfxtp_1 {CLK GCLK D DIN1 SCD DQ1 SCE HOLD Q DQ1}}
            {XRD2 sdfxtp_1 {CLK GCLK D DIN2 SCD DQ2 SCE HOLD Q DQ2}}
        }
        {
            {XRD3 sdfxtp_1 {CLK GCLK D DIN3 SCD DQ3 SCE HOLD Q DQ3}}
            {XRWE sdfxtp_1 {CLK GCLK D WE SCD WEQ SCE HOLD Q WEQ}}
        }
    }

    # Macro ports carried by control nets; each leaves by its track at the
    # macro's left edge.
    variable control_ports {CLK CS WE ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5
                            DIN0 DIN1 DIN2 DIN3 DOUT0 DOUT1 DOUT2 DOUT3}

    # Inner nets labelled in the top cell, because only those keep their
    # names in a bench run on a layout with a planted fault.
    variable control_labels {GCLK RST_B}

    # Core ports and the control nets that drive or read them.
    variable core_nets {
        ADDR0 AQ0  ADDR1 AQ1  ADDR2 AQ2  ADDR3 AQ3  ADDR4 AQ4  ADDR5 AQ5
        WLEN WLEN  COLEN COLEN  PCH_B PCH_B  DPCH_B DPCH_B  WDEN WDEN  SAE SAE
        DIN0 DQ0  DIN1 DQ1  DIN2 DQ2  DIN3 DQ3
        OUT0 OUT0  OUT1 OUT1  OUT2 OUT2  OUT3 OUT3
        OUTB0 OUTB0  OUTB1 OUTB1  OUTB2 OUTB2  OUTB3 OUTB3
    }

    variable kit_views
}

proc maatilekit::tiler::control_value {name} {
    variable control_plan
    return [dict get $control_plan $name]
}

# y in the macro of a y measured from the core's lower edge
proc maatilekit::tiler::up {y} {
    variable control_lift
    return [snap [expr {$y + $control_lift}]]
}

# y from the core's lower edge of a net's track in a channel
proc maatilekit::tiler::track_at {channel net} {
    variable channel_tops
    variable channel_tracks
    return [expr {[dict get $channel_tops $channel]
        - [dict get $channel_tracks $channel,$net] * [control_value track_pitch]}]
}

# ------------------------------------------------------------------------------
# Kit gate views
# ------------------------------------------------------------------------------
# Widths, pin shapes and metal 1 obstructions of each gate come from the
# kit's own LEF at build time.

proc maatilekit::tiler::kit_view {gate} {
    variable kit_views
    if {![info exists kit_views]} {
        set text [maatilekit::sizing::text \
            [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]]
        set kit_views [dict create]
        set macro ""
        set section ""
        set layer ""
        foreach line [split $text \n] {
            set words [regexp -all -inline {\S+} $line]
            switch -- [lindex $words 0] {
                MACRO {
                    set macro [lindex $words 1]
                    dict set kit_views $macro [dict create width 0 pins {} obstruction {}]
                }
                SIZE {
                    if {$macro ne ""} {
                        dict set kit_views $macro width [lindex $words 1]
                    }
                }
                PIN   { set section pin:[lindex $words 1] }
                OBS   { set section obstruction }
                LAYER { set layer [lindex $words 1] }
                RECT {
                    if {$macro eq "" || $layer ni {li1 met1}} {
                        continue
                    }
                    set box [lrange $words 1 4]
                    if {$section eq "obstruction"} {
                        if {$layer eq "met1"} {
                            dict with kit_views $macro {
                                lappend obstruction $box
                            }
                        }
                    } elseif {[string match pin:* $section]} {
                        set pin [string range $section 4 end]
                        if {$pin in {VGND VPWR VNB VPB}} {
                            continue
                        }
                        set pins [dict get $kit_views $macro pins]
                        dict lappend pins $pin [list $layer {*}$box]
                        dict set kit_views $macro pins $pins
                    }
                }
                END {
                    if {[lindex $words 1] eq $macro} {
                        set macro ""
                    }
                    if {[llength $words] == 1 || [string match pin:* $section]} {
                        set layer ""
                    }
                }
            }
        }
    }
    set name [kit_cell $gate]
    if {![dict exists $kit_views $name]} {
        error "the kit LEF has no gate $name"
    }
    return [dict get $kit_views $name]
}

# ------------------------------------------------------------------------------
# Geometry tests
# ------------------------------------------------------------------------------

proc maatilekit::tiler::inside {x1 y1 x2 y2 box} {
    lassign $box bx1 by1 bx2 by2
    return [expr {$x1 >= $bx1 - 1e-6 && $y1 >= $by1 - 1e-6 && $x2 <= $bx2 + 1e-6 && $y2 <= $by2 + 1e-6}]
}

proc maatilekit::tiler::apart {box other space} {
    lassign $box x1 y1 x2 y2
    lassign $other ox1 oy1 ox2 oy2
    return [expr {$x2 + $space <= $ox1 + 1e-6 || $ox2 + $space <= $x1 + 1e-6
               || $y2 + $space <= $oy1 + 1e-6 || $oy2 + $space <= $y1 + 1e-6}]
}

# Whether the boxes together cover box, by cutting it down piece by piece.
proc maatilekit::tiler::covered {box boxes} {
    set pieces [list $box]
    foreach cover $boxes {
        lassign $cover cx1 cy1 cx2 cy2
        set next [list]
        foreach piece $pieces {
            lassign $piece x1 y1 x2 y2
            if {$x2 <= $cx1 + 1e-6 || $cx2 <= $x1 + 1e-6 || $y2 <= $cy1 + 1e-6 || $cy2 <= $y1 + 1e-6} {
                lappend next $piece
                continue
            }
            if {$x1 < $cx1 - 1e-6} { lappend next [list $x1 $y1 $cx1 $y2] }
            if {$x2 > $cx2 + 1e-6} { lappend next [list $cx2 $y1 $x2 $y2] }
            set mx1 [expr {max($x1, $cx1)}]
            set mx2 [expr {min($x2, $cx2)}]
            if {$y1 < $cy1 - 1e-6} { lappend next [list $mx1 $y1 $mx2 $cy1] }
            if {$y2 > $cy2 + 1e-6} { lappend next [list $mx1 $cy2 $mx2 $y2] }
        }
        set pieces $next
        if {![llength $pieces]} {
            return 1
        }
    }
    return [expr {![llength $pieces]}]
}

# ------------------------------------------------------------------------------
# Pin access
# ------------------------------------------------------------------------------
# A pin is reached at a point of its own shape by a contact stack and a
# metal 1 pad, clear of the gate's and its neighbours' metal 1 and of the
# rails. A metal 1 pin takes its via where its own
# shapes already enclose it, with no pad, because a pad beside a notched
# pin leaves a notch narrower than the metal 1 spacing. Returns the
# candidates of one pin, the best point of each column, the nearest to the
# pin's shape centre first.

proc maatilekit::tiler::pin_candidates {view pin net x0 blocks} {
    set half_x [control_value pad_half_x]
    set half_y [control_value pad_half_y]
    set space  [control_value m1_space]
    set low    [control_value pad_low]
    set high   [control_value pad_high]
    set height [control_value row_height]
    set cut    0.085
    set own    [list]
    set shapes [list]

    foreach shape [dict get $view pins $pin] {
        lassign $shape layer bx1 by1 bx2 by2
        set box [list [expr {$x0 + $bx1}] $by1 [expr {$x0 + $bx2}] $by2]
        lappend shapes [list $layer $box]
        if {$layer eq "met1"} {
            lappend own $box
        }
    }

    set best [dict create]
    foreach shape $shapes {
        lassign $shape layer box
        lassign $box bx1 by1 bx2 by2
        set cx [expr {($bx1 + $bx2) / 2.0}]
        set cy [expr {($by1 + $by2) / 2.0}]
        set margin [expr {$layer eq "met1" ? 0.0 : $cut}]
        for {set x [expr {$bx1 + $margin}]} {$x <= $bx2 - $margin + 1e-6} {set x [expr {$x + 0.01}]} {
            set x [snap $x]
            set y_first [expr {max($by1 + $margin, $low)}]
            set y_last  [expr {min($by2 - $margin, $high)}]
            for {set y $y_first} {$y <= $y_last + 1e-6} {set y [expr {$y + 0.01}]} {
                set y [snap $y]
                set pad [list [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]]
                set padded [expr {$layer eq "li1"}]
                if {$layer eq "met1"} {
                    set upright [list [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]]
                    if {![covered $pad $own] && ![covered $upright $own]} {
                        # the pad must swallow the whole end of the pin
                        set tab 0
                        foreach piece $own {
                            lassign $piece px1 py1 px2 py2
                            if {[inside {*}$piece $pad]} {
                                set tab 1
                            } elseif {$px1 >= [lindex $pad 0] - 1e-6 && $px2 <= [lindex $pad 2] + 1e-6} {
                                set tab 0
                                break
                            }
                        }
                        if {!$tab} {
                            continue
                        }
                        set padded 1
                    }
                }
                set clear 1
                foreach block $blocks {
                    if {![apart $pad $block $space]} {
                        set clear 0
                        break
                    }
                }
                if {!$clear} {
                    continue
                }
                set score [expr {abs($x - $cx) + 0.5 * abs($y - $cy)}]
                if {![dict exists $best $x] || $score < [lindex [dict get $best $x] 0] - 1e-9} {
                    dict set best $x [list $score $x $y $layer $pad $padded]
                }
            }
        }
    }
    set candidates [list]
    foreach direction {up down} penalty {0.0 10.0} {
        foreach entry [lsort -real -index 0 [dict values $best]] {
            lassign $entry score x y layer pad padded
            lappend candidates [dict create pin $pin net $net x $x y $y layer $layer \
                pad $pad padded $padded own $own direction $direction]
        }
    }
    return $candidates
}

# Whether a pin's column clears the columns taken in its row. Columns going
# the same way keep column_space, because they pass each other's pads, and
# pads that far apart cannot touch. A rising and a dropping column may
# share x only where the dropping pin lies a via stack below the rising one.
proc maatilekit::tiler::column_clear {point taken} {
    set space [control_value column_space]
    set stack 0.46
    set x [dict get $point x]
    set y [dict get $point y]
    set direction [dict get $point direction]
    foreach other $taken {
        lassign $other other_x other_y other_direction
        if {abs($other_x - $x) >= $space - 1e-6} {
            continue
        }
        if {$other_direction eq $direction} {
            return 0
        }
        set rising_y  [expr {$direction eq "up" ? $y : $other_y}]
        set dropping_y [expr {$direction eq "up" ? $other_y : $y}]
        if {$rising_y - $dropping_y < $stack - 1e-6} {
            return 0
        }
    }
    return 1
}

# Columns for every pin of one gate, by depth-first search over each pin's
# candidates, or an empty list when none fit. A pin rises to the channel
# above its row or, failing that, drops to the one below.
proc maatilekit::tiler::gate_access {candidates taken} {
    if {![llength $candidates]} {
        return [list]
    }
    set rest [lrange $candidates 1 end]
    foreach point [lindex $candidates 0] {
        if {![column_clear $point $taken]} {
            continue
        }
        set mark [list [dict get $point x] [dict get $point y] [dict get $point direction]]
        if {![llength $rest]} {
            return [list $point]
        }
        set found [gate_access $rest [concat $taken [list $mark]]]
        if {[llength $found]} {
            return [concat [list $point] $found]
        }
    }
    return [list]
}

# Blocks of one placed gate: its metal 1 obstructions and its metal 1 pins.
proc maatilekit::tiler::gate_blocks {view x0} {
    set blocks [list]
    foreach box [dict get $view obstruction] {
        lassign $box bx1 by1 bx2 by2
        lappend blocks [list [expr {$x0 + $bx1}] $by1 [expr {$x0 + $bx2}] $by2]
    }
    dict for {pin shapes} [dict get $view pins] {
        foreach shape $shapes {
            lassign $shape layer bx1 by1 bx2 by2
            if {$layer eq "met1"} {
                lappend blocks [list [expr {$x0 + $bx1}] $by1 [expr {$x0 + $bx2}] $by2 $pin]
            }
        }
    }
    return $blocks
}

# ------------------------------------------------------------------------------
# Placement of one row
# ------------------------------------------------------------------------------
# Gates are placed left to right on the site grid, each moved right until
# every pin finds access, with a tap cell before any gate that would end
# more than tap_every past the last tap. Returns the placements, the pin
# accesses and the row's end.

proc maatilekit::tiler::place_row {gates blocked} {
    set site    [control_value site]
    set height  [control_value row_height]
    set x       [control_value first_x]
    # columns that reach the channel above from elsewhere count as rising
    # columns of infinite height, so that no pin of the row rises beside them
    set columns [lmap column $blocked {list $column 1e3 up}]
    set rails   [list [list -1e3 -0.24 1e3 0.24] [list -1e3 [expr {$height - 0.24}] 1e3 [expr {$height + 0.24}]]]
    set blocks  $rails
    set pads    [list]
    set placed  [list]
    set access  [list]
    set last_tap -1e3

    foreach entry $gates {
        lassign $entry instance gate nets
        set view  [kit_view $gate]
        set width [dict get $view width]
        set found 0
        for {set attempt 0} {$attempt < 40} {incr attempt} {
            if {$x + $width - $last_tap > [control_value tap_every]} {
                lappend placed [list TAP[llength $placed] tapvpwrvgnd_1 $x]
                set last_tap $x
                set x [expr {$x + [dict get [kit_view tapvpwrvgnd_1] width]}]
            }
            set own_blocks [gate_blocks $view $x]
            set all_blocks [concat $blocks $own_blocks]

            # the gate's own metal 1 must clear the pads already drawn
            set clear 1
            foreach block $own_blocks {
                foreach pad $pads {
                    if {![apart [lrange $block 0 3] $pad [control_value m1_space]]} {
                        set clear 0
                    }
                }
            }
            if {!$clear} {
                set x [expr {$x + $site}]
                continue
            }
            set candidates [list]
            foreach {pin net} $nets {
                if {![dict exists $view pins $pin]} {
                    error "gate $gate has no pin $pin"
                }
                # metal 1 of this pin itself is no block to its own pad
                set others [list]
                foreach block $all_blocks {
                    if {[llength $block] == 5 && [lindex $block 4] eq $pin} {
                        continue
                    }
                    lappend others [lrange $block 0 3]
                }
                lappend candidates [pin_candidates $view $pin $net $x $others]
            }
            set trial_access [gate_access $candidates $columns]
            if {[llength $trial_access] == [llength $candidates]} {
                set trial_columns $columns
                set trial_blocks  $all_blocks
                set trial_access  [lmap point $trial_access {dict set point instance $instance}]
                foreach point $trial_access {
                    lappend trial_columns [list [dict get $point x] [dict get $point y] \
                        [dict get $point direction]]
                    lappend trial_blocks [dict get $point pad]
                }
                set found 1
                break
            }
            set x [expr {$x + $site}]
        }
        if {!$found} {
            error "no pin access for $instance ($gate) in its row"
        }
        lappend placed [list $instance $gate $x]
        set columns $trial_columns
        set blocks  $trial_blocks
        lappend pads {*}[lmap point $trial_access {dict get $point pad}]
        lappend access {*}$trial_access
        set x [expr {$x + $width}]
    }
    return [dict create placed $placed access $access end $x]
}

# ------------------------------------------------------------------------------
# Channel tracks
# ------------------------------------------------------------------------------
# Left-edge assignment: each net's span in a channel takes the first track
# whose last span ends track_gap before it starts.

proc maatilekit::tiler::assign_tracks {spans} {
    set gap    [control_value track_gap]
    set order  [lsort -real -index 1 $spans]
    set ends   [list]
    set tracks [dict create]
    foreach span $order {
        lassign $span net x1 x2
        set chosen -1
        for {set index 0} {$index < [llength $ends]} {incr index} {
            if {[lindex $ends $index] + $gap <= $x1 + 1e-6} {
                set chosen $index
                break
            }
        }
        if {$chosen < 0} {
            lappend ends $x2
            set chosen [expr {[llength $ends] - 1}]
        } else {
            lset ends $chosen $x2
        }
        dict set tracks $net $chosen
    }
    return [list $tracks [llength $ends]]
}

# ------------------------------------------------------------------------------
# Draw cell sram64x4
# ------------------------------------------------------------------------------
# The core stands on the control. Core ports on metal 2 at its lower edge
# drop into the top channel; those on metal 3 inside the core are reached
# by metal 4 columns over the slices, within the x range of their line.

proc maatilekit::tiler::macro {core} {
    variable control_rows
    variable control_ports
    variable control_labels
    variable core_nets
    namespace upvar ::maatilekit::rows via2_half via2_half

    set height   [control_value row_height]
    set pitch    [control_value track_pitch]
    set half     [control_value track_half]
    set end      [control_value track_end]
    set edge     [control_value channel_edge]
    set m4_half  [control_value m4_half]
    set width    [dict get $core width]
    set pins     [dict get $core pins]
    set windows  [dict get $core windows]
    set rows     [llength $control_rows]

    # ------------------------------------------------------------------
    # Core connections
    # ------------------------------------------------------------------

    set dropped [dict create]
    set climbed [dict create]
    foreach {port net} $core_nets {
        lassign [dict get $pins $port] layer x y
        if {$layer eq "metal2"} {
            dict set dropped $net $x
        } else {
            dict set climbed $net [list $y {*}[dict get $windows $port]]
        }
    }

    # ------------------------------------------------------------------
    # Placement and pin access
    # ------------------------------------------------------------------

    # Channel k lies above row k, and channel rows below the last row.
    set layouts [list]
    set points  [dict create]
    set blocked [dict values $dropped]
    for {set row 0} {$row < $rows} {incr row} {
        set layout [place_row [lindex $control_rows $row] $blocked]
        lappend layouts $layout
        if {[dict get $layout end] > $width + 1e-6} {
            error "control row $row ends at [dict get $layout end] um, past the core's $width um"
        }
        set blocked [list]
        foreach point [dict get $layout access] {
            set channel [expr {[dict get $point direction] eq "up" ? $row : $row + 1}]
            dict lappend points [dict get $point net] [list $channel [dict get $point x]]
            if {[dict get $point direction] eq "down"} {
                lappend blocked [dict get $point x]
            }
        }
    }
    set channels [expr {$rows + 1}]
    dict for {net x} $dropped {
        dict lappend points $net [list 0 $x]
    }

    # a gate input tied high reaches the VPWR strap by its track
    set gnd_strap [decoder_value gnd_strap]
    set pwr_strap [decoder_value pwr_strap]
    if {[dict exists $points VPWR]} {
        foreach channel [lsort -unique [lmap point [dict get $points VPWR] {lindex $point 0}]] {
            dict lappend points VPWR [list $channel $pwr_strap]
        }
    }
    foreach net $control_ports {
        if {![dict exists $points $net]} {
            error "port $net reaches no pin of the control"
        }
        dict lappend points $net [list [lindex [dict get $points $net] 0 0] 0.0]
    }

    # ------------------------------------------------------------------
    # Metal 4 columns
    # ------------------------------------------------------------------
    # A net climbs when it spans channels or reaches a core line. Its column
    # is the free one nearest the middle of its pins, inside the core
    # line's window where it has one.

    set columns [dict create]
    set taken   [list]
    foreach net [lsort [dict keys $points]] {
        set reached [lsort -unique [lmap point [dict get $points $net] {lindex $point 0}]]
        if {$net eq "VPWR" || ([llength $reached] < 2 && ![dict exists $climbed $net])} {
            continue
        }
        set xs [lsort -real [lmap point [dict get $points $net] {lindex $point 1}]]
        set want [lindex $xs [expr {[llength $xs] / 2}]]
        set low  [control_value first_x]
        set high [expr {$width - 0.4}]
        if {[dict exists $climbed $net]} {
            lassign [dict get $climbed $net] y_line low high
        }
        set choice ""
        for {set step 0} {$step < 20000} {incr step} {
            foreach candidate [list [expr {$want + 0.02 * $step}] [expr {$want - 0.02 * $step}]] {
                set candidate [snap $candidate]
                if {$candidate < $low || $candidate > $high} {
                    continue
                }
                set clear 1
                foreach column $taken {
                    if {abs($column - $candidate) < [control_value m4_space] - 1e-6} {
                        set clear 0
                        break
                    }
                }
                if {$clear} {
                    set choice $candidate
                    break
                }
            }
            if {$choice ne ""} {
                break
            }
        }
        if {$choice eq ""} {
            error "no metal 4 column for net $net"
        }
        lappend taken $choice
        dict set columns $net $choice
        foreach channel $reached {
            dict lappend points $net [list $channel $choice]
        }
    }

    # ------------------------------------------------------------------
    # Tracks of each channel
    # ------------------------------------------------------------------

    set track_of [dict create]
    set counts   [list]
    for {set channel 0} {$channel < $channels} {incr channel} {
        set spans [list]
        dict for {net list} $points {
            set xs [list]
            foreach point $list {
                if {[lindex $point 0] == $channel} {
                    lappend xs [lindex $point 1]
                }
            }
            if {[llength $xs]} {
                set xs [lsort -real $xs]
                set x1 [expr {[lindex $xs 0] - $end}]
                set x2 [expr {[lindex $xs end] + $end}]
                set short [expr {max(0.0, [control_value track_least] - ($x2 - $x1)) / 2.0}]
                lappend spans [list $net [expr {$x1 - $short}] [expr {$x2 + $short}]]
            }
        }
        lassign [assign_tracks $spans] tracks count
        dict for {net index} $tracks {
            dict set track_of $channel,$net $index
        }
        lappend counts $count
    }

    # ------------------------------------------------------------------
    # Heights, from the core's lower edge downwards
    # ------------------------------------------------------------------

    set y 0.0
    set track_y [dict create]
    set row_y   [list]
    for {set channel 0} {$channel < $channels} {incr channel} {
        set count [lindex $counts $channel]
        set depth [expr {$count ? 2 * $edge + ($count - 1) * $pitch : 0.0}]
        if {$channel == 0} {
            set depth [expr {max($depth, [control_value core_channel])}]
        }
        dict set track_y $channel [expr {$y - $edge}]
        set y [expr {$y - $depth}]
        if {$channel < $rows} {
            set y [expr {$y - $height}]
            lappend row_y $y
        }
    }
    set bottom [expr {$y - [control_value bottom_margin]}]
    set lift   [snap [expr {-$bottom}]]

    puts "CONTROL tracks per channel $counts, rows at [lmap y $row_y {snap [expr {$y + $lift}]}] um"
    variable control_lift $lift
    variable channel_tops $track_y
    variable channel_tracks $track_of

    new_cell sram64x4
    place sram64x4_core 0 $lift none

    # ------------------------------------------------------------------
    # Gates, rails and wells
    # ------------------------------------------------------------------

    for {set row 0} {$row < $rows} {incr row} {
        set y_row  [up [lindex $row_y $row]]
        set layout [lindex $layouts $row]
        set x_first [control_value first_x]
        foreach placement [dict get $layout placed] {
            lassign $placement instance gate x
            place [kit_cell $gate] $x $y_row none
        }
        set x_end [dict get $layout end]

        # n-well across the gaps between gates, which keep their own
        set x_last ""
        foreach placement [dict get $layout placed] {
            lassign $placement instance gate x
            if {$x_last ne "" && $x > $x_last + 1e-6} {
                rect nwell $x_last [expr {$y_row + 1.305}] $x [expr {$y_row + $height + 0.19}]
            }
            set x_last [expr {$x + [dict get [kit_view $gate] width]}]
        }
        foreach y_rail [list $y_row [expr {$y_row + $height}]] strap [list $gnd_strap $pwr_strap] {
            rect metal1 [expr {$gnd_strap - 0.16}] [expr {$y_rail - 0.24}] $x_end [expr {$y_rail + 0.24}]
            square via1 $strap $y_rail
        }
    }
    set y_low [up [expr {[lindex $row_y end] - 0.16}]]
    foreach strap [list $gnd_strap $pwr_strap] {
        line $strap $y_low [expr {$lift + [control_value strap_top]}]
    }

    # ------------------------------------------------------------------
    # Pin stacks up to the tracks
    # ------------------------------------------------------------------

    for {set row 0} {$row < $rows} {incr row} {
        set y_row [up [lindex $row_y $row]]
        foreach point [dict get [lindex $layouts $row] access] {
            set x   [dict get $point x]
            set y   [expr {$y_row + [dict get $point y]}]
            set net [dict get $point net]
            if {[dict get $point padded]} {
                lassign [dict get $point pad] px1 py1 px2 py2
                rect metal1 $px1 [expr {$y_row + $py1}] $px2 [expr {$y_row + $py2}]
            }
            if {[dict get $point layer] eq "li1"} {
                square mcon $x $y
            }
            if {[dict get $point direction] eq "up"} {
                set y_track [up [track_at $row $net]]
                line $x [expr {$y - 0.16}] [expr {$y_track + 0.185}]
            } else {
                set y_track [up [track_at [expr {$row + 1}] $net]]
                line $x [expr {$y + 0.16}] [expr {$y_track - 0.185}]
            }
            square via1 $x $y
            rect metal2 [expr {$x - 0.14}] [expr {$y_track - 0.185}] [expr {$x + 0.14}] [expr {$y_track + 0.185}]
            square via2 $x $y_track
        }
    }

    # tie-high track onto the VPWR strap
    if {[dict exists $points VPWR]} {
        foreach channel [lsort -unique [lmap point [dict get $points VPWR] {lindex $point 0}]] {
            set y_track [up [track_at $channel VPWR]]
            rect metal2 [expr {$pwr_strap - 0.14}] [expr {$y_track - 0.185}] \
                [expr {$pwr_strap + 0.14}] [expr {$y_track + 0.185}]
            square via2 $pwr_strap $y_track
        }
    }

    # core ports on metal 2 drop to the top channel
    dict for {net x} $dropped {
        set y_track [up [track_at 0 $net]]
        line $x [expr {$y_track - 0.185}] [expr {$lift + 0.1}]
        rect metal2 [expr {$x - 0.14}] [expr {$y_track - 0.185}] [expr {$x + 0.14}] [expr {$y_track + 0.185}]
        square via2 $x $y_track
    }

    # ------------------------------------------------------------------
    # Tracks and metal 4 columns
    # ------------------------------------------------------------------

    dict for {net list} $points {
        set by_channel [dict create]
        foreach point $list {
            dict lappend by_channel [lindex $point 0] [lindex $point 1]
        }
        dict for {channel xs} $by_channel {
            set xs [lsort -real $xs]
            set y_track [up [track_at $channel $net]]
            set x1 [expr {[lindex $xs 0] - $end}]
            set x2 [expr {[lindex $xs end] + $end}]
            set short [expr {[control_value track_least] - ($x2 - $x1)}]
            if {$short > 0} {
                set x1 [expr {$x1 - $short / 2.0}]
                set x2 [expr {$x2 + $short / 2.0}]
            }
            rect metal3 $x1 [expr {$y_track - $half}] $x2 [expr {$y_track + $half}]
        }
        if {![dict exists $columns $net]} {
            continue
        }
        set x  [dict get $columns $net]
        set ys [lmap channel [dict keys $by_channel] {up [track_at $channel $net]}]
        if {[dict exists $climbed $net]} {
            lappend ys [expr {$lift + [lindex [dict get $climbed $net] 0]}]
        }
        set ys [lsort -real $ys]
        foreach y_via $ys {
            square via3 $x $y_via
        }
        rect metal4 [expr {$x - $m4_half}] [expr {[lindex $ys 0] - $m4_half}] \
            [expr {$x + $m4_half}] [expr {[lindex $ys end] + $m4_half}]
    }

    # ------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------

    foreach net $control_ports {
        set channel [lindex [dict get $points $net] 0 0]
        set y_track [up [track_at $channel $net]]
        pin $net metal3 0 [expr {$y_track - $half}] 0.4 [expr {$y_track + $half}]
    }
    foreach net $control_labels {
        lassign [lindex [dict get $points $net] 0] channel x
        set y_track [up [track_at $channel $net]]
        tag $net metal3 [expr {$x - 0.1}] [expr {$y_track - $half}] [expr {$x + 0.1}] [expr {$y_track + $half}]
    }
    pin VGND metal2 [expr {$gnd_strap - 0.13}] $y_low [expr {$gnd_strap + 0.13}] [expr {$y_low + 0.5}]
    pin VPWR metal2 [expr {$pwr_strap - 0.13}] $y_low [expr {$pwr_strap + 0.13}] [expr {$y_low + 0.5}]

    set total [expr {$lift + [dict get $core height]}]
    boundary $width $total
    return [dict create width [snap $width] height [snap $total]]
}
