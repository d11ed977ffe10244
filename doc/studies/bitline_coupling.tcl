# ------------------------------------------------------------------------------
# bitline_coupling.tcl   neighbour bitline coupling, shielded or reordered
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require maatilekit

set folder    [file join $root build studies bitline_coupling]
set extracted [file join $root build extracted bit_slice.spice]
set senses    {0.8 0.3}
set jobs      4

# The variants start from the nominal extracted parasitics, not from the
# high or low RC of the sign-off corners.
if {![file readable $extracted]} {
    error "$extracted is missing, run 'signoff extract signoff/sram64x4.toml bit_slice'"
}
file mkdir $folder

# ------------------------------------------------------------------------------
# Capacitors of the extracted slice
# ------------------------------------------------------------------------------

# SPICE scale suffixes
set scales  {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|mil|[tgkmunpfa])?f?$}

proc farads {text} {
    global scales pattern
    if {![regexp -nocase $pattern $text -> number suffix]} {
        error "capacitor value '$text' is not a SPICE number"
    }
    set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
    return [expr {$number * $scale}]
}

# capacitor lines by index
set handle [open $extracted r]
set lines  [split [read -nonewline $handle] \n]
close $handle

# Each capacitor is a name, two nets and a value, with no continuation, so a
# line that does not fit stops the study.
set capacitors [dict create]
for {set index 0} {$index < [llength $lines]} {incr index} {
    set line [lindex $lines $index]
    if {![regexp -nocase {^\s*c} $line]} {
        continue
    }
    if {[regexp {^\s*\+} [lindex $lines [expr {$index + 1}]]]} {
        error "capacitor line '$line' continues on the next line"
    }
    if {[llength $line] != 4} {
        error "capacitor line '$line' is not a name, two nets and a value"
    }
    lassign $line name first second value
    dict set capacitors $index [list $name $first $second $value [farads $value]]
}

# ------------------------------------------------------------------------------
# Variants
# ------------------------------------------------------------------------------
# The reordered variant emulates unmirrored columns by moving each neighbour
# coupling to the lines that would then face each other. It changes only
# that coupling, not the rest of the drawn wiring.

set moves {{blb0 blb1} {blb0 bl1} {bl1 bl2} {blb1 bl2} {blb2 blb3} {blb2 bl3}}

set shielded  $lines
set reordered $lines
set found     [dict create]
set total     0.0
set count     0
dict for {index capacitor} $capacitors {
    lassign $capacitor name first second value size
    if {![regexp -nocase {^blb?([0-9]+)$} $first -> one]
            || ![regexp -nocase {^blb?([0-9]+)$} $second -> other] || $one == $other} {
        continue
    }
    lset shielded $index "${name}_shield0 $first VGND $value\n${name}_shield1 $second VGND $value"
    set total [expr {$total + $size}]
    incr count

    set pair [lsort [string tolower [list $first $second]]]
    foreach {drawn moved} $moves {
        if {$pair eq [lsort $drawn]} {
            lset reordered $index "$name [join $moved { }] $value"
            dict incr found $drawn
        }
    }
}

foreach {drawn moved} $moves {
    if {![dict exists $found $drawn]} {
        error "no capacitor between [join $drawn { and }] in $extracted"
    }
}

# three netlists and their coupling
set netlists [dict create]
foreach {variant text} [list drawn $lines shielded $shielded reordered $reordered] {
    set path [file join $folder $variant.spice]
    set handle [open $path w]
    puts $handle [join $text \n]
    close $handle
    dict set netlists $variant $path
}

puts [format "inter-column coupling %.2f fF in %d capacitors, %d of them reordered" \
    [expr {1e15 * $total}] $count [tcl::mathop::+ {*}[dict values $found]]]
puts ""

# ------------------------------------------------------------------------------
# Decks at both SAE delays
# ------------------------------------------------------------------------------

set decks [dict create]
foreach sense $senses {
    set path [file join $folder slice_sae_$sense.sp]
    exec tclsh [file join $root benches slice_deck.tcl] --sense $sense --output $path
    set handle [open $path r]
    dict set decks $sense [split [read -nonewline $handle] \n]
    close $handle
}

# ------------------------------------------------------------------------------
# Runs at the six points of the specification
# ------------------------------------------------------------------------------
# The deck's title line stays first, then the models and the variant, as
# maatilekit::spice::bench lays them out.

# points at -40 and 125 C
set points [list]
foreach point $maatilekit::spice::points {
    if {[dict get $point temp] in {-40 125}} {
        lappend points $point
    }
}

set runs  [list]
set cases [list]
foreach variant [dict keys $netlists] {
    foreach sense $senses {
        set deck [dict get $decks $sense]
        foreach point $points {
            dict with point {}
            set text [join [list [lindex $deck 0] [maatilekit::spice::header $process $vdd $temp] \
                ".include \"[dict get $netlists $variant]\"" {*}[lrange $deck 1 end]] \n]
            lappend runs  [list $text [file join $folder ${variant}_sae_$sense $name]]
            lappend cases [list $variant $sense $name]
        }
    }
}
set outputs [maatilekit::spice::run_many $runs $jobs]

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

set names {slice_errors bl_split_mv dl_common_drop_mv dl_high_drop_mv}
set row   "%-10s %6s  %-7s %7.0f %10.1f %12.1f %11.1f"
puts [format "%-10s %6s  %-7s %7s %10s %12s %11s" \
    variant "SAE ns" point errors "split mV" "common mV" "high mV"]

set results [dict create]
foreach case $cases output $outputs {
    lassign $case variant sense name
    set figures [maatilekit::spice::figures $output]
    if {[maatilekit::spice::figure $figures reads_checked] <= 0} {
        error "no reads were checked in $variant at SAE $sense ns, $name"
    }
    set values [lmap figure $names {maatilekit::spice::figure $figures $figure}]
    dict lappend results [list $variant $sense] [list $name {*}$values]
    puts [format $row $variant $sense $name {*}$values]
}

# ------------------------------------------------------------------------------
# Worst case of each variant and SAE delay
# ------------------------------------------------------------------------------

puts ""
puts [format "%-10s %6s  %-20s %-20s %-20s" variant "SAE ns" "least split mV" \
    "most common drop mV" "most high drop mV"]
dict for {key rows} $results {
    set split  [lindex [lsort -real -index 2 $rows] 0]
    set common [lindex [lsort -real -index 3 $rows] end]
    set high   [lindex [lsort -real -index 4 $rows] end]
    puts [format "%-10s %6s  %-20s %-20s %-20s" {*}$key \
        [format "%6.1f at %s" [lindex $split 2] [lindex $split 0]] \
        [format "%6.1f at %s" [lindex $common 3] [lindex $common 0]] \
        [format "%6.1f at %s" [lindex $high 4] [lindex $high 0]]]
}
