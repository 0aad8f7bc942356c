# Layout rule measurement tests

namespace eval rules_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        hipramp_rules_[pid]]
    variable layers {
        activ {1 0} nsd {7 0} psd {14 0} cont {6 0} nwell {31 0}
        metal1 {8 0} metal2 {10 0} metal3 {30 0} metal4 {50 0} metal5 {67 0}
        topmetal1 {126 0} topmetal2 {134 0}
    }
}

# Encode a GDS eight-byte real
proc rules_test::real8 {value} {
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {wide(round($value * 2.0 ** 56))}]
    return [binary format W [expr {($exponent << 56) | $mantissa}]]
}

# Frame one GDS record
proc rules_test::record {type data} {
    return [binary format Su [expr {4 + [string length $data]}]][binary format H4 $type]$data
}

# Pad a name to an even length
proc rules_test::name {text} {
    if {[string length $text] % 2} {
        append text \0
    }
    return $text
}

# Write one cell of rectangles, given in um as {layer x0 y0 x1 y1}
proc rules_test::write_gds {path cell rectangles} {
    variable layers
    set stamp [binary format S12 {126 1 1 0 0 0 126 1 1 0 0 0}]
    set data [record 0002 [binary format S 600]]
    append data [record 0102 $stamp]
    append data [record 0206 [name rules]]
    append data [record 0305 [real8 1e-3][real8 1e-9]]
    append data [record 0502 $stamp]
    append data [record 0606 [name $cell]]
    foreach rectangle $rectangles {
        lassign $rectangle layer x0 y0 x1 y1
        lassign [dict get $layers $layer] number datatype
        set points {}
        foreach {x y} [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0] {
            lappend points [expr {round($x * 1000)}] [expr {round($y * 1000)}]
        }
        append data [record 0800 ""]
        append data [record 0D02 [binary format S $number]]
        append data [record 0E02 [binary format S $datatype]]
        append data [record 1003 [binary format I* $points]]
        append data [record 1100 ""]
    }
    append data [record 0700 ""]
    append data [record 0400 ""]
    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
}

# Draw a case and measure it
proc rules_test::measure {cell rectangles} {
    variable folder
    file mkdir $folder
    set path [file join $folder $cell.gds]
    write_gds $path $cell $rectangles
    return [run $path]
}

# Run the measurement and read its figures
proc rules_test::run {path args} {
    variable root
    if {![info exists ::env(PYTHON_EXE)]} {
        error "PYTHON_EXE is not set"
    }
    set status 0
    if {[catch {exec $::env(PYTHON_EXE) [file join $root layout rules.py] $path {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "rules.py did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    set figures [dict create status $status]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {![string match "rules: *" $line] && [string trim $line] ne ""} {
            error "unparsed line '$line'"
        }
    }
    return $figures
}

# A substrate tie of 1 um by 1 um at x -2 to -1, y -1 to 0, with its contact
proc rules_test::tie {} {
    return {
        {activ -2 -1 -1 0} {psd -2.2 -1.2 -0.8 0.2} {cont -1.58 -0.58 -1.42 -0.42}
    }
}

# The N+ corner at (11, 5) is 12 um across and 5 um up from the tie's corner
# at (-1, 0), so 13 um away. An uncontacted tie beside the N+ and an N+ area
# in an n-well far off must both be left out.
case "rules: LU.b known distance, met" {
    set shapes [rules_test::tie]
    lappend shapes {activ 0 1 11 5} {nsd 0 1 11 5}
    lappend shapes {activ 12 1 13 5} {psd 11.8 0.8 13.2 5.2}
    lappend shapes {activ 60 0 64 4} {nwell 58 -2 66 6}
    set figures [rules_test::measure lu_met $shapes]
    assert_near [dict get $figures lu_b_distance_um] 13.0 0.02 "tie distance"
    assert_equal [dict get $figures lu_b_areas] 1 "N+ areas"
    assert_equal [dict get $figures status] 0 "exit status"
}

# The N+ corner at (23, 10) is 24 um across and 10 um up, so 26 um away.
case "rules: LU.b known distance, violated" {
    set shapes [rules_test::tie]
    lappend shapes {activ 0 1 23 10}
    set figures [rules_test::measure lu_violated $shapes]
    assert_near [dict get $figures lu_b_distance_um] 26.0 0.02 "tie distance"
    assert_equal [dict get $figures status] 1 "exit status"
}

# A near N+ area at 5 um and a far one at 15 um, drawn in both orders
case "rules: LU.b takes the farthest area in any order" {
    set near {activ 1 -1 4 0}
    set far {activ 14 -1 15 0}
    foreach order [list [list $near $far] [list $far $near]] label {near_first far_first} {
        set figures [rules_test::measure lu_$label [concat [rules_test::tie] $order]]
        assert_near [dict get $figures lu_b_distance_um] 16.0 0.02 "tie distance, $label"
    }
}

case "rules: LU.b refuses N+ without a contacted tie" {
    set shapes {{activ 0 0 4 4} {activ -2 -1 -1 0} {psd -2.2 -1.2 -0.8 0.2}}
    set figures [rules_test::measure lu_no_tie $shapes]
    assert_equal [dict get $figures status] 2 "exit status"
    if {[dict exists $figures lu_b_distance_um]} {
        error "a distance was printed without a tie"
    }
}

# Metal1 1 um wide, with a 0.2 um line beside it over 5 um. A short run of
# 0.8 um and two narrow lines, both closer, must be left out.
proc rules_test::metal1 {space} {
    set x0 [expr {1.0 + $space}]
    set x1 [expr {$x0 + 0.2}]
    return [list {metal1 0 0 1 5} [list metal1 $x0 0 $x1 5] \
        {metal1 0 10 1 15} {metal1 1.19 10 1.39 10.8} \
        {metal1 5 0 5.2 5} {metal1 5.39 0 5.59 5}]
}

case "rules: Metal1 wide space, met" {
    set figures [rules_test::measure m1_met [rules_test::metal1 0.25]]
    assert_near [dict get $figures m1_e_space_um] 0.25 0.002 "Metal1 space"
    assert_equal [dict get $figures m1_e_runs] 1 "Metal1 runs"
    assert_equal [dict get $figures m1_f_runs] 0 "Metal1 runs beside 10 um lines"
    assert_equal [dict get $figures status] 0 "exit status"
}

case "rules: Metal1 wide space, violated" {
    set figures [rules_test::measure m1_violated [rules_test::metal1 0.2]]
    assert_near [dict get $figures m1_e_space_um] 0.2 0.002 "Metal1 space"
    assert_equal [dict get $figures status] 1 "exit status"
}

# Metal1 12 um square beside a 0.3 um line over 12 um
proc rules_test::metal1_square {space} {
    set x0 [expr {12.0 + $space}]
    return [list {metal1 0 0 12 12} [list metal1 $x0 0 [expr {$x0 + 0.3}] 12]]
}

case "rules: Metal1 space beside a 10 um line, met" {
    set figures [rules_test::measure m1_square_met [rules_test::metal1_square 0.65]]
    assert_near [dict get $figures m1_f_space_um] 0.65 0.002 "Metal1 space"
    assert_equal [dict get $figures status] 0 "exit status"
}

case "rules: Metal1 space beside a 10 um line, violated" {
    set figures [rules_test::measure m1_square_violated [rules_test::metal1_square 0.4]]
    assert_near [dict get $figures m1_f_space_um] 0.4 0.002 "Metal1 space"
    assert_near [dict get $figures m1_e_space_um] 0.4 0.002 "Metal1 space, 0.3 um rule"
    assert_equal [dict get $figures status] 1 "exit status"
}

# Metal2 0.5 um wide beside a 0.2 um line over 4 um. Two lines 0.3 um wide,
# which are not wide, stand 0.22 um apart on its other side.
proc rules_test::metal2 {space} {
    set x0 [expr {0.5 + $space}]
    return [list {metal2 0 0 0.5 4} [list metal2 $x0 0 [expr {$x0 + 0.2}] 4] \
        {metal2 -2.7 0 -2.4 4} {metal2 -3.22 0 -2.92 4}]
}

case "rules: Metal2 wide space, met" {
    set figures [rules_test::measure m2_met [rules_test::metal2 0.3]]
    assert_near [dict get $figures m2_e_space_um] 0.3 0.002 "Metal2 space"
    assert_equal [dict get $figures m2_e_runs] 1 "Metal2 runs"
    assert_equal [dict get $figures status] 0 "exit status"
}

case "rules: Metal2 wide space, violated" {
    set figures [rules_test::measure m2_violated [rules_test::metal2 0.23]]
    assert_near [dict get $figures m2_e_space_um] 0.23 0.002 "Metal2 space"
    assert_equal [dict get $figures status] 1 "exit status"
}

# Metal3 12 um square beside a 0.5 um line over 12 um
proc rules_test::metal3 {space} {
    set x0 [expr {12.0 + $space}]
    return [list {metal3 0 0 12 12} [list metal3 $x0 0 [expr {$x0 + 0.5}] 12]]
}

case "rules: Metal3 space beside a 10 um line, met" {
    set figures [rules_test::measure m3_met [rules_test::metal3 0.7]]
    assert_near [dict get $figures m3_f_space_um] 0.7 0.002 "Metal3 space"
    assert_equal [dict get $figures status] 0 "exit status"
}

case "rules: Metal3 space beside a 10 um line, violated" {
    set figures [rules_test::measure m3_violated [rules_test::metal3 0.5]]
    assert_near [dict get $figures m3_f_space_um] 0.5 0.002 "Metal3 space"
    assert_near [dict get $figures m3_e_space_um] 0.5 0.002 "Metal3 space, 0.39 um rule"
    assert_equal [dict get $figures status] 1 "exit status"
}

# Metal4 and Metal5 1 um wide beside a 0.2 um line over 4 um, the same pair
# drawn on TopMetal1 as well, which no rule here covers
case "rules: Metal4 and Metal5 wide space, violated" {
    foreach metal {metal4 metal5} name {m4_e m5_e} other {m5_e m4_e} {
        set shapes [list [list $metal 0 0 1 4] [list $metal 1.2 0 1.4 4] \
            {topmetal1 0 0 1 4} {topmetal1 1.2 0 1.4 4}]
        set figures [rules_test::measure ${metal}_violated $shapes]
        assert_near [dict get $figures ${name}_space_um] 0.2 0.002 "$metal space"
        assert_equal [dict get $figures ${other}_runs] 0 "runs on the other metal, $metal drawn"
        assert_equal [dict get $figures status] 1 "exit status, $metal"
    }
}

# Two runs beside one wide line, the closer drawn first or last
case "rules: smallest space in any order" {
    set wide {metal3 0 0 1 20}
    set close {metal3 1.3 0 1.5 5}
    set far {metal3 1.5 10 1.7 15}
    foreach order [list [list $wide $close $far] [list $far $wide $close]] label {close_first close_last} {
        set figures [rules_test::measure order_$label $order]
        assert_near [dict get $figures m3_e_space_um] 0.3 0.002 "Metal3 space, $label"
        assert_equal [dict get $figures m3_e_runs] 2 "Metal3 runs, $label"
    }
}

# TopMetal2 6 um wide beside a 2 um line over 60 um
proc rules_test::topmetal2 {space} {
    set x0 [expr {6.0 + $space}]
    return [list {topmetal2 0 0 6 60} [list topmetal2 $x0 0 [expr {$x0 + 2.0}] 60]]
}

case "rules: TopMetal2 wide space, met" {
    set figures [rules_test::measure tm2_met [rules_test::topmetal2 5.5]]
    assert_near [dict get $figures tm2_br_space_um] 5.5 0.01 "TopMetal2 space"
    assert_equal [dict get $figures status] 0 "exit status"
}

case "rules: TopMetal2 wide space, violated" {
    set figures [rules_test::measure tm2_violated [rules_test::topmetal2 4.0]]
    assert_near [dict get $figures tm2_br_space_um] 4.0 0.01 "TopMetal2 space"
    assert_equal [dict get $figures status] 1 "exit status"
}

case "rules: missing layout fails" {
    set figures [rules_test::run [file join $rules_test::folder absent.gds]]
    assert_equal [dict get $figures status] 2 "exit status"
}

case "rules: unreadable layout fails" {
    set path [file join $rules_test::folder garbled.gds]
    set handle [open $path w]
    puts $handle "not a layout"
    close $handle
    set figures [rules_test::run $path]
    assert_equal [dict get $figures status] 2 "exit status"
}

case "rules: empty cell fails" {
    set figures [rules_test::measure empty {{metal1 0 0 1 1}}]
    assert_equal [dict get $figures status] 0 "exit status, one Metal1 shape"
    rules_test::write_gds [file join $rules_test::folder empty.gds] empty {}
    set figures [rules_test::run [file join $rules_test::folder empty.gds]]
    assert_equal [dict get $figures status] 2 "exit status, no shape"
}

case "rules: missing cell and layer map fail" {
    set figures [rules_test::measure named [rules_test::topmetal2 5.5]]
    assert_equal [dict get $figures status] 0 "exit status, one top cell"
    set path [file join $rules_test::folder named.gds]
    set figures [rules_test::run $path other_cell]
    assert_equal [dict get $figures status] 2 "exit status, missing cell"
    set figures [rules_test::run $path named --layers [file join $rules_test::folder absent.lyp]]
    assert_equal [dict get $figures status] 2 "exit status, missing layer map"
}

file delete -force $rules_test::folder
