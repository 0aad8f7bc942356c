# hipramp ramp core

set layout_dir [file dirname [file normalize [info script]]]
set ::ramp_core_top 1

# Block cells
source [file join $layout_dir ramp_dac.tcl]
source [file join $layout_dir opamp.tcl]
puts "ramp_core: block cells drawn"

namespace eval ramp_core {
    variable ports {vdda vssa pd rst ib ibd vrs trim5 trim4 trim3 trim2 trim1 trim0 amp_out ramp vg}

    # Buses of the top's own nets lie left of the ramp_dac buses, so the
    # shared ones keep their x and the others never meet a ramp_dac bus.
    variable own {amp_out ramp sw rst_b rst pd}

    # Cr: four equal cap_cmim units of 18.15 um in two rows, 2.03 pF in all
    variable cr_side 18.15
    variable cr_gap 3.0

    # Op-amp ports and the nets they take
    variable opamp_nets {vdda vdda vssa vssa pd pd_i ib ib inp vrs inn vg out amp_out}
    variable strap_pitch 1.0
}

# Carry a port point up to Metal5 at strap_y: vias to Metal4, then a riser as wide as a bus
proc ramp_core::lift {layer x y strap_y} {
    set level [string index $layer end]
    if {![string match metal? $layer] || $level > 5} {
        error "ramp_core: op-amp port on $layer, which no Metal5 strap reaches"
    }
    for {set m $level} {$m < 4} {incr m} {
        set n [expr {$m + 1}]
        wiring::rect metal$n [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        wiring::via via$m $x $y
    }
    if {$level == 5} {
        wiring::rect metal5 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$strap_y + 0.2}]
        return
    }
    set half [expr {$wiring::bus_width / 2.0}]
    wiring::rect metal4 [expr {$x - $half}] [expr {$y - 0.2}] [expr {$x + $half}] [expr {$strap_y + 0.3}]
    wiring::rect metal5 [expr {$x - 0.2}] [expr {$strap_y - 0.2}] [expr {$x + 0.2}] [expr {$strap_y + 0.2}]
    wiring::via via4 $x $strap_y
}

proc ramp_core::draw {} {
    variable ports
    variable own
    variable cr_side
    variable cr_gap
    variable opamp_nets
    variable strap_pitch

    file delete -force ramp_core.mag
    load ramp_core -silent
    units microns

    # DAC cell at the origin
    box values 0 0 0 0
    getcell ramp_dac
    select cell ramp_dac_0
    lassign $::ramp_dac::bbox dac_x1 dac_y1 dac_x2 dac_y2
    move to ${dac_x1}um ${dac_y1}um
    select clear
    puts "ramp_core: ramp_dac placed"

    # Place the op-amp before the rows, because drawing it resets the wiring state
    set opamp_ports [place_opamp [expr {$dac_x2 + 4.0}] $dac_y1]
    puts "ramp_core: op-amp placed"

    # Control rows above the DAC, on bus columns that continue its own
    set columns [wiring::columns [expr {0.5 - [llength $own] * $wiring::bus_pitch}] $own]
    foreach net $::ramp_dac::ports {
        dict set columns $net [dict get $::ramp_dac::bus_x $net]
    }
    wiring::begin [expr {[dict get $::ramp_dac::bus_x vg] + 1.0}] [expr {$dac_y2 + 1.0}] $columns
    foreach net $::ramp_dac::ports {
        wiring::bus_reach $net [expr {$dac_y2 - 0.6}]
    }
    wiring::row n {
        {xipd sg13_lv_nmos 0.15 0.13 2 {pd_b pd_b_s vssa} {pd}}
        {xipi sg13_lv_nmos 0.15 0.13 2 {pd_i pd_i_s vssa} {pd_b}}
        {xirs sg13_lv_nmos 0.15 0.13 2 {rst_b rst_b_s vssa} {rst}}
        {xswn sg13_lv_nmos 0.3 0.13 2 {sw sw_mid vssa} {rst_b pd_b}}
        {xrs sg13_lv_nmos 1 0.13 1 {vg ramp} {sw}}
    }
    wiring::row p {
        {xipd_p sg13_lv_pmos 0.3 0.5 1 {pd_b vdda} {pd}}
        {xipi_p sg13_lv_pmos 0.3 0.5 1 {pd_i vdda} {pd_b}}
        {xirs_p sg13_lv_pmos 0.3 0.5 1 {rst_b vdda} {rst}}
        {xsw_pa sg13_lv_pmos 0.3 0.5 1 {sw vdda} {rst_b}}
        {xsw_pb sg13_lv_pmos 0.3 0.5 1 {sw vdda} {pd_b}}
    }
    puts "ramp_core: input inverters and reset switch placed"

    # Cr: top plates to vg on TopMetal1, bottom plates to ramp on Metal5
    set x0 [expr {$wiring::row_x + 2.0}]
    set y0 [expr {[wiring::cursor] + 3.0}]
    set pitch [expr {$cr_side + 1.2 + $cr_gap}]
    set vg_x [wiring::bus_x vg]
    set ramp_x [wiring::bus_x ramp]
    set lane [expr {$y0 - 1.5}]
    set spines {}
    for {set r 0} {$r < 2} {incr r} {
        for {set c 0} {$c < 2} {incr c} {
            set b [wiring::device xcr$r$c cap_cmim [expr {$x0 + $c * $pitch}] [expr {$y0 + $r * $pitch}] [list w $cr_side l $cr_side]]
            set top [lindex $b 3]
            lassign [wiring::label_point xcr$r$c/C1] cx cy
            lassign [wiring::label_point xcr$r$c/C2] bx by
            set spine [expr {$bx + 1.0}]
            wiring::rect metal5 [expr {$bx - 0.2}] [expr {$by - 0.2}] [expr {$spine + 0.2}] [expr {$by + 0.2}]
            wiring::rect metal5 [expr {$spine - 0.2}] [expr {$lane - 0.2}] [expr {$spine + 0.2}] [expr {$by + 0.2}]
            lappend spines $spine
        }
        wiring::rect metal6 [expr {$vg_x - 0.85}] [expr {$cy - 0.85}] $cx [expr {$cy + 0.85}]
        wiring::rect metal5 [expr {$vg_x - 0.4}] [expr {$cy - 0.4}] [expr {$vg_x + 0.4}] [expr {$cy + 0.4}]
        wiring::rect via5 [expr {$vg_x - 0.31}] [expr {$cy - 0.31}] [expr {$vg_x + 0.31}] [expr {$cy + 0.31}]
        wiring::via via4 $vg_x $cy
        wiring::bus_reach vg $cy
    }
    wiring::rect metal5 [expr {$ramp_x - 0.3}] [expr {$lane - 0.2}] [expr {max([lindex $spines 1], [lindex $spines 3]) + 0.2}] [expr {$lane + 0.2}]
    wiring::via via4 $ramp_x $lane
    wiring::bus_reach ramp $lane
    puts "ramp_core: Cr placed"

    # Op-amp ports to their buses on Metal5
    set port_top [tcl::mathfunc::max {*}[lmap {name point} $opamp_ports {lindex $point 1}]]
    set k 0
    foreach {name net} $opamp_nets {
        lassign [dict get $opamp_ports $name] px py layer
        set strap_y [expr {$port_top + 1.5 + $k * $strap_pitch}]
        lift $layer $px $py $strap_y
        set bx [wiring::bus_x $net]
        wiring::rect metal5 [expr {$bx - 0.2}] [expr {$strap_y - 0.2}] [expr {$px + 0.2}] [expr {$strap_y + 0.2}]
        wiring::via via4 $bx $strap_y
        wiring::bus_reach $net $strap_y
        incr k
    }
    puts "ramp_core: op-amp strapped"

    # Wires, buses and port labels
    set top [expr {$top + 1.0}]
    wiring::finish
    wiring::buses $top $ports
    foreach net $ports {
        wiring::port_label $net [expr {$top - 0.2}]
    }
    select top cell
    puts "ramp_core: cell [box values] um"
    writeall force
    gds write ramp_core.gds
    puts "ramp_core: ramp_core.gds written"
}

ramp_core::draw
quit -noprompt
