# hipramp ramp core

set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir wiring.tcl]
source [file join $layout_dir ramp_dac.tcl]
source [file join $layout_dir opamp.tcl]

namespace eval ramp_core {
    variable ports {vdda vssa pd rst ib ibd vrs trim5 trim4 trim3 trim2 trim1 trim0 amp_out ramp vg}

    # Buses of the core's own control nets, left of the DAC's
    variable own {pd rst rst_b sw}

    # Cr: four equal cap_cmim units of 18.15 um in two rows, 2.03 pF in all
    variable cr_side 18.15
    variable cr_gap 0.6

    # Op-amp ports and the nets they take, in the order of their straps from
    # the op-amp's top edge up; vrs runs highest, farthest from the array's
    # switched reset gate line. The output is labelled amp_out where it leaves
    # the op-amp, because only the analog top joins it to ramp.
    variable opamp_nets {vdda vdda vssa vssa pd pd_i inn vg ib ib inp vrs}
    variable strap_pitch 0.8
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

    # Draw the op-amp first, because drawing it resets the wiring state; it
    # moves beside the array once the array's width is known
    set opamp_ports [place_opamp 0 0]

    # Bus columns from the left, then the rows right of them
    set columns [wiring::columns 0.5 [concat $own $ramp_dac::order]]
    set last [tcl::mathfunc::max {*}[dict values $columns]]
    wiring::begin [expr {$last + 1.0}] 0 $columns

    # DAC unit array, with the reset switch at the right end of its top ring
    # row. vg and ramp have buses from the start, placed once the array is drawn.
    wiring::set_bus vg 0
    wiring::set_bus ramp 0
    set array [ramp_dac::array {{xrs sg13_lv_nmos 1 0.13 1 {vg ramp} {sw}}}]
    lassign $array - - array_right array_top

    # vg and ramp run on buses of their own just right of the array
    set vg_x [expr {$array_right + 1.0}]
    set ramp_x [expr {$vg_x + $wiring::bus_pitch}]
    wiring::set_bus vg $vg_x
    wiring::set_bus ramp $ramp_x
    set opamp_x [expr {$ramp_x + 0.8}]
    select cell xop
    move to ${opamp_x}um 0um
    select clear
    set moved {}
    dict for {name point} $opamp_ports {
        lassign $point px py layer
        dict set moved $name [list [expr {$px + $opamp_x}] $py $layer]
    }
    set opamp_ports $moved
    puts "ramp_core: array and op-amp placed"

    # DAC reference amplifier, a band of the trim bits and off-leg ties with vg
    # on its own track nearest the devices, then a short band of the core's own
    # input inverters and reset gate
    set reference_right [ramp_dac::reference]
    set band [wiring::band [ramp_dac::trim_stages] 0.5 {vg}]
    puts "ramp_core: trim bits and off-leg ties placed"
    set control [wiring::band {
        {inv xipd_n 0.15 0.13 xipd_p 0.3 0.5 pd pd_b}
        {inv xipi_n 0.15 0.13 xipi_p 0.3 0.5 pd_b pd_i}
        {inv xirs_n 0.15 0.13 xirs_p 0.3 0.5 rst rst_b}
        {nand xswn 0.3 0.13 xsw_pa xsw_pb 0.3 0.5 rst_b pd_b sw}
    }]
    puts "ramp_core: input inverters and reset gate placed"

    # Zero resistor beside the rows. The Miller capacitor lies over the trim
    # bits, whose nets stay static through a conversion, because no room is
    # left beside the rows. It starts right of the reset gate's band, whose
    # nets switch, and ends left of the ties, so vg stays clear of its plates.
    set x0 [expr {max($reference_right, [lindex $band 2]) + 1.5}]
    set miller_y [expr {[lindex $band 1] - 8.0}]
    set resistor [ramp_dac::compensation $x0 [expr {$array_top + 3.0}] [expr {[lindex $control 2] + 1.5}] $miller_y]
    if {[lindex $resistor 2] > $vg_x - 1.5} {
        error "ramp_core: the zero resistor reaches the vg bus"
    }
    select cell xcm
    set miller_right [lindex [box values] 2]
    select clear
    if {$miller_right > [lindex [wiring::label_point xt5/D] 0] - 0.5} {
        error "ramp_core: the Miller capacitor reaches the off-leg ties"
    }

    # Op-amp ports to their buses on Metal5, above the op-amp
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

    # The straps cross the DAC below its Metal5 lane from the resistor to ibd
    if {$strap_y + 0.8 > $miller_y - 1.0} {
        error "ramp_core: the op-amp straps reach the DAC's Metal5 lane to ibd"
    }

    # Label the output where it leaves the op-amp
    lassign [dict get $opamp_ports out] out_x out_y out_layer
    wiring::point_label amp_out $out_layer $out_x $out_y
    puts "ramp_core: op-amp strapped"

    # Cr above the straps: top plates to vg on TopMetal1, bottom plates to ramp on Metal5
    set x0 [expr {$opamp_x + 0.5}]
    set y0 [expr {$port_top + 1.5 + ($k - 1) * $strap_pitch + 2.7}]
    set pitch [expr {$cr_side + 1.2 + $cr_gap}]
    set lane [expr {$y0 - 1.5}]
    set spines {}
    for {set r 0} {$r < 2} {incr r} {
        for {set c 0} {$c < 2} {incr c} {
            set b [wiring::device xcr$r$c cap_cmim [expr {$x0 + $c * $pitch}] [expr {$y0 + $r * $pitch}] [list w $cr_side l $cr_side]]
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

    # Wires, buses and port labels, each at the top of its bus
    wiring::finish
    wiring::buses
    foreach net $ports {
        if {$net ne "amp_out"} {
            wiring::port_label $net [wiring::bus_top $net]
        }
    }
    select top cell
    puts "ramp_core: cell [box values] um"
    writeall force
    gds write ramp_core.gds
    puts "ramp_core: ramp_core.gds written"
}

ramp_core::draw
quit -noprompt
