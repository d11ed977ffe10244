# ------------------------------------------------------------------------------
# ratios.tcl   device fits and bitcell ratio bounds
# ------------------------------------------------------------------------------
# Equations (1) to (6) follow Design of CMOS 1K Bit SRAM, section 2.2. The copy
# of that report is unreadable there, so they were rebuilt from the textbook it
# cites (Rabaey, Chandrakasan and Nikolic, Digital Integrated Circuits, chapter
# on memories), with kn = kn'(W/L) and the unified model with velocity
# saturation.

namespace eval maatilekit::ratios {

    # the points are those of maatilekit::spice::points

    # node conditions, design margins and drawing limits
    variable settings {
        read_margin      0.10
        write_margin     0.10
        cell_margin      1.25
        pullup_margin    1.25
        grid             0.005
        access_w         0.42
        access_l         0.15
        least_w          0.42
        least_l          0.15
        pulldown_w_most  1.20
        start_pulldown_w 0.84
        passes           6
    }

    # sweep grid, fit window and fit limits
    variable sweep {
        drain_steps      36
        gate_steps       18
        iterations       400
        tolerance        1e-6
        residual_most    0.10
    }
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc maatilekit::ratios::setting {name} {
    variable settings
    return [dict get $settings $name]
}

# Values are printed with four decimals and trailing zeros dropped, so that
# the same arithmetic always writes the same text.
proc maatilekit::ratios::decimal {value} {
    set text [format %.4f $value]
    set text [string trimright [string trimright $text 0] .]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

proc maatilekit::ratios::grid_up {value} {
    set grid [setting grid]
    return [expr {ceil($value / $grid - 1e-6) * $grid}]
}

# ------------------------------------------------------------------------------
# Sweep deck of one process
# ------------------------------------------------------------------------------
# The gate of every device runs from VDD/2 to VDD and the drain from 0 to VDD
# in one nested sweep. The pfet's source sits at ground and its gate and drain
# are driven negative, so one pair of sources serves all three devices. The
# temperatures of a process share one deck, because loading the models takes
# most of the run. The run's own .spiceinit holds ngspice to one thread.

proc maatilekit::ratios::processes {{points ""}} {
    if {$points eq ""} {
        set points $::maatilekit::spice::points
    }
    set processes [dict create]
    foreach point $points {
        dict lappend processes [dict get $point process] $point
    }
    return $processes
}

proc maatilekit::ratios::sweep_path {folder point} {
    return [file join $folder [dict get $point process] sweep_[dict get $point temp].txt]
}

proc maatilekit::ratios::sweep_deck {process sizes {points ""}} {
    variable sweep
    set points [dict get [processes $points] $process]
    set vdd    [dict get [lindex $points 0] vdd]
    foreach point $points {
        if {[dict get $point vdd] != $vdd} {
            error "points of process $process differ in supply"
        }
    }
    set drain_step [expr {$vdd / [dict get $sweep drain_steps]}]
    set gate_step  [expr {$vdd / 2.0 / [dict get $sweep gate_steps]}]

    set lines [list \
        "* device sweeps of the bitcell at process $process" \
        [maatilekit::spice::header $process $vdd [dict get [lindex $points 0] temp]] \
        "" \
        "VG    g    0  0" \
        "VD    d    0  0" \
        "EGP   gp   0  g  0  -1" \
        "EDP   dp   0  d  0  -1" \
        "VAPG  d    dpg  0" \
        "VAPD  d    dpd  0" \
        "VAPU  dpu  dp   0" \
        ""]
    foreach {name drain gate type} {
        pg dpg g  nfet
        pd dpd g  nfet
        pu dpu gp pfet
    } {
        set w [dict get $sizes ${name}_w]
        set l [dict get $sizes ${name}_l]
        lappend lines "X[string toupper $name]  $drain $gate 0 0 sky130_fd_pr__${type}_01v8 w=$w l=$l"
    }
    lappend lines \
        "" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option numdgt=7"
    foreach point $points {
        lappend lines \
            "option temp=[dict get $point temp]" \
            "dc VD 0 $vdd [decimal $drain_step] VG [decimal [expr {$vdd / 2.0}]] $vdd [decimal $gate_step]" \
            "wrdata sweep_[dict get $point temp].txt v(g) v(d) i(VAPG) i(VAPD) i(VAPU)"
    }
    lappend lines \
        ".endc" \
        ".end"
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Sweep output, read strictly
# ------------------------------------------------------------------------------
# Returns rows of gate, drain and the three device currents (pfet current as a
# magnitude). Every row must hold six numbers and the count must match the grid.

proc maatilekit::ratios::sweep_read {path} {
    variable sweep
    if {![file readable $path]} {
        error "sweep output $path is missing"
    }
    set handle [open $path r]
    set lines  [split [string trim [read $handle]] \n]
    close $handle

    set expected {v-sweep v(g) v(d) i(vapg) i(vapd) i(vapu)}
    set header   [regexp -all -inline {\S+} [string tolower [lindex $lines 0]]]
    if {$header ne $expected} {
        error "$path: header is not '$expected'"
    }

    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set rows   [list]
    set count  1
    foreach line [lrange $lines 1 end] {
        incr count
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 6} {
            error "$path:$count: garbled row '$line'"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "$path:$count: garbled value '$field'"
            }
        }
        lassign $fields scale gate drain access pulldown pullup
        lappend rows [list $gate $drain $access $pulldown [expr {abs($pullup)}]]
    }

    set wanted [expr {([dict get $sweep drain_steps] + 1) * ([dict get $sweep gate_steps] + 1)}]
    if {[llength $rows] != $wanted} {
        error "$path: [llength $rows] rows, $wanted expected"
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Unified model
# ------------------------------------------------------------------------------

proc maatilekit::ratios::unified {overdrive drain vdsat} {
    if {$overdrive <= 0} {
        return 0.0
    }
    set least [expr {min($overdrive, $drain, $vdsat)}]
    return [expr {$overdrive * $least - $least * $least / 2.0}]
}

# ------------------------------------------------------------------------------
# Fit of one polarity
# ------------------------------------------------------------------------------
# For a trial threshold and VDSAT the best k' is linear and is solved
# directly, so the simplex searches two parameters only. Residuals are taken
# relative to the largest current of the device in the sweep.

proc maatilekit::ratios::residual {data threshold vdsat} {
    set cross  0.0
    set square 0.0
    set total  0.0
    foreach {scale gate drain target} $data {
        set overdrive [expr {$gate - $threshold}]
        if {$overdrive <= 0} {
            set total [expr {$total + $target * $target}]
            continue
        }
        set least  [expr {min($overdrive, $drain, $vdsat)}]
        set model  [expr {$scale * ($overdrive * $least - $least * $least / 2.0)}]
        set cross  [expr {$cross + $model * $target}]
        set square [expr {$square + $model * $model}]
        set total  [expr {$total + $target * $target}]
    }
    if {$square <= 0} {
        return [list 1e30 0.0]
    }
    set k [expr {$cross / $square}]
    return [list [expr {max(0.0, $total - $k * $cross)}] $k]
}

# Samples are kept flat as {ratio/weight gate drain current/weight}.
proc maatilekit::ratios::samples {rows column ratio} {
    set largest 0.0
    foreach row $rows {
        set largest [expr {max($largest, [lindex $row $column])}]
    }
    if {$largest <= 0} {
        error "device carries no current in the sweep"
    }
    set data [list]
    foreach row $rows {
        lappend data [expr {$ratio / $largest}] [lindex $row 0] [lindex $row 1] \
            [expr {[lindex $row $column] / $largest}]
    }
    return $data
}

proc maatilekit::ratios::fit {data vdd {iterations ""}} {
    variable sweep
    if {$iterations eq ""} {
        set iterations [dict get $sweep iterations]
    }
    set tolerance [dict get $sweep tolerance]

    # fixed start simplex
    set simplex [list {0.45 0.60} {0.55 0.60} {0.45 0.70}]
    set values  [lmap vertex $simplex {lindex [residual $data {*}$vertex] 0}]

    set converged 0
    for {set step 0} {$step < $iterations} {incr step} {
        set order   [lsort -real -indices $values]
        set simplex [lmap i $order {lindex $simplex $i}]
        set values  [lmap i $order {lindex $values $i}]

        set spread 0.0
        foreach vertex [lrange $simplex 1 end] {
            foreach a $vertex b [lindex $simplex 0] {
                set spread [expr {max($spread, abs($a - $b))}]
            }
        }
        if {$spread < $tolerance} {
            set converged 1
            break
        }

        # reflect, expand, contract or shrink
        lassign $simplex best next worst
        lassign $values  f_best f_next f_worst
        set centre    [lmap a $best b $next {expr {($a + $b) / 2.0}}]
        set reflected [lmap a $centre b $worst {expr {2.0 * $a - $b}}]
        set f_reflect [lindex [residual $data {*}$reflected] 0]

        if {$f_reflect < $f_best} {
            set expanded [lmap a $centre b $worst {expr {3.0 * $a - 2.0 * $b}}]
            set f_expand [lindex [residual $data {*}$expanded] 0]
            if {$f_expand < $f_reflect} {
                lset simplex 2 $expanded
                lset values  2 $f_expand
            } else {
                lset simplex 2 $reflected
                lset values  2 $f_reflect
            }
        } elseif {$f_reflect < $f_next} {
            lset simplex 2 $reflected
            lset values  2 $f_reflect
        } else {
            if {$f_reflect < $f_worst} {
                set contracted [lmap a $centre b $reflected {expr {($a + $b) / 2.0}}]
            } else {
                set contracted [lmap a $centre b $worst {expr {($a + $b) / 2.0}}]
            }
            set f_contract [lindex [residual $data {*}$contracted] 0]
            if {$f_contract < min($f_reflect, $f_worst)} {
                lset simplex 2 $contracted
                lset values  2 $f_contract
            } else {
                foreach i {1 2} {
                    set vertex [lmap a [lindex $simplex $i] b $best {expr {($a + $b) / 2.0}}]
                    lset simplex $i $vertex
                    lset values  $i [lindex [residual $data {*}$vertex] 0]
                }
            }
        }
    }
    if {!$converged} {
        error "fit did not converge in $iterations steps"
    }

    # A VDSAT above the largest overdrive leaves the residual flat, so it is
    # reported as that overdrive, a device without velocity saturation.
    lassign [lindex $simplex 0] threshold vdsat
    lassign [residual $data $threshold $vdsat] sum k
    set vdsat [expr {min($vdsat, $vdd - $threshold)}]
    set rms [expr {sqrt($sum / ([llength $data] / 4))}]
    if {$k <= 0 || $threshold <= 0 || $threshold >= $vdd || $vdsat <= 0} {
        error "fit converged outside the physical range\
            (k' $k, VT $threshold, VDSAT $vdsat)"
    }
    if {$rms > [dict get $sweep residual_most]} {
        error "fit residual [format %.3f $rms] exceeds [dict get $sweep residual_most]"
    }
    return [dict create k $k vt $threshold vdsat $vdsat rms $rms steps $step]
}

# ------------------------------------------------------------------------------
# Fits of one point from its sweep output
# ------------------------------------------------------------------------------

proc maatilekit::ratios::fit_sweep {path point sizes} {
    set rows [sweep_read $path]
    set vdd  [dict get $point vdd]
    set ratio_pg [expr {[dict get $sizes pg_w] / [dict get $sizes pg_l]}]
    set ratio_pd [expr {[dict get $sizes pd_w] / [dict get $sizes pd_l]}]
    set ratio_pu [expr {[dict get $sizes pu_w] / [dict get $sizes pu_l]}]

    set nfet [concat [samples $rows 2 $ratio_pg] [samples $rows 3 $ratio_pd]]
    set pfet [samples $rows 4 $ratio_pu]
    if {[catch {fit $nfet $vdd} n]} {
        error "nfet fit of $path: $n"
    }
    if {[catch {fit $pfet $vdd} p]} {
        error "pfet fit of $path: $p"
    }
    return [dict create n $n p $p]
}

# ------------------------------------------------------------------------------
# Read upset, equations (1) to (3)
# ------------------------------------------------------------------------------
# Equations (2) and (5) hold while the access device is velocity saturated in
# read and the linear devices stay below VDSAT. Where a fit breaks that, the
# unified model of each device is kept and (1) or (4) is solved by bisection,
# which equals the closed form wherever the closed form applies.

# Balance of (1), access current less pull-down current, per unit kn'.
proc maatilekit::ratios::read_balance {fits vdd ratio rise} {
    set vt    [dict get $fits n vt]
    set vdsat [dict get $fits n vdsat]
    set access   [unified [expr {$vdd - $rise - $vt}] [expr {$vdd - $rise}] $vdsat]
    set pulldown [unified [expr {$vdd - $vt}] $rise $vdsat]
    return [expr {$access - $ratio * $pulldown}]
}

proc maatilekit::ratios::bisect {command low high} {
    set f_low [{*}$command $low]
    if {$f_low * [{*}$command $high] > 0} {
        error "no root of '[lrange $command 0 0]' between $low and $high"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle   [expr {($low + $high) / 2.0}]
        set f_middle [{*}$command $middle]
        if {$f_low * $f_middle <= 0} {
            set high $middle
        } else {
            set low   $middle
            set f_low $f_middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Equation (2): rise of the stored-zero node for a cell ratio.
proc maatilekit::ratios::read_rise {fits vdd ratio} {
    set vt    [dict get $fits n vt]
    set vdsat [dict get $fits n vdsat]
    set drive [expr {$vdd - $vt}]
    set rise  [expr {($vdsat + $ratio * $drive
        - sqrt($vdsat * $vdsat * (1 + $ratio) + $ratio * $ratio * $drive * $drive)) / $ratio}]
    if {$vdsat <= $drive - $rise && $rise <= $vdsat} {
        return $rise
    }
    return [bisect [list [namespace current]::read_balance $fits $vdd $ratio] 0.0 $drive]
}

# Equation (1) solved for the cell ratio (3) at the allowed rise.
proc maatilekit::ratios::cell_least {fits vdd} {
    set vt    [dict get $fits n vt]
    set vdsat [dict get $fits n vdsat]
    set rise  [expr {$vt - [setting read_margin]}]
    if {$rise <= 0} {
        error "read margin leaves no rise below VTn of [decimal $vt] V"
    }
    set access   [unified [expr {$vdd - $rise - $vt}] [expr {$vdd - $rise}] $vdsat]
    set pulldown [unified [expr {$vdd - $vt}] $rise $vdsat]
    return [expr {$access / $pulldown}]
}

# ------------------------------------------------------------------------------
# Write, equations (4) to (6)
# ------------------------------------------------------------------------------

# Balance of (4), access current less pull-up current, per unit kn'.
proc maatilekit::ratios::write_balance {fits vdd ratio level} {
    set mobility [expr {[dict get $fits p k] / [dict get $fits n k]}]
    set access [unified [expr {$vdd - [dict get $fits n vt]}] $level [dict get $fits n vdsat]]
    set pullup [unified [expr {$vdd - [dict get $fits p vt]}] [expr {$vdd - $level}] \
        [dict get $fits p vdsat]]
    return [expr {$access - $mobility * $ratio * $pullup}]
}

# Equation (5): stored-one node while the bitline pulls it low.
proc maatilekit::ratios::write_level {fits vdd ratio} {
    set vt       [dict get $fits n vt]
    set drive    [expr {$vdd - $vt}]
    set mobility [expr {[dict get $fits p k] / [dict get $fits n k]}]
    set overdrive [expr {$vdd - [dict get $fits p vt]}]
    set vdsat    [dict get $fits p vdsat]
    set root [expr {$drive * $drive - 2.0 * $mobility * $ratio
        * ($overdrive * $vdsat - $vdsat * $vdsat / 2.0)}]
    if {$root >= 0 && $vdsat <= $overdrive} {
        set level [expr {$drive - sqrt($root)}]
        if {$level <= [dict get $fits n vdsat] && $vdd - $level >= $vdsat} {
            return $level
        }
    }
    return [bisect [list [namespace current]::write_balance $fits $vdd $ratio] 0.0 $drive]
}

# Equation (4) solved for the pull-up ratio (6) at the allowed level.
proc maatilekit::ratios::pullup_most {fits vdd} {
    set vt    [dict get $fits n vt]
    set level [expr {$vt - [setting write_margin]}]
    if {$level <= 0} {
        error "write margin leaves no level below VTn of [decimal $vt] V"
    }
    set mobility [expr {[dict get $fits p k] / [dict get $fits n k]}]
    set access [unified [expr {$vdd - $vt}] $level [dict get $fits n vdsat]]
    set pullup [unified [expr {$vdd - [dict get $fits p vt]}] [expr {$vdd - $level}] \
        [dict get $fits p vdsat]]
    return [expr {$access / ($mobility * $pullup)}]
}

# ------------------------------------------------------------------------------
# Bounds at every point
# ------------------------------------------------------------------------------

proc maatilekit::ratios::bounds {fits} {
    namespace upvar ::maatilekit::spice points points
    set bounds [dict create]
    foreach point $points {
        set name [dict get $point name]
        set vdd  [dict get $point vdd]
        set fit  [dict get $fits $name]
        dict set bounds $name [dict create \
            cell_least  [cell_least  $fit $vdd] \
            pullup_most [pullup_most $fit $vdd]]
    }
    return $bounds
}

# ------------------------------------------------------------------------------
# Model bins of the kit
# ------------------------------------------------------------------------------
# Returns {nfet {{lmin lmax wmin wmax} ...} pfet {...}} in um, read from the
# continuous models that the .lib header loads.

proc maatilekit::ratios::model_bins {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_fet.spice]
    if {![file readable $path]} {
        error "model file $path is missing"
    }
    set handle [open $path r]
    set text   [regsub -all {\n\+} [read $handle] " "]
    close $handle

    set bins [dict create nfet {} pfet {}]
    foreach {type model} {nfet nshort_model pfet pshort_model} {
        set inside 0
        foreach line [split $text \n] {
            if {[regexp "^\\.subckt\\s+sky130_fd_pr__${type}_01v8\\s" $line]} {
                set inside 1
            } elseif {[regexp {^\.subckt\s} $line]} {
                set inside 0
            }
            if {!$inside || ![regexp "^\\.model\\s+$model\\.\\d+\\s" $line]} {
                continue
            }
            set bin [list]
            foreach key {lmin lmax wmin wmax} {
                if {![regexp "\\m$key\\s*=\\s*(\\S+)" $line -> value]} {
                    error "model $model in $path has no $key"
                }
                lappend bin [expr {$value * 1e6}]
            }
            dict lappend bins $type $bin
        }
        if {[llength [dict get $bins $type]] == 0} {
            error "no bins of $model found in $path"
        }
    }
    return $bins
}

proc maatilekit::ratios::in_bin {bins w l} {
    foreach bin $bins {
        lassign $bin lmin lmax wmin wmax
        if {$l >= $lmin - 1e-9 && $l < $lmax - 1e-9
                && $w >= $wmin - 1e-9 && $w < $wmax - 1e-9} {
            return 1
        }
    }
    return 0
}

# ------------------------------------------------------------------------------
# Check of a choice against every bound
# ------------------------------------------------------------------------------
# Returns the list of broken bounds, empty when the choice holds.

proc maatilekit::ratios::problems {sizes bounds bins} {
    set problems [list]

    foreach name {pg pd pu} {
        foreach key {w l} {
            set value [dict get $sizes ${name}_$key]
            if {![maatilekit::sizing::on_grid $value [setting grid]]} {
                lappend problems "$name $key of $value um is off the [setting grid] um grid"
            }
        }
        set type [expr {$name eq "pu" ? "pfet" : "nfet"}]
        if {![in_bin [dict get $bins $type] [dict get $sizes ${name}_w] [dict get $sizes ${name}_l]]} {
            lappend problems "$name [dict get $sizes ${name}_w]/[dict get $sizes ${name}_l] is in no model bin"
        }
    }
    if {[dict get $sizes pd_w] > [setting pulldown_w_most] + 1e-9} {
        lappend problems "pull-down width [dict get $sizes pd_w] um exceeds [setting pulldown_w_most] um"
    }

    set access [expr {[dict get $sizes pg_w] / [dict get $sizes pg_l]}]
    set cell   [expr {[dict get $sizes pd_w] / [dict get $sizes pd_l] / $access}]
    set pullup [expr {[dict get $sizes pu_w] / [dict get $sizes pu_l] / $access}]
    foreach name [lsort [dict keys $bounds]] {
        set bound [dict get $bounds $name]
        if {$cell < [dict get $bound cell_least]} {
            lappend problems "cell ratio [format %.3f $cell] is below [format %.3f [dict get $bound cell_least]] at $name"
        }
        if {$pullup > [dict get $bound pullup_most]} {
            lappend problems "pull-up ratio [format %.3f $pullup] exceeds [format %.3f [dict get $bound pullup_most]] at $name"
        }
    }
    return $problems
}

proc maatilekit::ratios::check {sizes bounds bins} {
    set problems [problems $sizes $bounds $bins]
    if {[llength $problems] > 0} {
        error "choice rejected: [join $problems {; }]"
    }
    return 1
}

# ------------------------------------------------------------------------------
# Choice of widths and lengths
# ------------------------------------------------------------------------------

proc maatilekit::ratios::choose {bounds} {
    set cell_least  0.0
    set pullup_most Inf
    foreach bound [dict values $bounds] {
        set cell_least  [expr {max($cell_least, [dict get $bound cell_least])}]
        set pullup_most [expr {min($pullup_most, [dict get $bound pullup_most])}]
    }
    set access_w [setting access_w]
    set access_l [setting access_l]
    set access   [expr {$access_w / $access_l}]

    # pull-down from the cell ratio, widened before it is lengthened
    set cell_target [expr {$cell_least * [setting cell_margin]}]
    set pd_l [setting least_l]
    set pd_w [grid_up [expr {$cell_target * $access * $pd_l}]]
    if {$pd_w > [setting pulldown_w_most] + 1e-9} {
        error "cell ratio [format %.3f $cell_target] needs a pull-down of $pd_w um,\
            wider than [setting pulldown_w_most] um"
    }
    set pd_w [expr {max($pd_w, [setting least_w])}]

    # pull-up at least size unless the pull-up ratio needs a longer device
    set pullup_target [expr {$pullup_most / [setting pullup_margin]}]
    set pu_w [setting least_w]
    set pu_l [setting least_l]
    if {$pu_w / $pu_l / $access > $pullup_target} {
        set pu_l [grid_up [expr {$pu_w / ($pullup_target * $access)}]]
    }

    return [dict create \
        pd_w [decimal $pd_w]     pd_l [decimal $pd_l] \
        pg_w [decimal $access_w] pg_l [decimal $access_l] \
        pu_w [decimal $pu_w]     pu_l [decimal $pu_l]]
}

# ------------------------------------------------------------------------------
# Generated sizing file
# ------------------------------------------------------------------------------

proc maatilekit::ratios::sizing_text {sizes} {
    set lines [list \
        "* generated by sizing/size_bitcell.tcl, do not edit; rerun make sizing" \
        "* ------------------------------------------------------------------------------" \
        "* sizing.spice   bitcell widths and lengths in um" \
        "* ------------------------------------------------------------------------------"]
    foreach name {pd pg pu} {
        lappend lines [format ".param bitcell_%s_w=%s bitcell_%s_l=%s" \
            $name [dict get $sizes ${name}_w] $name [dict get $sizes ${name}_l]]
    }
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
# Sweeps, fits and choice until the swept sizes are the chosen ones
# ------------------------------------------------------------------------------
# The fits depend on the pull-down width that they choose, so the sweeps are
# repeated at each new choice, a fixed number of passes at most.

proc maatilekit::ratios::same {left right} {
    foreach key [dict keys $left] {
        if {abs([dict get $left $key] - [dict get $right $key]) > 1e-9} {
            return 0
        }
    }
    return 1
}

proc maatilekit::ratios::sizes_text {sizes} {
    return [join [lmap name {pd pg pu} {
        format "%s %s/%s" $name [dict get $sizes ${name}_w] [dict get $sizes ${name}_l]
    }] ", "]
}

proc maatilekit::ratios::fits_of {folder sizes} {
    namespace upvar ::maatilekit::spice points points
    set fits [dict create]
    foreach point $points {
        dict set fits [dict get $point name] [fit_sweep [sweep_path $folder $point] $point $sizes]
    }
    return $fits
}

proc maatilekit::ratios::size {folder} {
    namespace upvar ::maatilekit::spice points points
    set sizes [dict create \
        pd_w [setting start_pulldown_w] pd_l [setting least_l] \
        pg_w [setting access_w]         pg_l [setting access_l] \
        pu_w [setting least_w]          pu_l [setting least_l]]
    set bins    [model_bins]
    set history [list]

    for {set pass 1} {$pass <= [setting passes]} {incr pass} {
        set run [file join $folder pass$pass]
        foreach process [dict keys [processes]] {
            maatilekit::spice::run [sweep_deck $process $sizes] [file join $run $process]
        }
        set fits   [fits_of $run $sizes]
        set bounds [bounds $fits]
        set choice [choose $bounds]
        lappend history "pass $pass swept [sizes_text $sizes], chose [sizes_text $choice]"
        if {[same $choice $sizes]} {
            check $choice $bounds $bins
            return [dict create sizes $choice fits $fits bounds $bounds \
                history $history folder $run]
        }
        set sizes $choice
    }
    error "the choice did not settle in [setting passes] passes"
}

# ------------------------------------------------------------------------------
# Summary tables of a sizing
# ------------------------------------------------------------------------------

proc maatilekit::ratios::summary {result} {
    namespace upvar ::maatilekit::spice points points
    set sizes  [dict get $result sizes]
    set fits   [dict get $result fits]
    set bounds [dict get $result bounds]
    set access [expr {[dict get $sizes pg_w] / [dict get $sizes pg_l]}]
    set cell   [expr {[dict get $sizes pd_w] / [dict get $sizes pd_l] / $access}]
    set pullup [expr {[dict get $sizes pu_w] / [dict get $sizes pu_l] / $access}]

    set lines [list "fits of the unified model (k' in uA/V2, volts)" \
        [format "%-8s %8s %7s %7s %7s %8s %7s %7s %7s" \
            point kn' VTn VDSATn rms kp' VTp VDSATp rms]]
    foreach point $points {
        set name [dict get $point name]
        set n [dict get $fits $name n]
        set p [dict get $fits $name p]
        lappend lines [format "%-8s %8.2f %7.4f %7.4f %7.4f %8.2f %7.4f %7.4f %7.4f" $name \
            [expr {[dict get $n k] * 1e6}] [dict get $n vt] [dict get $n vdsat] [dict get $n rms] \
            [expr {[dict get $p k] * 1e6}] [dict get $p vt] [dict get $p vdsat] [dict get $p rms]]
    }

    lappend lines "" "ratio bounds and margins of the choice (CR [format %.4f $cell], PR [format %.4f $pullup])" \
        [format "%-8s %9s %9s %9s %9s %9s %9s" point CR_least CR_margin PR_most PR_margin dV_mV VQ_mV]
    foreach point $points {
        set name  [dict get $point name]
        set vdd   [dict get $point vdd]
        set bound [dict get $bounds $name]
        set fit   [dict get $fits $name]
        lappend lines [format "%-8s %9.4f %9.4f %9.4f %9.4f %9.1f %9.1f" $name \
            [dict get $bound cell_least] [expr {$cell / [dict get $bound cell_least]}] \
            [dict get $bound pullup_most] [expr {[dict get $bound pullup_most] / $pullup}] \
            [expr {1000 * [read_rise $fit $vdd $cell]}] \
            [expr {1000 * [write_level $fit $vdd $pullup]}]]
    }

    lappend lines "" "sweeps and choices in um" {*}[dict get $result history] "" "chosen sizes in um"
    foreach name {pd pg pu} {
        lappend lines [format "%-3s %s/%s" $name [dict get $sizes ${name}_w] [dict get $sizes ${name}_l]]
    }
    return [join $lines \n]
}
