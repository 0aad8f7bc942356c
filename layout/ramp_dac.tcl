# hipramp ramp DAC

set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir wiring.tcl]

namespace eval ramp_dac {
    # The top cell continues the port buses at the same x
    variable ports {vssa vdda vg ibd ib vrs pd_b pd_i trim5 trim4 trim3 trim2 trim1 trim0}

    # Bus order from the left: the array's nets lie nearest the rows, vg last,
    # so their long tracks stay short of the bus area.
    variable order {trim5 trim4 trim3 trim2 trim1 trim0 trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b
        on5 on4 on3 on2 on1 on0 ib vrs pd_b pd_i pt tl da cmz vdda
        leg0 leg1 leg2 leg3 d0 d1 d2 d3 leg4 leg5 d4 d5 db nd vssa ibd nu vg}
    variable bus_x {}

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

proc ramp_dac::draw {} {
    variable ports
    variable order
    variable bus_x

    # Start from an empty cell, never from a copy left by an earlier run
    file delete -force ramp_dac.mag
    load ramp_dac -silent
    units microns
    box values 0 0 0 0
    set bus_x [wiring::columns 0.5 $order]
    wiring::begin [expr {[lindex $bus_x end] + 1.0}] 0 $bus_x

    # Unit array: a dummy ring around the map, each unit a series pair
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
        wiring::row n $devices 0.3
        puts "ramp_dac: array row $r placed"
        incr r
    }

    # Reference amplifier and clamps
    wiring::row n {
        {xnm sg13_lv_nmos 0.5 2 1 {pt nm} {ib}}
        {xfm sg13_lv_nmos 1 0.13 1 {nm vssa} {pd_b}}
        {xctl sg13_lv_nmos 0.3 0.13 1 {tl vssa} {pd_i}}
        {xa3 sg13_lv_nmos 1 2 1 {da vssa} {da}}
        {xa4 sg13_lv_nmos 1 2 1 {nu vssa} {da}}
        {xcnx sg13_lv_nmos 0.3 0.13 1 {ibd vssa} {pd_i}}
        {xcnu sg13_lv_nmos 0.3 0.13 1 {nu vssa} {pd_i}}
    }
    puts "ramp_dac: reference amplifier NMOS placed"

    # Trim inverters, each NMOS pair drawn as one series stack, and leg switches
    set devices {}
    foreach b {5 4 3 2 1 0} {
        lappend devices [list xit$b sg13_lv_nmos 0.15 0.13 2 [list trim${b}_b trim${b}_b_s vssa] [list trim$b]]
        lappend devices [list xib$b sg13_lv_nmos 0.15 0.13 2 [list on$b on${b}_s vssa] [list trim${b}_b]]
        lappend devices [list xs$b sg13_lv_nmos 0.3 0.13 1 [list leg$b vssa] [list on$b]]
    }
    wiring::row n $devices
    puts "ramp_dac: trim NMOS and leg switches placed"

    # PMOS of the trim inverters and the reference amplifier
    set devices {}
    foreach b {5 4 3 2 1 0} {
        lappend devices [list xit${b}_p sg13_lv_pmos 0.3 0.5 1 [list trim${b}_b vdda] [list trim$b]]
        lappend devices [list xib${b}_p sg13_lv_pmos 0.3 0.5 1 [list on$b vdda] [list trim${b}_b]]
    }
    lappend devices {xcpt sg13_lv_pmos 0.3 0.5 1 {pt vdda} {pd_b}}
    lappend devices {xpu sg13_lv_pmos 1 2 1 {pt vdda} {pt}}
    lappend devices {xpt sg13_lv_pmos 1 2 4 {tl vdda tl vdda tl} {pt}}
    lappend devices {xa1 sg13_lv_pmos 2 2 4 {da tl da tl da} {ibd}}
    lappend devices {xa2 sg13_lv_pmos 2 2 4 {nu tl nu tl nu} {vrs}}
    wiring::row p $devices
    puts "ramp_dac: PMOS placed"

    # Zero resistor: ten rppd segments of 30 um in series
    set segments 10
    set y [expr {[wiring::cursor] + 1.0}]
    set x0 [expr {$wiring::row_x + 0.5}]
    set top 0
    for {set i 0} {$i < $segments} {incr i} {
        set b [wiring::device xrz$i rppd [expr {$x0 + $i * 1.5}] $y {w 0.5 l 30 bar 0 guard 0}]
        set top [expr {max($top, [lindex $b 3])}]
    }
    for {set i 0} {$i < $segments - 1} {incr i} {
        set end [expr {$i % 2 == 0 ? "R2" : "R1"}]
        lassign [wiring::label_point xrz$i/$end] xa ya
        lassign [wiring::label_point xrz[expr {$i + 1}]/$end] xb yb
        wiring::rect metal2 $xa [expr {$ya - 0.15}] $xb [expr {$ya + 0.15}]
    }
    wiring::group res.up [expr {$top + 0.9}] up {cmz ibd}
    wiring::terminal res.up cmz {*}[wiring::label_point xrz0/R1]
    wiring::terminal res.up ibd {*}[wiring::label_point xrz[expr {$segments - 1}]/R1]
    wiring::skip [expr {$top + 1.9 - [wiring::cursor]}]
    puts "ramp_dac: zero resistor placed"

    # Miller capacitor: top plate to nu on TopMetal1, bottom plate to cmz on Metal5
    set y [expr {[wiring::cursor] + 2.0}]
    set b [wiring::device xcm cap_cmim $x0 $y {w 20 l 20}]
    lassign [wiring::label_point xcm/C1] cx cy
    lassign [wiring::label_point xcm/C2] bx by
    set nu_x [wiring::bus_x nu]
    wiring::rect metal6 [expr {$nu_x - 0.85}] [expr {$cy - 0.85}] $cx [expr {$cy + 0.85}]
    wiring::rect metal5 [expr {$nu_x - 0.4}] [expr {$cy - 0.4}] [expr {$nu_x + 0.4}] [expr {$cy + 0.4}]
    wiring::rect via5 [expr {$nu_x - 0.31}] [expr {$cy - 0.31}] [expr {$nu_x + 0.31}] [expr {$cy + 0.31}]
    wiring::via via4 $nu_x $cy
    wiring::bus_reach nu $cy
    set cmz_x [wiring::bus_x cmz]
    set lane [expr {[lindex $b 1] - 1.2}]
    wiring::rect metal5 [expr {$bx - 0.2}] [expr {$lane - 0.2}] [expr {$bx + 1.2}] $by
    wiring::rect metal5 [expr {$cmz_x - 0.3}] [expr {$lane - 0.2}] [expr {$bx + 1.2}] [expr {$lane + 0.2}]
    wiring::via via4 $cmz_x $lane
    wiring::bus_reach cmz $lane
    set top [expr {[lindex $b 3] + 1.0}]
    puts "ramp_dac: Miller capacitor placed"

    # Wires, buses and port labels
    wiring::finish
    wiring::buses $top $ports
    foreach net $ports {
        wiring::port_label $net [expr {$top - 0.2}]
    }
    select top cell
    variable bbox [box values]
    puts "ramp_dac: cell $bbox um"
    writeall force
}

ramp_dac::draw

# Standalone run: write the GDS and quit
if {![info exists ::ramp_core_top]} {
    gds write ramp_dac.gds
    quit -noprompt
}
