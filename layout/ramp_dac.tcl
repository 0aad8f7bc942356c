# hipramp ramp DAC

set layout_dir [file dirname [file normalize [info script]]]
if {![namespace exists wiring]} {
    source [file join $layout_dir wiring.tcl]
}

namespace eval ramp_dac {
    # Bus order from the left: the array's nets lie nearest the rows, so their
    # long tracks stay short of the bus area. The long middle buses of legs 5
    # and 4 lie beside their own leg's bus and a short one. vg has a bus of its
    # own right of the array, where the op-amp and Cr meet it.
    variable order {trim5 trim4 trim3 trim2 trim1 trim0 ib vrs pd_b pd_i pt tl da vdda
        leg0 leg1 leg2 leg3 d0 d1 d2 d5 leg5 leg4 d4 d3 db nd vssa ibd nu}

    # Array tracks: each leg's middle node between its own leg's track and vg,
    # or another leg's in the row of the small legs. The middle of an off leg
    # floats, and it charges from vg for microseconds after a wake-up through
    # every capacitance except those to vg and to its leg, which the tie holds
    # at vg. ibd lies farthest, beside a blank track. The dummy gates' vssa
    # track lies above nu, and above the reset switch's gate sw in the top ring
    # row, to keep them from the next row and the straps above.
    variable tracks {order {leg0 d0 leg1 d1 leg3 d3 leg5 d5 vg d4 leg4 d2 leg2} far {ibd} up {nu sw}}

    # Unit map, bottom row first: S stack, B base, 5 to 0 trim legs, X dummy.
    # Rows 5 to 8 repeat rows 3 to 0 turned by 180 degrees about the centre unit.
    variable map {
        X5SBS4S5S5S4SBS5S
        S4S5SBS5S5SBS5S4S
        S5SBS4S5S5S4SBS5S
        S4S5SBS5S5SBS5S4S
        X323132303231323X
    }
    variable expected {S 70 B 16 5 32 4 16 3 8 2 4 1 2 0 1}
}

proc ramp_dac::full_map {} {
    variable map
    set rows $map
    for {set r 3} {$r >= 0} {incr r -1} {
        lappend rows [string reverse [lindex $map $r]]
    }
    return $rows
}

# Top, middle and bottom nets of one unit
proc ramp_dac::unit_nets {code} {
    switch -- $code {
        S {return {ibd nd vssa}}
        B {return {vg db vssa}}
        X {return {vssa vssa vssa}}
        default {return [list vg d$code leg$code]}
    }
}

# Check the unit counts and that every leg is centred on the middle unit
proc ramp_dac::check_map {rows} {
    variable expected
    set count {}
    set sum_x {}
    set sum_y {}
    set centre_x [expr {([string length [lindex $rows 0]] - 1) / 2.0}]
    set centre_y [expr {([llength $rows] - 1) / 2.0}]
    set r 0
    foreach row $rows {
        set c 0
        foreach code [split $row ""] {
            dict incr count $code
            if {![dict exists $sum_x $code]} {
                dict set sum_x $code 0.0
                dict set sum_y $code 0.0
            }
            dict set sum_x $code [expr {[dict get $sum_x $code] + $c - $centre_x}]
            dict set sum_y $code [expr {[dict get $sum_y $code] + $r - $centre_y}]
            incr c
        }
        incr r
    }
    dict for {code n} $expected {
        set got [dict get $count $code]
        set cx [expr {[dict get $sum_x $code] / double($got)}]
        set cy [expr {[dict get $sum_y $code] / double($got)}]
        puts [format "ramp_dac: leg %s %3d units, centroid %+.2f %+.2f units from the centre" $code $got $cx $cy]
        if {$got != $n || abs($cx) > 1e-9 || abs($cy) > 1e-9} {
            error "ramp_dac: leg $code should have $n units on the centre"
        }
    }
}

# Unit array: a dummy ring around the map, each unit a series pair. Extra
# devices go at the right end of the top ring row. Return the last row's box.
proc ramp_dac::array {{extra {}}} {
    variable tracks
    set rows [full_map]
    check_map $rows
    set width [expr {[string length [lindex $rows 0]] + 2}]
    set ring [string repeat X $width]
    set array_rows [concat [list $ring] [lmap row $rows {string cat X $row X}] [list $ring]]
    set r 0
    foreach row $array_rows {
        set devices {}
        set c 0
        foreach code [split $row ""] {
            set gate [expr {$code eq "X" ? "vssa" : "nu"}]
            lappend devices [list xu${r}_$c sg13_lv_nmos 0.5 1 2 [unit_nets $code] [list $gate]]
            incr c
        }
        if {$r == [llength $array_rows] - 1} {
            set devices [concat $devices $extra]
        }
        set box [wiring::row n $devices 0.3 $tracks]
        puts "ramp_dac: array row $r placed"
        incr r
    }
    return $box
}

# Reference amplifier rows; return the right end of the wider one
proc ramp_dac::reference {} {
    set n [wiring::row n {
        {xnm sg13_lv_nmos 0.5 2 1 {pt nm} {ib}}
        {xfm sg13_lv_nmos 1 0.13 1 {nm vssa} {pd_b}}
        {xctl sg13_lv_nmos 0.3 0.13 1 {tl vssa} {pd_i}}
        {xa3 sg13_lv_nmos 1 2 1 {da vssa} {da}}
        {xa4 sg13_lv_nmos 1 2 1 {nu vssa} {da}}
        {xcnx sg13_lv_nmos 0.3 0.13 1 {ibd vssa} {pd_i}}
        {xcnu sg13_lv_nmos 0.3 0.13 1 {nu vssa} {pd_i}}
    }]

    # Keep the pair's gate tracks low, away from the switched nets above
    set p [wiring::row p {
        {xcpt sg13_lv_pmos 0.3 0.5 1 {pt vdda} {pd_b}}
        {xpu sg13_lv_pmos 1 2 1 {pt vdda} {pt}}
        {xpt sg13_lv_pmos 1 2 4 {tl vdda tl vdda tl} {pt}}
        {xa1 sg13_lv_pmos 2 2 4 {da tl da tl da} {ibd}}
        {xa2 sg13_lv_pmos 2 2 4 {nu tl nu tl nu} {vrs}}
    } 0.6 {up {vrs ibd}}]
    puts "ramp_dac: reference amplifier placed"
    return [expr {max([lindex $n 2], [lindex $p 2])}]
}

# Band stages of each trim bit: two inverters, then the leg switch. The off-leg
# ties follow together at the band's right end, nearest the vg bus, so vg has one
# short track in the band.
proc ramp_dac::trim_stages {} {
    set stages {}
    foreach b {5 4 3 2 1 0} {
        lappend stages [list inv xit${b}_n 0.15 0.13 xit${b}_p 0.3 0.5 trim$b trim${b}_b]
        lappend stages [list inv xib${b}_n 0.15 0.13 xib${b}_p 0.3 0.5 trim${b}_b on$b]
        lappend stages [list nmos xs$b 0.3 0.13 leg$b vssa on$b]
    }
    foreach b {5 4 3 2 1 0} {
        lappend stages [list nmos xt$b 0.3 0.5 leg$b vg trim${b}_b]
    }
    return $stages
}

# Zero resistor with the lower-left corner at (x0, y0) and Miller capacitor at
# (cm_x, cm_y); return the resistor's box
proc ramp_dac::compensation {x0 y0 cm_x cm_y} {

    # Ten rppd segments of 30 um in series
    set segments 10
    set right $x0
    set top $y0
    for {set i 0} {$i < $segments} {incr i} {
        set b [wiring::device xrz$i rppd [expr {$x0 + $i * 1.5}] $y0 {w 0.5 l 30 bar 0 guard 0}]
        set right [expr {max($right, [lindex $b 2])}]
        set top [expr {max($top, [lindex $b 3])}]
    }
    for {set i 0} {$i < $segments - 1} {incr i} {
        set end [expr {$i % 2 == 0 ? "R2" : "R1"}]
        lassign [wiring::label_point xrz$i/$end] xa ya
        lassign [wiring::label_point xrz[expr {$i + 1}]/$end] xb yb
        wiring::rect metal2 $xa [expr {$ya - 0.15}] $xb [expr {$ya + 0.15}]
    }
    puts "ramp_dac: zero resistor placed"

    # Miller capacitor: top plate to nu on TopMetal1
    set b [wiring::device xcm cap_cmim $cm_x $cm_y {w 20 l 20}]
    lassign [wiring::label_point xcm/C1] cx cy
    wiring::mim_strap nu $cx $cy

    # Bottom plate on Metal5 across to the resistor's cmz end
    lassign [wiring::label_point xrz0/R1] zx zy
    wiring::climb $zx $zy 2 5
    wiring::rect metal5 [expr {[lindex $b 2] - 1.0}] [expr {$zy - 0.2}] [expr {$zx + 0.2}] [expr {$zy + 0.2}]
    puts "ramp_dac: Miller capacitor placed"

    # Take the ibd end up to Metal5, down the resistor and across to its bus, 1 um below the capacitor
    lassign [wiring::label_point xrz[expr {$segments - 1}]/R1] ex ey
    set lane [expr {$cm_y - 1.0}]
    set ibd_x [wiring::bus_x ibd]
    wiring::climb $ex $ey 2 5
    wiring::rect metal5 [expr {$ex - 0.2}] [expr {$lane - 0.2}] [expr {$ex + 0.2}] [expr {$ey + 0.25}]
    wiring::rect metal5 [expr {$ibd_x - 0.2}] [expr {$lane - 0.2}] [expr {$ex + 0.2}] [expr {$lane + 0.2}]
    wiring::via via4 $ibd_x $lane
    wiring::bus_reach ibd $lane
    return [list $x0 $y0 $right $top]
}
