# ------------------------------------------------------------------------------
# write_time.tcl   write-time prediction of the bit slice
# ------------------------------------------------------------------------------

namespace eval maatilekit::write_time {

    # Points of the prediction: those of the specification, then the skewed
    # processes at the low supply, which no sign-off corner covers and where
    # a weak nfet meets a strong pull-up.
    variable point_names {tt_-40 tt_125 ss_-40 ss_125 ff_-40 ff_125}
    variable skewed {
        {name sf_-40 process sf vdd 1.62 temp -40}
        {name sf_125 process sf vdd 1.62 temp 125}
        {name fs_-40 process fs vdd 1.62 temp -40}
        {name fs_125 process fs vdd 1.62 temp 125}
    }

    # fixed periphery sizes in um
    variable fixed {
        pre_w      0.42   pre_l      0.15   eq_w       0.42   eq_l   0.15
        mux_nw     0.84   mux_pw     0.84   mux_l      0.15
        wd_l       0.15   wd_inv_nw  0.42   wd_inv_pw  0.84   wd_inv_l 0.15
    }

    # Target, candidate grid, slice geometry, model and run settings. The
    # spread is sigma over mean of the extracted write time under mismatch,
    # 0.070 at fs and 125 C and 0.048 at ss and 125 C over 20 seeds each at
    # 1.49 um, rounded up.
    variable settings {
        target_share     0.5
        spread_cv        0.08
        least_w          0.42
        most_w           3.0
        grid             0.01
        fit_widths       {0.42 0.84 3.0}
        check_widths     {0.42 0.84 1.68 3.0}
        rows             16
        columns          4
        diffusion        0.27
        levels           16
        stack_levels     32
        frequency        1e8
        body_levels      {0 0.1 0.2 0.3 0.4 0.5 0.6}
        body_width_n     0.42
        body_width_p     0.84
        surface          0.8
        step             1e-12
        horizon          5e-9
        precharge_share  0.9
        agreement        0.30
        jobs             6
    }

    # Wiring capacitance of the lines in F, from signoff extract of bit_slice
    # (wd_w 1.49 um; worst column blb3 and data line DLB).
    # The kit's metal 2 area and fringe values alone give 5.7 and 1.6 fF,
    # because they leave out the metal 3 word lines, the metal 1 rails and
    # select tracks that cross every line, and the data line's metal 3 track
    # and stubs; with them the first sizing came out at half the extracted
    # write time.
    variable wiring {
        bitline   14.48e-15
        dataline  12.16e-15
    }
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc maatilekit::write_time::setting {name} {
    variable settings
    return [dict get $settings $name]
}

proc maatilekit::write_time::points {} {
    variable point_names
    variable skewed
    set list [lmap name $point_names {maatilekit::spice::point $name}]
    return [concat $list $skewed]
}

proc maatilekit::write_time::point {name} {
    foreach point [points] {
        if {[dict get $point name] eq $name} {
            return $point
        }
    }
    error "no prediction point named $name"
}

proc maatilekit::write_time::names {} {
    return [lmap point [points] {dict get $point name}]
}

proc maatilekit::write_time::window_ns {} {
    return [maatilekit::cycle::value write_window]
}

proc maatilekit::write_time::target_ns {} {
    return [expr {[window_ns] * [setting target_share]}]
}

proc maatilekit::write_time::sizes_of {wd_w} {
    variable fixed
    return [dict merge $fixed [dict create wd_w $wd_w]]
}

proc maatilekit::write_time::level {vdd index {count ""}} {
    if {$count eq ""} {
        set count [setting levels]
    }
    return [expr {$vdd * $index / double($count)}]
}

# Wiring capacitance of the bitline or the data line in F.
proc maatilekit::write_time::wire {line} {
    variable wiring
    return [dict get $wiring $line]
}

# ------------------------------------------------------------------------------
# Room in the window
# ------------------------------------------------------------------------------
# The extracted write time may lie up to the agreement above the prediction
# before its sign-off row fails, and mismatch spreads it by spread_cv of its
# mean. At the target both together must still end inside the window.

proc maatilekit::write_time::room {share agreement cv} {
    foreach {name value} [list share $share agreement $agreement cv $cv] {
        if {![string is double -strict $value] || $value < 0} {
            error "room: $name '$value' is not a number of at least zero"
        }
    }
    set used [expr {$share * (1 + $agreement) * (1 + 3 * $cv)}]
    if {$used > 1.0} {
        error [format "target share %.3f with %.0f %% agreement and %.3f spread fills %.1f %%\
            of the write window" $share [expr {100 * $agreement}] $cv [expr {100 * $used}]]
    }
    return $used
}

# ------------------------------------------------------------------------------
# Netlists with junction geometry
# ------------------------------------------------------------------------------
# The schematics carry no drain and source areas, and the kit's devices then
# model no junction area at all. Every drain and source is given a diffusion
# 0.27 um long, about one contacted column of the finger rows.

proc maatilekit::write_time::fet {name drain gate source bulk type w l} {
    set d [setting diffusion]
    return [format "%-6s %-5s %-5s %-5s %-5s sky130_fd_pr__%s_01v8 w={%s} l={%s} ad={%s*%s} as={%s*%s} pd={2*%s+%s} ps={2*%s+%s}" \
        $name $drain $gate $source $bulk $type $w $l $w $d $w $d $w [expr {2 * $d}] $w [expr {2 * $d}]]
}

proc maatilekit::write_time::with_junctions {text} {
    set d     [setting diffusion]
    set lines [list]
    set count 0
    foreach line [split $text \n] {
        if {[regexp {^(X\S+\s+\S+\s+\S+\s+\S+\s+\S+)\s+(sky130_fd_pr__[np]fet_01v8)\s+w=\{([^\}]+)\}\s+l=\{([^\}]+)\}\s*$} \
                $line -> nodes model w l]} {
            set line "$nodes $model w={$w} l={$l} ad={$w*$d} as={$w*$d}\
                pd={2*$w+[expr {2 * $d}]} ps={2*$w+[expr {2 * $d}]}"
            incr count
        } elseif {[regexp {sky130_fd_pr__} $line]} {
            error "device line not understood: $line"
        }
        lappend lines $line
    }
    if {$count == 0} {
        error "no device found in the schematic"
    }
    return [join $lines \n]
}

# The sizing include of a schematic is replaced by its values, read and
# checked by the sizing reader.
proc maatilekit::write_time::schematic {root cell sizing} {
    set text [maatilekit::sizing::text [file join $root cells $cell.spice]]
    set sizes [maatilekit::sizing::read [file join $root cells $sizing.spice]]
    set params [lmap {name value} $sizes {string cat $name = $value}]
    set count [regsub -line "^\\.include $sizing\\.spice\$" $text \
        ".param [join $params { }]" text]
    if {$count != 1} {
        error "cells/$cell.spice has no single include of $sizing.spice"
    }
    return [with_junctions $text]
}

# Input gate area of the sense amplifier on one data line in um2.
proc maatilekit::write_time::sense_gate_area {root} {
    set text  [maatilekit::sizing::text [file join $root cells senseamp.spice]]
    set sizes [maatilekit::sizing::read [file join $root cells senseamp_sizing.spice]]
    set fingers [regexp -all -line {^XINP\d+\s+\S+\s+INP\s} $text]
    if {$fingers == 0} {
        error "cells/senseamp.spice has no input finger on INP"
    }
    return [expr {$fingers * [maatilekit::sizing::value $sizes sa_in_w]
        * [maatilekit::sizing::value $sizes sa_in_l]}]
}

# Bitcell sizes as the ratio study names them.
proc maatilekit::write_time::cell_sizes {root} {
    set sizes [maatilekit::sizing::read [file join $root cells sizing.spice]]
    set cell [dict create]
    foreach name {pg pd pu} {
        foreach key {w l} {
            dict set cell ${name}_$key [maatilekit::sizing::value $sizes bitcell_${name}_$key]
        }
    }
    return $cell
}

# ------------------------------------------------------------------------------
# Column slice: bitline and data line of one selected column
# ------------------------------------------------------------------------------
# The deselected columns' bitlines sit at VPWR, where their precharge holds
# them. The driver width is the subcircuit parameter wd.

proc maatilekit::write_time::slice_text {sizes} {
    set p [lmap name {pre_w pre_l eq_w eq_l mux_nw mux_pw mux_l wd_l wd_inv_nw wd_inv_pw wd_inv_l} {
        dict get $sizes $name
    }]
    lassign $p pre_w pre_l eq_w eq_l mux_nw mux_pw mux_l wd_l inv_nw inv_pw inv_l

    set lines [list \
        ".subckt write_slice BL BLB DL DLB WL PCH_B CSEL CSELB DPCH_B WDEN DIN VPWR VGND wd=[setting least_w]" \
        "" \
        "* bitcells, the first on the raised word line"]
    for {set row 0} {$row < [setting rows]} {incr row} {
        set word [expr {$row == 0 ? "WL" : "VGND"}]
        lappend lines [format "X%-5s BL BLB %-4s VPWR VGND q%d qb%d bitcell" C$row $word $row $row]
    }
    lappend lines "" "* bitline precharge and equaliser" \
        [fet XPRA BL    PCH_B VPWR VPWR pfet $pre_w $pre_l] \
        [fet XPRB BLB   PCH_B VPWR VPWR pfet $pre_w $pre_l] \
        [fet XEQ  BL    PCH_B BLB  VPWR pfet $eq_w  $eq_l] \
        "" "* selected column" \
        [fet XMN0 BL    CSEL  DL   VGND nfet $mux_nw $mux_l] \
        [fet XMP0 BL    CSELB DL   VPWR pfet $mux_pw $mux_l] \
        [fet XMN1 BLB   CSEL  DLB  VGND nfet $mux_nw $mux_l] \
        [fet XMP1 BLB   CSELB DLB  VPWR pfet $mux_pw $mux_l] \
        "" "* deselected columns"
    for {set column 1} {$column < [setting columns]} {incr column} {
        lappend lines \
            [fet XMN${column}A VPWR VGND DL  VGND nfet $mux_nw $mux_l] \
            [fet XMP${column}A VPWR VPWR DL  VPWR pfet $mux_pw $mux_l] \
            [fet XMN${column}B VPWR VGND DLB VGND nfet $mux_nw $mux_l] \
            [fet XMP${column}B VPWR VPWR DLB VPWR pfet $mux_pw $mux_l]
    }
    lappend lines "" "* data-line precharge and equaliser" \
        [fet XDPA DL    DPCH_B VPWR VPWR pfet $pre_w $pre_l] \
        [fet XDPB DLB   DPCH_B VPWR VPWR pfet $pre_w $pre_l] \
        [fet XDEQ DL    DPCH_B DLB  VPWR pfet $eq_w  $eq_l] \
        "" "* write driver and its inverter" \
        [fet XWD0 DL    WDEN  wx0  VGND nfet wd $wd_l] \
        [fet XWD1 wx0   dinb  VGND VGND nfet wd $wd_l] \
        [fet XWD2 DLB   WDEN  wx1  VGND nfet wd $wd_l] \
        [fet XWD3 wx1   DIN   VGND VGND nfet wd $wd_l] \
        [fet XINN dinb  DIN   VGND VGND nfet $inv_nw $inv_l] \
        [fet XINP dinb  DIN   VPWR VPWR pfet $inv_pw $inv_l] \
        "" "* sense amplifier, disabled" \
        "XSA    DL DLB VGND sa_out sa_outb VPWR VGND senseamp" \
        "" ".ends write_slice"
    return [join $lines \n]
}

proc maatilekit::write_time::cells_text {root sizes} {
    return [join [list \
        [schematic $root bitcell sizing] \
        [schematic $root senseamp senseamp_sizing] \
        [slice_text $sizes]] \n]
}

# Every cell of a slice instance starts with Q=1, so that none settles at its
# metastable point.
proc maatilekit::write_time::nodesets {instance} {
    set nodes [list]
    for {set row 0} {$row < [setting rows]} {incr row} {
        lappend nodes "v($instance.q$row)={vdd}" "v($instance.qb$row)=0"
    }
    return ".nodeset [join $nodes { }]"
}

# ------------------------------------------------------------------------------
# Decks of one point
# ------------------------------------------------------------------------------

proc maatilekit::write_time::header {point} {
    return [maatilekit::spice::header [dict get $point process] [dict get $point vdd] \
        [dict get $point temp]]
}

proc maatilekit::write_time::title {what point} {
    return [format "* %s at %s, %.2f V, %s C" $what [dict get $point process] \
        [dict get $point vdd] [dict get $point temp]]
}

# Line capacitance by AC analysis at each bias level. BL and DL are driven
# together, so the mux between them carries no signal, and each source sees
# the capacitance of its own line to every other node. Two slices at the ends
# of the candidate range give the driver's share of the data line. A separate
# bitcell, its storage nodes held at VDD/2 and its bitline low, gives C_Q.
proc maatilekit::write_time::capacitance_deck {root point} {
    set vdd  [dict get $point vdd]
    set low  [setting least_w]
    set high [setting most_w]
    set frequency [setting frequency]
    set lines [list \
        [title "bit-slice line capacitance" $point] \
        [header $point] \
        [cells_text $root [sizes_of [setting least_w]]] \
        "" \
        "VSUP  vpwr 0 {vdd}" \
        "VBLL  bll  0 dc {vdd} ac 1" \
        "VDLL  dll  0 dc {vdd} ac 1" \
        "VBLH  blh  0 dc {vdd} ac 1" \
        "VDLH  dlh  0 dc {vdd} ac 1" \
        "XLOW  bll vpwr dll vpwr vpwr vpwr vpwr 0 vpwr vpwr 0 vpwr 0 write_slice wd=$low" \
        "XHIGH blh vpwr dlh vpwr vpwr vpwr vpwr 0 vpwr vpwr 0 vpwr 0 write_slice wd=$high" \
        [nodesets xlow] \
        [nodesets xhigh] \
        "VQ    qp   0 dc {vdd/2} ac 1" \
        "VQB   qbp  0 dc {vdd/2}" \
        "XPROBE 0 vpwr vpwr vpwr 0 qp qbp bitcell" \
        "" \
        ".control"]
    for {set index 0} {$index <= [setting levels]} {incr index} {
        set value [format %.6f [level $vdd $index]]
        foreach source {VBLL VDLL VBLH VDLH} {
            lappend lines "alter $source dc = $value"
        }
        lappend lines "ac lin 1 $frequency $frequency"
        set names [list]
        foreach {name source} {bl_low VBLL dl_low VDLL bl_high VBLH dl_high VDLH} {
            lappend lines "let c_${name}_$index = abs(imag(i($source)))/(2*pi*$frequency)"
            lappend names c_${name}_$index
        }
        if {$index == 0} {
            lappend lines "let c_q = abs(imag(i(VQ)))/(2*pi*$frequency)"
            lappend names c_q
        }
        lappend lines "print [join $names { }]"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Drain current of an nfet with its source raised above the substrate, and
# of a pfet with its source lowered below its well, the gate at the far rail
# and the drain at the near one, at each body level.
proc maatilekit::write_time::body_deck {point} {
    variable fixed
    set l [dict get $fixed wd_l]
    set lines [list \
        [title "body effect" $point] \
        [header $point] \
        "" \
        "VSUP  vpwr 0 {vdd}" \
        "VSN   sn   0 0" \
        "VSP   sp   0 {vdd}" \
        "VAN   vpwr dn 0" \
        "VAP   dp   0  0" \
        [fet XBN dn vpwr sn 0 nfet [setting body_width_n] $l] \
        [fet XBP dp 0 sp vpwr pfet [setting body_width_p] $l] \
        "" \
        ".control"]
    set index 0
    foreach body [setting body_levels] {
        lappend lines \
            "alter VSN dc = $body" \
            "alter VSP dc = [format %.6f [expr {[dict get $point vdd] - $body}]]" \
            "op" \
            "let i_body_n_$index = abs(i(VAN))" \
            "let i_body_p_$index = abs(i(VAP))" \
            "print i_body_n_$index i_body_p_$index"
        incr index
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Current of the series path, mux and both driver nfets, with the bitline
# swept from 0 to VDD, one copy for each check width on one swept source.
proc maatilekit::write_time::stack_deck {point} {
    variable fixed
    set vdd [dict get $point vdd]
    set lines [list \
        [title "write path current" $point] \
        [header $point] \
        "" \
        "VSUP  vpwr 0 {vdd}" \
        "VLINE line 0 {vdd}"]
    set index 0
    foreach width [setting check_widths] {
        lappend lines \
            "VA$index  line bl$index 0" \
            [fet XMN$index bl$index vpwr dl$index 0 nfet [dict get $fixed mux_nw] [dict get $fixed mux_l]] \
            [fet XMP$index bl$index 0 dl$index vpwr pfet [dict get $fixed mux_pw] [dict get $fixed mux_l]] \
            [fet XTOP$index dl$index vpwr x$index 0 nfet $width [dict get $fixed wd_l]] \
            [fet XBOT$index x$index vpwr 0 0 nfet $width [dict get $fixed wd_l]]
        incr index
    }
    set step [format %.6f [level $vdd 1]]
    lappend lines "" ".control" "dc VLINE 0 $vdd $step"
    set index 0
    foreach width [setting check_widths] {
        for {set k 0} {$k <= [setting levels]} {incr k} {
            lappend lines "let i_path_${index}_$k = i(VA$index)\[$k\]"
            lappend lines "print i_path_${index}_$k"
        }
        incr index
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# The write event on the slice schematic at one driver width. Precharge is
# released, then the word line rises, then WDEN, each on a 50 ps edge from a
# bench source.
proc maatilekit::write_time::write_deck {root point wd_w} {
    set half [expr {[dict get $point vdd] / 2.0}]
    return [join [list \
        [title "write event of the slice" $point] \
        [header $point] \
        [cells_text $root [sizes_of $wd_w]] \
        "" \
        "VSUP  vpwr 0 {vdd}" \
        "VPCH  pch  0 PULSE(0 {vdd} 0.2n 50p 50p 10n 20n)" \
        "VWL   wl   0 PULSE(0 {vdd} 0.3n 50p 50p 10n 20n)" \
        "VWDEN wden 0 PULSE(0 {vdd} 0.4n 50p 50p 10n 20n)" \
        "XS    bl blb dl dlb wl pch vpwr 0 pch wden 0 vpwr 0 write_slice wd=$wd_w" \
        "CWBL  bl  0 [wire bitline]" \
        "CWBLB blb 0 [wire bitline]" \
        "CWDL  dl  0 [wire dataline]" \
        "CWDLB dlb 0 [wire dataline]" \
        [nodesets xs] \
        "" \
        ".control" \
        "tran 2p 3n" \
        "meas tran t_write trig v(wden) val=$half rise=1 targ v(xs.q0) val=$half fall=1" \
        "let write_ns = 1e9*t_write" \
        "print write_ns" \
        ".endc" \
        ".end"] \n]
}

proc maatilekit::write_time::simulated_ns {output} {
    set value [maatilekit::spice::figure [maatilekit::spice::figures $output] write_ns]
    if {!($value > 0)} {
        error "simulated write time $value ns is not positive"
    }
    return $value
}

# Sizes of one sweep of the ratio study: both nfets and the pfet at one width.
proc maatilekit::write_time::fit_sizes {width} {
    variable fixed
    return [dict create \
        pg_w $width pg_l [dict get $fixed wd_l] \
        pd_w $width pd_l [dict get $fixed wd_l] \
        pu_w $width pu_l [dict get $fixed mux_l]]
}

# ------------------------------------------------------------------------------
# Runs of the study and their outputs
# ------------------------------------------------------------------------------
# The sweeps of a process share one deck for all its temperatures. The other
# decks run once for each point.

proc maatilekit::write_time::processes {} {
    return [maatilekit::ratios::processes [points]]
}

proc maatilekit::write_time::fit_folder {folder name process} {
    return [file join $folder fits $name $process]
}

proc maatilekit::write_time::runs {root folder} {
    set runs [list]
    foreach process [dict keys [processes]] {
        foreach width [setting fit_widths] {
            lappend runs [list [maatilekit::ratios::sweep_deck $process [fit_sizes $width] [points]] \
                [fit_folder $folder w$width $process]]
        }
        lappend runs [list [maatilekit::ratios::sweep_deck $process [cell_sizes $root] [points]] \
            [fit_folder $folder cell $process]]
    }
    foreach point [points] {
        set name [dict get $point name]
        lappend runs \
            [list [capacitance_deck $root $point] [file join $folder $name capacitance]] \
            [list [body_deck $point]              [file join $folder $name body]] \
            [list [stack_deck $point]             [file join $folder $name stack]]
    }
    return $runs
}

proc maatilekit::write_time::positive {figures name} {
    set value [maatilekit::spice::figure $figures $name]
    if {!($value > 0)} {
        error "figure $name is $value, not positive"
    }
    return $value
}

# Capacitance table {level c_bl_low c_dl_low c_bl_high c_dl_high} and C_Q in F.
proc maatilekit::write_time::capacitances {output vdd} {
    set figures [maatilekit::spice::figures $output]
    set table [list]
    for {set index 0} {$index <= [setting levels]} {incr index} {
        set row [list [level $vdd $index]]
        foreach name {bl_low dl_low bl_high dl_high} {
            lappend row [positive $figures c_${name}_$index]
        }
        lappend table $row
    }
    return [dict create table $table c_q [positive $figures c_q]]
}

# Body currents as {n {level current ...} p {level current ...}} in A.
proc maatilekit::write_time::body_currents {output} {
    set figures [maatilekit::spice::figures $output]
    set currents [dict create n {} p {}]
    set index 0
    foreach body [setting body_levels] {
        foreach type {n p} {
            dict lappend currents $type $body [positive $figures i_body_${type}_$index]
        }
        incr index
    }
    return $currents
}

# Path currents as {width {level current ...}} in A.
proc maatilekit::write_time::path_currents {output vdd} {
    set figures [maatilekit::spice::figures $output]
    set currents [dict create]
    set index 0
    foreach width [setting check_widths] {
        set pairs [list]
        for {set k 0} {$k <= [setting levels]} {incr k} {
            lappend pairs [level $vdd $k] \
                [expr {abs([maatilekit::spice::figure $figures i_path_${index}_$k])}]
        }
        dict set currents $width $pairs
        incr index
    }
    return $currents
}

proc maatilekit::write_time::log_of {folder name} {
    set path [file join $folder $name run.log]
    set output [maatilekit::sizing::text $path]
    maatilekit::spice::check $output [file dirname $path]
    return $output
}

# The study is read back from the run folders, so that a missing or garbled
# output fails here and never reaches the prediction.
proc maatilekit::write_time::study_from {root folder} {
    set cell [cell_sizes $root]
    set study [dict create \
        access_w [dict get $cell pg_w] access_l [dict get $cell pg_l] \
        pd_w     [dict get $cell pd_w] pd_l     [dict get $cell pd_l] \
        pu_w     [dict get $cell pu_w] pu_l     [dict get $cell pu_l] \
        gate_um2 [sense_gate_area $root]]
    foreach point [points] {
        set name [dict get $point name]
        set vdd  [dict get $point vdd]
        set fits [dict create]
        foreach width [setting fit_widths] {
            set sweep [file join [fit_folder $folder w$width [dict get $point process]] \
                sweep_[dict get $point temp].txt]
            dict set fits $width [maatilekit::ratios::fit_sweep $sweep $point [fit_sizes $width]]
        }
        set sweep [file join [fit_folder $folder cell [dict get $point process]] \
            sweep_[dict get $point temp].txt]
        set pullup [dict get [maatilekit::ratios::fit_sweep $sweep $point $cell] p]
        set loads [capacitances [log_of [file join $folder $name] capacitance] $vdd]
        dict set study $name [dict create \
            vdd    $vdd \
            fits   $fits \
            pullup [dict filter $pullup key k vt vdsat] \
            body   [body_currents [log_of [file join $folder $name] body]] \
            table  [dict get $loads table] \
            c_q    [dict get $loads c_q] \
            path   [path_currents [log_of [file join $folder $name] stack] $vdd]]
    }
    return $study
}

proc maatilekit::write_time::study {root folder} {
    maatilekit::spice::run_many [runs $root $folder] [setting jobs]
    return [study_from $root $folder]
}

# ------------------------------------------------------------------------------
# Stored study
# ------------------------------------------------------------------------------
# A study is kept as one dictionary in text, so that the arithmetic can be
# rerun without ngspice. Every leaf must be a number and every part present.

proc maatilekit::write_time::study_write {path study} {
    set handle [open $path w]
    foreach {key value} $study {
        if {$key ni [names]} {
            puts $handle "$key [list $value]"
            continue
        }
        puts $handle "$key \{"
        foreach {part data} $value {
            switch -- $part {
                table {
                    puts $handle "    table \{"
                    foreach row $data {
                        puts $handle "        \{$row\}"
                    }
                    puts $handle "    \}"
                }
                fits - path - body {
                    puts $handle "    $part \{"
                    foreach {name item} $data {
                        puts $handle "        $name [list $item]"
                    }
                    puts $handle "    \}"
                }
                default {
                    puts $handle "    $part [list $data]"
                }
            }
        }
        puts $handle "\}"
    }
    close $handle
}

proc maatilekit::write_time::number {path what value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$path: $what is '$value', not a number"
    }
    return $value
}

proc maatilekit::write_time::study_read {path} {
    set lines [split [maatilekit::sizing::text $path] \n]
    set study [string trim [join [lsearch -all -inline -not -regexp $lines {^\s*#}] \n]]
    if {[catch {dict size $study}]} {
        error "$path does not hold a dictionary"
    }
    foreach key {access_w access_l pd_w pd_l pu_w pu_l gate_um2} {
        if {![dict exists $study $key]} {
            error "$path has no $key"
        }
        number $path $key [dict get $study $key]
    }
    foreach name [names] {
        if {![dict exists $study $name]} {
            error "$path has no point $name"
        }
        set part [dict get $study $name]
        foreach key {vdd fits pullup body table c_q path} {
            if {![dict exists $part $key]} {
                error "$path has no $key at $name"
            }
        }
        foreach key {vdd c_q} {
            number $path "$key at $name" [dict get $part $key]
        }
        foreach width [setting fit_widths] {
            foreach type {n p} {
                foreach key {k vt vdsat} {
                    if {![dict exists $part fits $width $type $key]} {
                        error "$path has no $type fit $key at $width um at $name"
                    }
                    number $path "$type fit $key at $width um at $name" \
                        [dict get $part fits $width $type $key]
                }
            }
        }
        foreach key {k vt vdsat} {
            if {![dict exists $part pullup $key]} {
                error "$path has no pull-up fit $key at $name"
            }
            number $path "pull-up fit $key at $name" [dict get $part pullup $key]
        }
        foreach type {n p} {
            if {![dict exists $part body $type]
                    || [llength [dict get $part body $type]] != 2 * [llength [setting body_levels]]} {
                error "$path: $type body currents at $name are missing or short"
            }
            foreach value [dict get $part body $type] {
                number $path "$type body current at $name" $value
            }
        }
        set rows [dict get $part table]
        if {[llength $rows] != [setting levels] + 1} {
            error "$path: capacitance table at $name has [llength $rows] rows,\
                [expr {[setting levels] + 1}] expected"
        }
        foreach row $rows {
            if {[llength $row] != 5} {
                error "$path: capacitance row '$row' at $name does not hold five values"
            }
            foreach value $row {
                number $path "capacitance row value at $name" $value
            }
        }
        foreach width [setting check_widths] {
            if {![dict exists $part path $width]
                    || [llength [dict get $part path $width]] != 2 * ([setting levels] + 1)} {
                error "$path: path currents at $width um at $name are missing or short"
            }
            foreach value [dict get $part path $width] {
                number $path "path current at $width um at $name" $value
            }
        }
    }
    return $study
}

# ------------------------------------------------------------------------------
# Capacitances of the study
# ------------------------------------------------------------------------------
# The device share of each line is interpolated between the bias levels, and
# the data line also between the two driver widths, since every junction and
# gate of the driver grows with its width.

proc maatilekit::write_time::interpolate {table column value} {
    set previous ""
    foreach row $table {
        if {$previous ne "" && $value <= [lindex $row 0] + 1e-12} {
            set v0 [lindex $previous 0]
            set v1 [lindex $row 0]
            set c0 [lindex $previous $column]
            set c1 [lindex $row $column]
            return [expr {$c0 + ($c1 - $c0) * ($value - $v0) / ($v1 - $v0)}]
        }
        set previous $row
    }
    error "level $value V lies outside the capacitance table"
}

# Bitline and data-line capacitance in F at one level, part being the study
# of one point.
proc maatilekit::write_time::line_caps {part wd_w level} {
    set table [dict get $part table]
    set level [expr {min(max($level, 0.0), [dict get $part vdd])}]
    set share [expr {($wd_w - [setting least_w]) / ([setting most_w] - [setting least_w])}]
    set bl [expr {(1 - $share) * [interpolate $table 1 $level] + $share * [interpolate $table 3 $level]}]
    set dl [expr {(1 - $share) * [interpolate $table 2 $level] + $share * [interpolate $table 4 $level]}]
    return [list [expr {$bl + [wire bitline]}] [expr {$dl + [wire dataline]}]]
}

# Charge-equivalent capacitances over a swing, trapezoids on the table grid.
proc maatilekit::write_time::loads {part wd_w low high} {
    set count [setting levels]
    set step  [expr {($high - $low) / $count}]
    set bl_sum 0.0
    set dl_sum 0.0
    for {set index 0} {$index <= $count} {incr index} {
        set weight [expr {$index == 0 || $index == $count ? 0.5 : 1.0}]
        lassign [line_caps $part $wd_w [expr {$low + $index * $step}]] bl dl
        set bl_sum [expr {$bl_sum + $weight * $bl}]
        set dl_sum [expr {$dl_sum + $weight * $dl}]
    }
    return [dict create \
        c_bl [expr {$bl_sum / $count}] \
        c_dl [expr {$dl_sum / $count}] \
        c_q  [dict get $part c_q]]
}

# ------------------------------------------------------------------------------
# Device currents from the unified-model fits
# ------------------------------------------------------------------------------
# The fits of sizing/ratios.tcl give the currents, which keeps the calculation
# in closed form per device. The kit's 0.42 um nfet has about a quarter less
# k' than a 3 um one and a higher threshold, so each width takes its own fit,
# interpolated in 1/W between the fitted widths. A device dictionary may also
# hold gamma, the body coefficient, and well, the potential of its body
# (0 for an nfet, VDD for a pfet).

proc maatilekit::write_time::fit_at {fits type width} {
    set widths [lsort -real [dict keys $fits]]
    if {$width < [lindex $widths 0] - 1e-9 || $width > [lindex $widths end] + 1e-9} {
        error "width $width um lies outside the fitted widths $widths"
    }
    set low  [lindex $widths 0]
    set high $low
    foreach high [lrange $widths 1 end] {
        if {$width <= $high + 1e-9} {
            break
        }
        set low $high
    }
    set share 0.0
    if {$high != $low} {
        set share [expr {(1.0 / $width - 1.0 / $low) / (1.0 / $high - 1.0 / $low)}]
        set share [expr {min(1.0, max(0.0, $share))}]
    }
    set device [dict create]
    foreach name {k vt vdsat} {
        set a [dict get $fits $low $type $name]
        set b [dict get $fits $high $type $name]
        dict set device $name [expr {$a + $share * ($b - $a)}]
    }
    return $device
}

# Threshold rise for a source that lies bias volts from the body.
proc maatilekit::write_time::body_shift {device bias} {
    if {![dict exists $device gamma] || $bias <= 0} {
        return 0.0
    }
    set surface [setting surface]
    return [expr {[dict get $device gamma] * (sqrt($surface + $bias) - sqrt($surface))}]
}

proc maatilekit::write_time::nfet {device ratio gate source drain} {
    set vt [expr {[dict get $device vt] + [body_shift $device $source]}]
    return [expr {[dict get $device k] * $ratio * [maatilekit::ratios::unified \
        [expr {$gate - $source - $vt}] [expr {$drain - $source}] [dict get $device vdsat]]}]
}

proc maatilekit::write_time::pfet {device ratio gate source drain} {
    set bias 0.0
    if {[dict exists $device well]} {
        set bias [expr {[dict get $device well] - $source}]
    }
    set vt [expr {[dict get $device vt] + [body_shift $device $bias]}]
    return [expr {[dict get $device k] * $ratio * [maatilekit::ratios::unified \
        [expr {$source - $gate - $vt}] [expr {$source - $drain}] [dict get $device vdsat]]}]
}

# Current through a symmetric nfet or pfet from a to b, negative where b is
# the higher node.
proc maatilekit::write_time::through {type device ratio gate a b} {
    if {$a >= $b} {
        return [$type $device $ratio $gate $b $a]
    }
    return [expr {-[$type $device $ratio $gate $a $b]}]
}

proc maatilekit::write_time::through_p {device ratio gate a b} {
    if {$a >= $b} {
        return [pfet $device $ratio $gate $a $b]
    }
    return [expr {-[pfet $device $ratio $gate $b $a]}]
}

# ------------------------------------------------------------------------------
# Body coefficient
# ------------------------------------------------------------------------------
# At each body level the threshold shift that the fit needs to match the
# ngspice current is found by bisection, relative to the shift at zero bias,
# which absorbs the fit's own error at that bias. Gamma is then the least
# squares slope of the shift against sqrt(surface + bias) - sqrt(surface).

proc maatilekit::write_time::shift_balance {type device ratio vdd body current shift} {
    dict set device vt [expr {[dict get $device vt] + $shift}]
    if {$type eq "n"} {
        set model [nfet $device $ratio $vdd $body $vdd]
    } else {
        set model [pfet $device $ratio 0 [expr {$vdd - $body}] 0]
    }
    return [expr {$model - $current}]
}

proc maatilekit::write_time::gamma {type device ratio vdd currents} {
    set surface [setting surface]
    set shifts [list]
    foreach {body current} $currents {
        if {!($current > 0)} {
            error "$type body current at $body V is $current, not positive"
        }
        lappend shifts $body [maatilekit::ratios::bisect \
            [list [namespace current]::shift_balance $type $device $ratio $vdd $body $current] \
            -0.5 0.8]
    }
    set zero [lindex $shifts 1]
    set cross 0.0
    set square 0.0
    foreach {body shift} $shifts {
        set x [expr {sqrt($surface + $body) - sqrt($surface)}]
        set cross  [expr {$cross + $x * ($shift - $zero)}]
        set square [expr {$square + $x * $x}]
    }
    if {$square <= 0} {
        error "the body levels give no spread to fit gamma"
    }
    return [expr {$cross / $square}]
}

# ------------------------------------------------------------------------------
# Devices of the write at one point
# ------------------------------------------------------------------------------
# Every nfet takes the body coefficient of the access-sized nfet, and the mux
# pfet that of the mux-sized pfet. The cell's pull-downs and pull-ups have
# their sources on the rails and need none.

proc maatilekit::write_time::devices {study name sizes} {
    variable fixed
    set part [dict get $study $name]
    set fits [dict get $part fits]
    set vdd  [dict get $part vdd]
    foreach key {access_l pd_l} {
        if {abs([dict get $study $key] - [dict get $fixed wd_l]) > 1e-9} {
            error "bitcell $key [dict get $study $key] um differs from the fitted length\
                [dict get $fixed wd_l] um"
        }
    }

    set width_n [setting body_width_n]
    set width_p [setting body_width_p]
    set ratio_n [expr {$width_n / [dict get $fixed wd_l]}]
    set ratio_p [expr {$width_p / [dict get $fixed wd_l]}]
    set gamma_n [gamma n [fit_at $fits n $width_n] $ratio_n $vdd [dict get $part body n]]
    set gamma_p [gamma p [fit_at $fits p $width_p] $ratio_p $vdd [dict get $part body p]]

    set nbody [list gamma $gamma_n well 0.0]
    set pbody [list gamma $gamma_p well $vdd]
    return [dict create \
        vdd       $vdd \
        gamma_n   $gamma_n \
        gamma_p   $gamma_p \
        driver    [dict merge [fit_at $fits n [dict get $sizes wd_w]] $nbody] \
        driver_r  [expr {[dict get $sizes wd_w] / [dict get $sizes wd_l]}] \
        mux_n     [dict merge [fit_at $fits n [dict get $sizes mux_nw]] $nbody] \
        mux_n_r   [expr {[dict get $sizes mux_nw] / [dict get $sizes mux_l]}] \
        mux_p     [dict merge [fit_at $fits p [dict get $sizes mux_pw]] $pbody] \
        mux_p_r   [expr {[dict get $sizes mux_pw] / [dict get $sizes mux_l]}] \
        access    [dict merge [fit_at $fits n [dict get $study access_w]] $nbody] \
        access_r  [expr {[dict get $study access_w] / [dict get $study access_l]}] \
        pulldown  [fit_at $fits n [dict get $study pd_w]] \
        pulldown_r [expr {[dict get $study pd_w] / [dict get $study pd_l]}] \
        pullup    [dict get $part pullup] \
        pullup_r  [expr {[dict get $study pu_w] / [dict get $study pu_l]}]]
}

proc maatilekit::write_time::stack_balance {devices vdd drain middle} {
    set driver [dict get $devices driver]
    set ratio  [dict get $devices driver_r]
    return [expr {[nfet $driver $ratio $vdd $middle $drain] - [nfet $driver $ratio $vdd 0 $middle]}]
}

# Current of the two driver nfets with the data line at drain.
proc maatilekit::write_time::stack_current {devices vdd drain} {
    if {$drain <= 0} {
        return 0.0
    }
    set middle [maatilekit::ratios::bisect \
        [list [namespace current]::stack_balance $devices $vdd $drain] 0.0 $drain]
    return [nfet [dict get $devices driver] [dict get $devices driver_r] $vdd 0 $middle]
}

# Current of the mux transmission gate from the bitline to the data line.
proc maatilekit::write_time::gate_current {devices vdd line data} {
    return [expr {[through nfet [dict get $devices mux_n] [dict get $devices mux_n_r] $vdd $line $data]
        + [through_p [dict get $devices mux_p] [dict get $devices mux_p_r] 0 $line $data]}]
}

proc maatilekit::write_time::path_balance {devices vdd line data} {
    return [expr {[gate_current $devices $vdd $line $data] - [stack_current $devices $vdd $data]}]
}

# Current of the whole path with the bitline at line.
proc maatilekit::write_time::path_current {devices vdd line} {
    if {$line <= 0} {
        return 0.0
    }
    set data [maatilekit::ratios::bisect \
        [list [namespace current]::path_balance $devices $vdd $line] 0.0 $line]
    return [stack_current $devices $vdd $data]
}

# ------------------------------------------------------------------------------
# Prediction
# ------------------------------------------------------------------------------
# Four nodes are integrated from the WDEN edge with the word line already
# high: the data line, discharged by the driver stack and fed through the
# mux, the bitline behind the mux, and the storage nodes Q and QB of the
# written cell. Q is pulled down through its access device against its
# pull-up, and QB rises once Q passes the second inverter's threshold. The
# write time ends where Q falls through VDD/2. A single discharge of both
# lines to the cell's DC flip level, as first used, came out 17 % fast at ss
# and 125 C, because the mux holds the bitline behind the data line and the
# cell needs the bitline well below its DC flip level to flip in time.

proc maatilekit::write_time::stack_table {devices vdd} {
    set count [setting stack_levels]
    set table [list]
    for {set index 0} {$index <= $count} {incr index} {
        lappend table [stack_current $devices $vdd [level $vdd $index $count]]
    }
    return $table
}

proc maatilekit::write_time::table_at {table vdd value} {
    set count [expr {[llength $table] - 1}]
    set x [expr {min(max($value, 0.0), $vdd) / $vdd * $count}]
    set index [expr {min($count - 1, int($x))}]
    set share [expr {$x - $index}]
    return [expr {(1 - $share) * [lindex $table $index] + $share * [lindex $table [expr {$index + 1}]]}]
}

# Slopes of the four nodes in V/s.
proc maatilekit::write_time::slopes {devices table part wd_w c_q state} {
    lassign $state line data q qb
    set vdd [dict get $devices vdd]
    lassign [line_caps $part $wd_w $line] c_line
    lassign [line_caps $part $wd_w $data] -> c_data

    set stack  [table_at $table $vdd $data]
    set mux    [gate_current $devices $vdd $line $data]
    set access [through nfet [dict get $devices access] [dict get $devices access_r] $vdd $q $line]
    set pull_up0   [pfet [dict get $devices pullup] [dict get $devices pullup_r] $qb $vdd $q]
    set pull_down0 [nfet [dict get $devices pulldown] [dict get $devices pulldown_r] $qb 0 $q]
    set pull_up1   [pfet [dict get $devices pullup] [dict get $devices pullup_r] $q $vdd $qb]
    set pull_down1 [nfet [dict get $devices pulldown] [dict get $devices pulldown_r] $q 0 $qb]
    set access_b   [through nfet [dict get $devices access] [dict get $devices access_r] $vdd $vdd $qb]

    return [list \
        [expr {($access - $mux) / $c_line}] \
        [expr {($mux - $stack) / $c_data}] \
        [expr {($pull_up0 - $pull_down0 - $access) / $c_q}] \
        [expr {($pull_up1 - $pull_down1 + $access_b) / $c_q}]]
}

# Predicted write at one point: time in ns and the bitline level in V when Q
# falls through VDD/2.
proc maatilekit::write_time::simulate {study name sizes} {
    set part    [dict get $study $name]
    set wd_w    [dict get $sizes wd_w]
    set c_q     [dict get $part c_q]
    foreach key {c_q vdd} {
        if {!([dict get $part $key] > 0)} {
            error "$key at $name is [dict get $part $key], not positive"
        }
    }
    set devices [devices $study $name $sizes]
    set vdd     [dict get $devices vdd]
    set table   [stack_table $devices $vdd]
    set step    [setting step]
    set state   [list $vdd $vdd $vdd 0.0]
    set time    0.0
    set half    [expr {$vdd / 2.0}]
    while {$time < [setting horizon]} {
        set before $state
        set first  [slopes $devices $table $part $wd_w $c_q $state]
        set middle [lmap value $state slope $first {expr {$value + $slope * $step / 2.0}}]
        set second [slopes $devices $table $part $wd_w $c_q $middle]
        set state  [lmap value $state slope $second {expr {$value + $slope * $step}}]
        foreach value $state {
            if {$value < -0.5 || $value > $vdd + 0.5} {
                error [format "the integration at %s left the supply range at %.1f ps;\
                    a node's time constant is below the %.1f ps step" $name \
                    [expr {1e12 * $time}] [expr {1e12 * $step}]]
            }
        }
        if {[lindex $state 2] < $half} {
            set q0    [lindex $before 2]
            set share [expr {($q0 - $half) / ($q0 - [lindex $state 2])}]
            set line  [expr {[lindex $before 0] + $share * ([lindex $state 0] - [lindex $before 0])}]
            return [dict create time [expr {1e9 * ($time + $share * $step)}] line $line]
        }
        set time [expr {$time + $step}]
    }
    error [format "the cell at %s does not flip within %.1f ns" $name [expr {1e9 * [setting horizon]}]]
}

# Predicted write time in ns at one point, kept once computed.
proc maatilekit::write_time::predict {study name sizes} {
    variable known
    set key [list [dict get $study $name] [dict get $sizes wd_w] $name]
    if {![info exists known($key)]} {
        set known($key) [dict get [simulate $study $name $sizes] time]
    }
    return $known($key)
}

proc maatilekit::write_time::predict_width {study name wd_w} {
    return [predict $study $name [sizes_of $wd_w]]
}

# Point of the greatest predicted time, with that time; times is a
# dictionary of times keyed by point name.
proc maatilekit::write_time::slowest {times} {
    if {[dict size $times] == 0} {
        error "no predicted time given"
    }
    set worst ""
    dict for {name time} $times {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $time]} {
            error "predicted time '$time' at $name is not a number"
        }
        if {$worst eq "" || $time > [lindex $worst 1]} {
            set worst [list $name $time]
        }
    }
    return $worst
}

# ------------------------------------------------------------------------------
# Choice of the driver width
# ------------------------------------------------------------------------------

proc maatilekit::write_time::check_width {wd_w} {
    if {![maatilekit::sizing::on_grid $wd_w [setting grid]]} {
        error "driver width $wd_w um is off the [setting grid] um grid"
    }
    if {$wd_w < [setting least_w] - 1e-9 || $wd_w > [setting most_w] + 1e-9} {
        error "driver width $wd_w um lies outside [setting least_w] to [setting most_w] um"
    }
}

proc maatilekit::write_time::check {study name wd_w} {
    check_width $wd_w
    set time [predict_width $study $name $wd_w]
    if {$time > [target_ns]} {
        error [format "driver width %s um refused at %s: predicted write time %.4f ns exceeds %.4f ns" \
            $wd_w $name $time [target_ns]]
    }
    return $time
}

proc maatilekit::write_time::candidates {} {
    set list [list]
    set first [expr {round([setting least_w] / [setting grid])}]
    set last  [expr {round([setting most_w] / [setting grid])}]
    for {set step $first} {$step <= $last} {incr step} {
        lappend list [format %.2f [expr {$step * [setting grid]}]]
    }
    return $list
}

# Least candidate whose predicted time meets the target at one point, found
# by bisection over the sorted candidates, since the time falls with width.
proc maatilekit::write_time::least_at {study name candidates} {
    set sorted [lsort -real -unique $candidates]
    foreach width $sorted {
        check_width $width
    }
    set low  -1
    set high [expr {[llength $sorted] - 1}]
    if {[predict_width $study $name [lindex $sorted $high]] > [target_ns]} {
        error [format "no driver width from %s to %s um meets %.4f ns at %s" \
            [lindex $sorted 0] [lindex $sorted end] [target_ns] $name]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[predict_width $study $name [lindex $sorted $middle]] <= [target_ns]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [lindex $sorted $high]
}

# Least candidate that meets the target at every point. The choice reports
# the time at every point, the slowest point, and the next smaller candidate
# with its time at the slowest point.
proc maatilekit::write_time::choose {study candidates} {
    if {[llength $candidates] == 0} {
        error "no candidate width given"
    }
    set width ""
    foreach name [names] {
        set least [least_at $study $name $candidates]
        if {$width eq "" || $least > $width} {
            set width $least
        }
    }
    set times [dict create]
    foreach name [names] {
        dict set times $name [check $study $name $width]
    }
    lassign [slowest $times] point time
    set below ""
    set sorted [lsort -real -unique $candidates]
    set index [lsearch -exact $sorted $width]
    if {$index > 0} {
        set smaller [lindex $sorted $index-1]
        set below [list $smaller [predict_width $study $point $smaller]]
    }
    return [dict create wd_w $width time $time point $point times $times below $below]
}

# ------------------------------------------------------------------------------
# Checks of the calculation
# ------------------------------------------------------------------------------

# Worst relative difference of calculated against simulated pairs.
proc maatilekit::write_time::worst_difference {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "no calculated and simulated pairs given"
    }
    set worst 0.0
    foreach {calculated simulated} $pairs {
        if {!($simulated > 0) || !($calculated >= 0)} {
            error "pair $calculated against $simulated cannot be compared"
        }
        set worst [expr {max($worst, abs($calculated / $simulated - 1))}]
    }
    return $worst
}

# Calculated against ngspice path currents above a quarter of the supply,
# where the write spends its time.
proc maatilekit::write_time::path_pairs {study name width} {
    set part [dict get $study $name]
    set vdd [dict get $part vdd]
    set pairs [list]
    set devices [devices $study $name [sizes_of $width]]
    foreach {line simulated} [dict get $part path $width] {
        if {$line >= $vdd / 4.0 - 1e-9} {
            lappend pairs [path_current $devices $vdd $line] $simulated
        }
    }
    return $pairs
}

proc maatilekit::write_time::agree {study} {
    set report [dict create]
    foreach name [names] {
        foreach width [setting check_widths] {
            set worst [worst_difference [path_pairs $study $name $width]]
            if {$worst > [setting agreement]} {
                error [format "path current at %s um at %s differs from ngspice by %.1f %%,\
                    more than %.0f %%" $width $name [expr {100 * $worst}] \
                    [expr {100 * [setting agreement]}]]
            }
            dict set report $name $width $worst
        }
    }
    return $report
}

# Predicted against simulated write time of the slice schematic.
proc maatilekit::write_time::confirm {predicted simulated} {
    set difference [worst_difference [list $predicted $simulated]]
    if {$difference > [setting agreement]} {
        error [format "predicted write time %.4f ns differs from the slice transient, %.4f ns,\
            by %.1f %%, more than %.0f %%" $predicted $simulated [expr {100 * $difference}] \
            [expr {100 * [setting agreement]}]]
    }
    return $difference
}

# Transients of the slice schematic at the chosen width, one for each point.
proc maatilekit::write_time::transients {root folder wd_w} {
    set runs [list]
    foreach point [points] {
        lappend runs [list [write_deck $root $point $wd_w] \
            [file join $folder [dict get $point name] transient]]
    }
    set simulated [dict create]
    foreach name [names] output [maatilekit::spice::run_many $runs [setting jobs]] {
        dict set simulated $name [simulated_ns $output]
    }
    return $simulated
}

# Bitline from 0 V to the precharge share of VDD through one precharge pfet,
# the equaliser left out.
proc maatilekit::write_time::precharge_ns {study name} {
    variable fixed
    set part  [dict get $study $name]
    set vdd   [dict get $part vdd]
    set top   [expr {[setting precharge_share] * $vdd}]
    set device [fit_at [dict get $part fits] p [dict get $fixed pre_w]]
    set ratio  [expr {[dict get $fixed pre_w] / [dict get $fixed pre_l]}]
    set count 8
    set step  [expr {$top / $count}]
    set sum   0.0
    for {set index 0} {$index <= $count} {incr index} {
        set weight [expr {$index == 0 || $index == $count ? 1 : ($index % 2 ? 4 : 2)}]
        set line [expr {$index * $step}]
        set c_bl [lindex [line_caps $part [setting least_w] $line] 0]
        set sum  [expr {$sum + $weight * $c_bl / [pfet $device $ratio 0 $vdd $line]}]
    }
    return [expr {1e9 * $sum * $step / 3.0}]
}

# ------------------------------------------------------------------------------
# Generated sizing file and summary
# ------------------------------------------------------------------------------

proc maatilekit::write_time::sizing_text {sizes} {
    set lines [list \
        "* generated by sizing/size_write_driver.tcl, do not edit; rerun make sizing-periphery" \
        "* ------------------------------------------------------------------------------" \
        "* periphery_sizing.spice   column periphery widths and lengths in um" \
        "* ------------------------------------------------------------------------------"]
    foreach group {
        {pre_w pre_l eq_w eq_l}
        {mux_nw mux_pw mux_l}
        {wd_w wd_l wd_inv_nw wd_inv_pw wd_inv_l}
    } {
        lappend lines ".param [join [lmap name $group {
            string cat $name = [maatilekit::ratios::decimal [dict get $sizes $name]]
        }] { }]"
    }
    return "[join $lines \n]\n"
}

proc maatilekit::write_time::summary {study choice agreement simulated used} {
    set width [dict get $choice wd_w]
    set lines [list "write driver sizing at [llength [names]] points" ""]

    lappend lines [format "chosen width %s um, slowest point %s" $width [dict get $choice point]]
    if {[dict get $choice below] ne ""} {
        lassign [dict get $choice below] smaller time
        lappend lines [format "next smaller %s um predicted %.4f ns at %s, refused" \
            $smaller $time [dict get $choice point]]
    }
    lappend lines [format "target %.4f ns, %.2f of the %.2f ns write window" \
        [target_ns] [setting target_share] [window_ns]] \
        [format "target with %.0f %% agreement and three sigma at %.3f of the mean fills %.1f %% of the window" \
            [expr {100 * [setting agreement]}] [setting spread_cv] [expr {100 * $used}]] ""

    lappend lines [format "bitline wiring, extracted       %8.3f fF" [expr {1e15 * [wire bitline]}]] \
        [format "data line wiring, extracted     %8.3f fF" [expr {1e15 * [wire dataline]}]] \
        [format "sense amplifier input gate      %8.3f um2 on each data line" [dict get $study gate_um2]] ""

    lappend lines "point    gamma n  gamma p  C_bl (fF)  C_dl (fF)  C_Q (fF)  predicted  transient  diff    BL at flip  precharge"
    foreach name [names] {
        set part    [dict get $study $name]
        set devices [devices $study $name [sizes_of $width]]
        set loads   [loads $part $width 0.0 [dict get $part vdd]]
        set result  [simulate $study $name [sizes_of $width]]
        set time    [dict get $result time]
        set fresh   [dict get $simulated $name]
        lappend lines [format "%-8s %7.3f  %7.3f  %9.3f  %9.3f  %8.3f  %6.4f ns  %6.4f ns  %+5.1f %%  %6.3f V    %6.4f ns" \
            $name [dict get $devices gamma_n] [dict get $devices gamma_p] \
            [expr {1e15 * [dict get $loads c_bl]}] [expr {1e15 * [dict get $loads c_dl]}] \
            [expr {1e15 * [dict get $part c_q]}] $time $fresh [expr {100 * ($time / $fresh - 1)}] \
            [dict get $result line] [precharge_ns $study $name]]
    }
    lappend lines "" "path current against ngspice above VDD/4, worst difference (%)"
    lappend lines [format "%-8s %s" point [join [lmap width [setting check_widths] {format "%7s" $width}] ""]]
    foreach name [names] {
        lappend lines [format "%-8s %s" $name [join [lmap width [setting check_widths] {
            format "%7.1f" [expr {100 * [dict get $agreement $name $width]}]
        }] ""]]
    }
    return [join $lines \n]
}
