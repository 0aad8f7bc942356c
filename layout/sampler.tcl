# hipramp sampler

set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir wiring.tcl]
source [file join $layout_dir schematic.tcl]

namespace eval sampler {
    variable netlist [file join [file dirname $layout_dir] spice sampler.spice]
    variable devices {}

    # Gate band stages, west to east: NMOS fingers and their diffusions, then
    # PMOS fingers and their diffusions. Both chains begin with the output, and
    # finger k of the NMOS shares its gate with finger k of the PMOS. The ramp
    # switch drive lies west, nearest the buses of the ramp switch.
    variable stages {
        {{xrb_n} {ramp_off vssa} {xrb_p} {ramp_off vdda}}
        {{xrg_nb xrg_na} {ramp_on vssa ramp_on} {xrg_pb xrg_pa} {ramp_on rg_mid vdda}}
        {{xrpi_n} {ramp_n vssa} {xrpi_p} {ramp_n vdda}}
        {{xib_n} {in_off vssa} {xib_p} {in_off vdda}}
        {{xig_na xig_nb xig_nc} {in_on ig_mid ig_low vssa} {xig_pa xig_pb xig_pc} {in_on vdda in_on vdda}}
        {{xini_n} {in_n vssa} {xini_p} {in_n vdda}}
        {{xpdi_n} {pd_n vssa} {xpdi_p} {pd_n vdda}}
        {{xtpi_n} {top_n vssa} {xtpi_p} {top_n vdda}}
        {{xtg_na xtg_nb} {top_on tg_mid vssa} {xtg_pa xtg_pb} {top_on vdda top_on}}
        {{xtb_n} {top_off vssa} {xtb_p} {top_off vdda}}
    }

    # Ramp switch diffusion maps, west to east: R ramp, b bottom plate. Each map
    # is a mirror image about a b diffusion in its middle, and both devices
    # share that middle, so b sees the NMOS and the PMOS alike.
    variable ramp_maps {xsr_n RbRbRbR xsr_p bRbRbRbRbRbRb}

    # Input and top switch maps: i vin, t top, v vref. The top switch has its
    # vref side east, towards the vref pin.
    variable switch_maps {xsi_n ib xsi_p ibi xst_n tv xst_p tv}
    variable letters {R ramp b b i vin t top v vref}

    # Top plate route on TopMetal1: what lies on each side of its track, and
    # the only nets that may lie on it or cross it on any layer
    variable top_route {
        layer metal6
        west xcs
        east {port top}
        north {shield vssa}
        south {shield vssa}
        crossing {top vssa}
    }

    # Every drawn wire outside the gate band: net, layer and box
    variable wires {}
}

# Read every device of the sampler subcircuit with its nets and sizes
proc sampler::read_netlist {} {
    variable netlist
    variable devices
    set devices [schematic::devices $netlist sampler]
    dict for {name device} $devices {
        set model [dict get $device model]
        if {![string match sg13_* $model] && $model ne "cap_cmim"} {
            error "sampler: $name is a $model, which the layout cannot draw"
        }
    }
    puts "sampler: [dict size $devices] devices read from the netlist"
}

proc sampler::device {name key} {
    variable devices
    return [schematic::field $devices sampler $name $key]
}

# Check a band stage against the netlist; return its two devices as
# {inst model w l fingers chain gates}
proc sampler::check_stage {stage} {
    lassign $stage nmos_fingers nmos_chain pmos_fingers pmos_chain
    set result {}
    foreach fingers [list $nmos_fingers $pmos_fingers] chain [list $nmos_chain $pmos_chain] kind {nmos pmos} {
        if {[llength $chain] != [llength $fingers] + 1} {
            error "sampler: [lindex $fingers 0] has [llength $fingers] fingers but [llength $chain] diffusions"
        }
        set first [lindex $fingers 0]
        set gates {}
        set k 0
        foreach name $fingers {
            lassign [device $name nets] drain gate source bulk
            if {[device $name model] ne "sg13_lv_$kind"} {
                error "sampler: $name is no sg13_lv_$kind"
            }
            check_bulk $name
            if {[device $name w] != [device $first w] || [device $name l] != [device $first l]} {
                error "sampler: $name and $first differ, so they cannot share a device"
            }
            set ends [lsort [list [lindex $chain $k] [lindex $chain $k+1]]]
            if {$ends ne [lsort [list $drain $source]]} {
                error "sampler: $name joins $drain and $source, not [lindex $chain $k] and [lindex $chain $k+1]"
            }
            lappend gates $gate
            incr k
        }
        set inst [expr {[llength $fingers] == 1 ? $first : [string range $first 0 end-1]}]
        lappend result [list $inst sg13_lv_$kind [device $first w] [device $first l] [llength $fingers] $chain $gates]
    }
    lassign $result nmos pmos
    if {[lindex $nmos 6] ne [lindex $pmos 6]} {
        error "sampler: [lindex $nmos 0] and [lindex $pmos 0] take their gates in different orders"
    }
    if {[lindex $nmos 5 0] ne [lindex $pmos 5 0]} {
        error "sampler: [lindex $nmos 0] and [lindex $pmos 0] do not begin with the same output"
    }
    return $result
}

# Check that a MOS device's bulk is the supply that its row ties to
proc sampler::check_bulk {name} {
    set supply [expr {[device $name model] eq "sg13_lv_nmos" ? "vssa" : "vdda"}]
    if {[lindex [device $name nets] 3] ne $supply} {
        error "sampler: the bulk of $name is not $supply, which its tie gives it"
    }
}

# Draw a wire of a net outside the gate band, and keep it for the route check
proc sampler::wire {net layer x1 y1 x2 y2} {
    variable wires
    wiring::rect $layer $x1 $y1 $x2 $y2
    lappend wires [list $net $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# Via of a net on one point
proc sampler::via {net layer x y} {
    wire $net $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Move a placed cell to a lower-left corner
proc sampler::move_cell {inst x y} {
    select cell $inst
    move to [wiring::snap $x]um [wiring::snap $y]um
    select clear
}

# How far a device's own Metal1 reaches from a diffusion label, with the
# minimum-area extension of a narrow device
proc sampler::reach {w} {
    return [expr {max($w / 2.0 + 0.1, 0.45)}]
}

# Pack the nets of a channel onto tracks: each net spans its x points, and
# nets whose spans keep apart share a track. Return a dict of net and track.
proc sampler::pack {spans} {
    set order [lsort -real -index 1 [lmap {net span} $spans {list $net [lindex $span 0] [lindex $span 1]}]]
    set ends {}
    set tracks {}
    foreach item $order {
        lassign $item net lo hi
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] + 0.8 > $lo} {
            incr k
        }
        if {$k == [llength $ends]} {
            lappend ends $hi
        } else {
            lset ends $k $hi
        }
        dict set tracks $net $k
    }
    return $tracks
}

# Band of static CMOS gates: the NMOS of each stage on a row, its PMOS turned
# upside down above, and a channel of gate tracks between them on Metal3. Each
# gate joins its NMOS and PMOS fingers on Metal2 through its track, and each
# output rises on Metal2 west of its stage through its track. Supplies go on
# Metal2 away from the channel to the ties, and outputs inside a device join
# on a Metal1 strap there. Place the stages from x0 east; return them.
proc sampler::band_place {x0 y0 stages} {
    set mos {guard 0 viagate 0 topc 1 botc 0}
    set x [expr {$x0 + 0.1}]
    set placed {}
    foreach stage [lmap stage $stages {check_stage $stage}] {
        lassign $stage nmos pmos
        lassign $pmos pinst pgen pw pl pnf
        lassign $nmos ninst ngen nw nl nnf

        # PMOS first, a riser's room east of x, then the NMOS centred under it
        wiring::device $pinst $pgen 0 [expr {$y0 + 20}] [dict merge $mos [list w $pw l $pl nf $pnf]] 1
        lassign [wiring::mos_points $pinst $pnf] pd
        set b [wiring::cell_box $pinst]
        move_cell $pinst [expr {[lindex $b 0] + $x + 0.45 - [lindex $pd 0 0]}] [lindex $b 1]
        lassign [wiring::mos_points $pinst $pnf] pd
        set centre [expr {([lindex $pd 0 0] + [lindex $pd end 0]) / 2.0}]
        wiring::device $ninst $ngen 0 $y0 [dict merge $mos [list w $nw l $nl nf $nnf]]
        lassign [wiring::mos_points $ninst $nnf] nd
        set b [wiring::cell_box $ninst]
        move_cell $ninst [expr {[lindex $b 0] + $centre - ([lindex $nd 0 0] + [lindex $nd end 0]) / 2.0}] $y0
        lappend placed [list $nmos $pmos $x]
        set x [expr {[lindex $pd end 0] + 0.45}]
    }
    puts "sampler: gate band of [llength $stages] stages placed"
    return [list $placed [expr {$x - 0.15}]]
}

# Wire the band: pack its channel, lift the PMOS row above it and draw the
# stages. Extra adds channel points of devices outside the band, beside lists
# PMOS cells outside the band that sit on its PMOS row, and the nets of down
# drop to the south edge on buses at their first gate. Return the heights of
# the ties.
proc sampler::band_wire {placed x0 x_east extra beside down} {

    # Give each net that leaves south a bus at its first gate
    foreach item $placed {
        lassign $item nmos
        lassign [wiring::mos_points [lindex $nmos 0] [lindex $nmos 4]] - ngates
        foreach p $ngates net [lindex $nmos 6] {
            if {$net in $down && ![dict exists $wiring::bus_x $net]} {
                wiring::set_bus $net [free_column [lindex $p 0]]
            }
        }
    }

    # Span of each channel net, then its track
    set spans $extra
    set gate_lift 0
    foreach item $placed {
        lassign $item nmos pmos riser
        lassign [wiring::mos_points [lindex $nmos 0] [lindex $nmos 4]] - ngates
        foreach p $ngates net [lindex $nmos 6] {
            set gate_lift [expr {max($gate_lift, [lindex $p 1] + 0.55)}]
            dict lappend spans $net [lindex $p 0]
        }
        dict lappend spans [lindex $nmos 5 0] $riser
    }
    dict for {net xs} $spans {
        if {[dict exists $wiring::bus_x $net]} {
            lappend xs [wiring::bus_x $net]
        }
        dict set spans $net [list [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]]
    }
    set tracks [pack $spans]
    set count [expr {[tcl::mathfunc::max {*}[dict values $tracks]] + 1}]
    set first_track [wiring::snap [expr {$gate_lift + 0.5}]]
    set last_track [expr {$first_track + ($count - 1) * $wiring::track_pitch}]
    dict for {net k} $tracks {
        wiring::group band.$net [expr {$first_track + $k * $wiring::track_pitch}] up [list $net]
    }
    puts "sampler: gate band channel of $count tracks for [dict size $tracks] nets"

    # Lift the PMOS row so its gate vias sit half a micron above the last track
    set pad_y [expr {$last_track + 0.5 + 0.55}]
    set pmos_top -1e9
    set pmos_bottom 1e9
    set rows [lmap item $placed {lindex $item 1}]
    foreach cell $beside {
        lassign $cell inst nf - w
        lappend rows [list $inst sg13_lv_pmos $w 0 $nf]
    }
    foreach pmos $rows {
        lassign $pmos pinst - - - pnf
        lassign [wiring::mos_points $pinst $pnf] - pgates
        set b [wiring::cell_box $pinst]
        move_cell $pinst [lindex $b 0] [expr {[lindex $b 1] + $pad_y - [lindex $pgates 0 1]}]
        set b [wiring::cell_box $pinst]
        set pmos_top [expr {max($pmos_top, [lindex $b 3])}]
        set pmos_bottom [expr {min($pmos_bottom, [lindex $b 1])}]
    }

    # Heights of the ties, clear of the output straps beside the devices
    set tie_n 1e9
    set tie_p -1e9
    foreach nmos [lmap item $placed {lindex $item 0}] pmos $rows {
        foreach device [list $nmos $pmos] side {-1 1} {
            if {$device eq ""} {
                continue
            }
            lassign $device inst - w - nf
            set y [lindex [wiring::mos_points $inst $nf] 0 0 1]
            if {$side < 0} {
                set tie_n [expr {min($tie_n, $y - [reach $w] - 0.71)}]
            } else {
                set tie_p [expr {max($tie_p, $y + [reach $w] + 0.71)}]
            }
        }
    }
    set tie_n [wiring::snap $tie_n]
    set tie_p [wiring::snap [expr {max($tie_p, $pmos_top + 0.45)}]]

    foreach item $placed {
        lassign $item nmos pmos riser
        set output [lindex $nmos 5 0]
        set ends {}
        foreach device [list $nmos $pmos] side {-1 1} tie [list $tie_n $tie_p] supply {vssa vdda} {
            lassign $device inst - w - nf chain
            lassign [wiring::mos_points $inst $nf] diffusions
            set outputs {}
            foreach p $diffusions net $chain {
                lassign $p px py
                if {$w < 0.5} {
                    wiring::widen $px $py [expr {$side < 0 ? "down" : "up"}]
                }
                if {$net eq $output} {
                    if {[llength $outputs]} {
                        stripe_pad $px $py $side
                    }
                    lappend outputs $px
                } elseif {$net eq $supply} {
                    # Take the supply on Metal2 to its tie, clear of the strap on Metal1
                    wiring::rect metal2 [expr {$px - 0.1}] [expr {min($py, $tie)}] [expr {$px + 0.1}] [expr {max($py, $tie)}]
                    wiring::rect metal2 [expr {$px - 0.1}] [expr {$tie - 0.15}] [expr {$px + 0.1}] [expr {$tie + 0.15}]
                    wiring::via via1 $px $tie
                } elseif {$net in {vssa vdda}} {
                    error "sampler: $inst has $net on a diffusion, but its tie is $supply"
                } else {
                    stripe_pad $px $py $side
                }
            }
            set y [lindex $diffusions 0 1]
            if {[llength $outputs] > 1} {
                # Join the outputs inside the device on a Metal1 strap
                set strap [expr {$y + $side * ([reach $w] + 0.28)}]
                foreach px $outputs {
                    wiring::rect metal1 [expr {$px - 0.1}] [expr {min($y, $strap)}] [expr {$px + 0.1}] [expr {max($y, $strap)}]
                }
                wiring::rect metal1 [expr {[lindex $outputs 0] - 0.1}] [expr {$strap - 0.1}] [expr {[lindex $outputs end] + 0.1}] [expr {$strap + 0.1}]
            }
            lappend ends [lindex $diffusions 0]
        }

        # Output riser west of the stage, from the NMOS output to the PMOS output
        lassign $ends nend pend
        foreach p $ends {
            lassign $p px py
            wiring::rect metal2 [expr {$riser - 0.1}] [expr {$py - 0.1}] [expr {$px + 0.1}] [expr {$py + 0.1}]
        }
        wiring::rect metal2 [expr {$riser - 0.1}] [expr {[lindex $nend 1] - 0.1}] [expr {$riser + 0.1}] [expr {[lindex $pend 1] + 0.1}]
        wiring::terminal band.$output $output $riser [wiring::track_y band.$output $output]

        # Gates: each NMOS finger up to its track, and on to its PMOS finger
        lassign [wiring::mos_points [lindex $nmos 0] [lindex $nmos 4]] - ngates
        lassign [wiring::mos_points [lindex $pmos 0] [lindex $pmos 4]] - pgates
        foreach n $ngates p $pgates net [lindex $nmos 6] {
            lassign $n nx ny
            lassign $p px py
            set ty [wiring::track_y band.$net $net]
            gate_lift $nx $ny 1
            gate_lift $px $py -1
            wiring::rect metal2 [expr {$nx - 0.1}] [expr {$ny + 0.4}] [expr {$nx + 0.1}] [expr {$ty + 0.15}]
            wiring::rect metal2 [expr {min($nx, $px) - 0.1}] [expr {$ty - 0.15}] [expr {max($nx, $px) + 0.1}] [expr {$ty + 0.15}]
            wiring::rect metal2 [expr {$px - 0.1}] [expr {$ty - 0.15}] [expr {$px + 0.1}] [expr {$py - 0.4}]
            wiring::terminal band.$net $net $nx $ty
        }
    }

    # Substrate tie below, well and well tie above
    wiring::tie_strip n [expr {$x0 - 0.3}] $x_east $tie_n
    wiring::tie_strip p [expr {$x0 - 0.3}] $x_east $tie_p
    wiring::rect nwell [expr {$x0 - 0.6}] [expr {$pmos_bottom + 0.05}] [expr {$x_east + 0.3}] [expr {$tie_p + 0.5}]
    return [list $tie_n $tie_p]
}

# The nearest bus column east of x that keeps a bus pitch from every other bus
proc sampler::free_column {x} {
    set taken [dict values $wiring::bus_x]
    while {1 in [lmap other $taken {expr {abs($other - $x) < $wiring::bus_pitch - 1e-6}}]} {
        set x [wiring::snap [expr {$x + 0.1}]]
    }
    return $x
}

# Pad a diffusion's Metal2 that no wire reaches to its minimum area, away
# from the channel
proc sampler::stripe_pad {x y side} {
    wiring::rect metal2 [expr {$x - 0.1}] [expr {min($y, $y + $side * 0.65)}] [expr {$x + 0.1}] [expr {max($y, $y + $side * 0.65)}]
}

# Lift a gate pad on Metal1 to a Via1 0.55 um away, up or down
proc sampler::gate_lift {x y side} {
    wiring::rect metal1 [expr {$x - 0.13}] [expr {min($y - $side * 0.05, $y + $side * 0.7)}] \
        [expr {$x + 0.13}] [expr {max($y - $side * 0.05, $y + $side * 0.7)}]
    wiring::via via1 $x [expr {$y + $side * 0.55}]
}

# Split a device's width into its fingers on the 10 nm grid, the narrower
# fingers shared between both ends; return its groups as {fingers width}
proc sampler::finger_groups {name} {
    set fingers [device $name fingers]
    set total [expr {round([device $name w] * 100)}]
    set base [expr {$total / $fingers}]
    set wide [expr {$total - $base * $fingers}]
    set narrow [expr {$fingers - $wide}]
    if {$wide == 0} {
        return [list [list $fingers [expr {$base / 100.0}]]]
    }
    if {$narrow % 2} {
        error "sampler: $name cannot share its [expr {$base / 100.0}] um fingers evenly between its ends"
    }
    set end [list [expr {$narrow / 2}] [expr {$base / 100.0}]]
    return [list $end [list $wide [expr {($base + 1) / 100.0}]] $end]
}

# Check a switch map against the netlist: one letter a diffusion, each
# finger between its drain and source, and fingers that add up to the width
proc sampler::check_map {name map} {
    variable letters
    set fingers [device $name fingers]
    set length [string length $map]
    if {$length != $fingers + 1} {
        error "sampler: $name has $fingers fingers but its map $map has $length diffusions"
    }
    lassign [device $name nets] drain gate source
    check_bulk $name
    for {set i 1} {$i < $length} {incr i} {
        set ends [lmap c [list [string index $map $i-1] [string index $map $i]] {dict get $letters $c}]
        if {[lsort $ends] ne [lsort [list $drain $source]]} {
            error "sampler: finger $i of $name in $map joins [join $ends " and "], not $drain and $source"
        }
    }
    set groups [finger_groups $name]
    set count 0
    set width 0
    foreach group $groups {
        lassign $group n w
        incr count $n
        set width [expr {$width + round($n * $w * 100)}]
    }
    if {$count != $fingers || $width != round([device $name w] * 100)} {
        error "sampler: the fingers $groups of $name do not make its [device $name w] um in $fingers"
    }
    return $groups
}

# Check the ramp switch maps before drawing: mirror images about a b
# diffusion in the middle, with mirrored finger widths
proc sampler::check_ramp {} {
    variable ramp_maps
    dict for {name map} $ramp_maps {
        set groups [check_map $name $map]
        set length [string length $map]
        if {[string reverse $map] ne $map || [string index $map [expr {$length / 2}]] ne "b"} {
            error "sampler: the map $map of $name is no mirror image about a b diffusion"
        }
        if {[lreverse $groups] ne $groups} {
            error "sampler: the finger widths $groups of $name are not mirrored"
        }
        set b [llength [lsearch -all [split $map ""] b]]
        puts "sampler: $name map $map, $b b diffusions, fingers [join [lmap g $groups {join $g " x "}] " + "] um"
    }
}

# Place the finger groups of a switch device, its first diffusion at x;
# return its PCells as {inst fingers diffusion_nets width}
proc sampler::place_groups {name map x parameters {flip 0}} {
    variable letters
    set groups [check_map $name $map]
    set cells {}
    set first 0
    set k 0
    foreach group $groups {
        lassign $group n w
        set inst [expr {[llength $groups] == 1 ? $name : "$name$k"}]
        wiring::device $inst [device $name model] 0 -50 [dict merge $parameters [list w $w l [device $name l] nf $n guard 0 viagate 0]] $flip
        lassign [wiring::mos_points $inst $n] diffusions
        set b [wiring::cell_box $inst]
        move_cell $inst [expr {[lindex $b 0] + $x - [lindex $diffusions 0 0]}] [lindex $b 1]
        lassign [wiring::mos_points $inst $n] diffusions
        set nets [lmap c [split [string range $map $first [expr {$first + $n}]] ""] {dict get $letters $c}]
        lappend cells [list $inst $n $nets $w]
        set x [expr {[lindex $diffusions end 0] + 0.6}]
        incr first $n
        incr k
    }
    return $cells
}

# Move the PCells of a device by dx and dy
proc sampler::shift_cells {cells dx dy} {
    foreach cell $cells {
        set b [wiring::cell_box [lindex $cell 0]]
        move_cell [lindex $cell 0] [expr {[lindex $b 0] + $dx}] [expr {[lindex $b 1] + $dy}]
    }
}

# Diffusions of a device over all its PCells, as {x y net}
proc sampler::diffusions {cells} {
    set points {}
    foreach cell $cells {
        lassign $cell inst n nets
        lassign [wiring::mos_points $inst $n] diffusions
        foreach p $diffusions net $nets {
            lappend points [list {*}$p $net]
        }
    }
    return $points
}

# Gate pads of a device over all its PCells
proc sampler::gates {cells} {
    set points {}
    foreach cell $cells {
        lassign $cell inst n
        lassign [wiring::mos_points $inst $n] - pads
        set points [concat $points $pads]
    }
    return $points
}

# x of a device's middle diffusion, a diffusion shared by two PCells counted once
proc sampler::middle {cells} {
    set xs {}
    foreach cell $cells {
        lassign $cell inst n
        lassign [wiring::mos_points $inst $n] diffusions
        set xs [concat $xs [lrange [lmap p $diffusions {lindex $p 0}] [expr {[llength $xs] ? 1 : 0}] end]]
    }
    return [lindex $xs [expr {[llength $xs] / 2}]]
}

proc sampler::east_edge {cells} {
    return [tcl::mathfunc::max {*}[lmap cell $cells {lindex [wiring::cell_box [lindex $cell 0]] 2}]]
}

# Move each PCell of a device up or down so that its first diffusion sits at y
proc sampler::set_height {cells y} {
    foreach cell $cells {
        lassign $cell inst n
        set b [wiring::cell_box $inst]
        move_cell $inst [lindex $b 0] [expr {[lindex $b 1] + $y - [lindex [wiring::mos_points $inst $n] 0 0 1]}]
    }
}

# Place the ramp and input switches from x0 eastwards, at a height set later;
# return their cells and the x of the input switch's drive buses
proc sampler::place_switches {x0} {
    variable ramp_maps
    variable switch_maps
    set below {topc 0 botc 1}
    set above {topc 1 botc 0}

    # Ramp switch halves centred on one b diffusion
    check_ramp
    set pmos [place_groups xsr_p [dict get $ramp_maps xsr_p] $x0 $below]
    set nmos [place_groups xsr_n [dict get $ramp_maps xsr_n] $x0 $above]
    shift_cells $nmos [expr {[middle $pmos] - [middle $nmos]}] 0
    if {abs([middle $pmos] - [middle $nmos]) > 1e-6} {
        error "sampler: the ramp switch halves are not centred on one b diffusion"
    }
    puts [format "sampler: ramp switch placed, both halves centred on b at x %.3f um" [middle $pmos]]

    # Input switch east of it, vin ends aligned
    set x [expr {max([east_edge $pmos], [east_edge $nmos]) + 0.9}]
    set input_p [place_groups xsi_p [dict get $switch_maps xsi_p] $x $below]
    set input_n [place_groups xsi_n [dict get $switch_maps xsi_n] $x $above]
    set east [tcl::mathfunc::max {*}[lmap p [diffusions [concat $input_p $input_n]] {lindex $p 0}]]
    puts "sampler: input switch placed"

    # b riser, then the input switch drive buses
    set stack_x [wiring::snap [expr {$east + 0.9}]]
    set in_off_x [expr {$stack_x + 1.0}]
    return [dict create ramp_p $pmos ramp_n $nmos input_p $input_p input_n $input_n \
        stack_x $stack_x in_off_x $in_off_x in_on_x [expr {$in_off_x + $wiring::bus_pitch}]]
}

# Place Cs from x eastwards, and the top switch east of it: its PMOS as a band
# PMOS, its NMOS above the well tie, top ends west
proc sampler::place_top {switches x} {
    variable switch_maps
    wiring::device xcs cap_cmim $x -50 [list w [device xcs w] l [device xcs l]]
    set x [expr {[lindex [wiring::cell_box xcs] 2] + 1.2}]
    set top_p [place_groups xst_p [dict get $switch_maps xst_p] $x {topc 1 botc 0} 1]
    set top_n [place_groups xst_n [dict get $switch_maps xst_n] $x {topc 0 botc 1}]
    set top_on_x [wiring::snap [expr {max([east_edge $top_p], [east_edge $top_n]) + 0.5}]]
    set shield_x [expr {$top_on_x + $wiring::bus_pitch}]
    puts "sampler: Cs and top switch placed"
    return [dict merge $switches [dict create top_p $top_p top_n $top_n \
        top_on_x $top_on_x shield_x $shield_x east [expr {$shield_x + 0.8}]]]
}

# Set the switches on the band's well tie at y0: PMOS gate pads just above it,
# then the channel of b, then the NMOS, and the top switch NMOS above the
# well. Cs goes on the south edge. Return the heights of the PMOS tops, the
# channel and the NMOS gate pads.
proc sampler::stack_switches {switches y0 south} {
    set pmos_top -1e9
    foreach key {ramp_p input_p} {
        foreach cell [dict get $switches $key] {
            lassign $cell inst n - w
            lassign [wiring::mos_points $inst $n] diffusions pads
            set_height [list $cell] [expr {[lindex $diffusions 0 1] + $y0 + 0.5 - [lindex $pads 0 1]}]
            set pmos_top [expr {max($pmos_top, [lindex [wiring::mos_points $inst $n] 0 0 1] + $w / 2.0)}]
        }
    }
    set channel [wiring::snap [expr {$pmos_top + 0.6}]]
    set pads -1e9
    foreach key {ramp_n input_n} {
        foreach cell [dict get $switches $key] {
            lassign $cell inst n - w
            set_height [list $cell] [expr {$channel + 0.6 + $w / 2.0}]
            set pads [expr {max($pads, [lindex [wiring::mos_points $inst $n] 1 0 1])}]
        }
    }

    # Top switch NMOS with its active clear of the well
    set cell [lindex [dict get $switches top_n] 0]
    set_height [list $cell] [expr {$y0 + 1.0 + [lindex $cell 3] / 2.0}]

    set b [wiring::cell_box xcs]
    move_cell xcs [lindex $b 0] $south
    return [list $pmos_top $channel $pads]
}

# Vias from one metal up to another on one point, kept for the route check
proc sampler::climb {net x y from to} {
    variable wires
    wiring::climb $x $y $from $to
    lappend wires [list $net stack [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]]
}

# TopVia1 from Metal5 to TopMetal1 on one point
proc sampler::top_via {net x y} {
    wire $net metal5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    wire $net via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# A gate bar on Metal1 over every gate pad of a device, out to the bus of its
# net, where it climbs to Metal4
proc sampler::gate_bar {net cells bus} {
    set pads [gates $cells]
    set y [lindex $pads 0 1]
    set xs [concat [lmap p $pads {lindex $p 0}] $bus]
    wire $net metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.08}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.08}]
    foreach p $pads {
        lassign $p px py
        wire $net metal1 [expr {$px - 0.13}] [expr {min($y, $py) - 0.08}] [expr {$px + 0.13}] [expr {max($y, $py) + 0.08}]
    }
    wire $net metal1 [expr {$bus - 0.25}] [expr {$y - 0.13}] [expr {$bus + 0.25}] [expr {$y + 0.13}]
    climb $net $bus $y 1 4
    wiring::bus_reach $net $y
}

# Join a switch device's diffusions: b down or up into the channel on Metal2,
# the other net on a Metal3 strap across the device; return the strap's height
proc sampler::switch_wires {cells channel strap_west strap_east} {
    set y [lindex [diffusions $cells] 0 1]
    set xs {}
    foreach p [diffusions $cells] {
        lassign $p px py net
        if {$net eq "b"} {
            wire b metal2 [expr {$px - 0.1}] [expr {min($py, $channel)}] [expr {$px + 0.1}] [expr {max($py, $channel)}]
        } else {
            via $net via2 $px $py
            lappend xs $px
            set strap_net $net
        }
    }
    lappend xs $strap_west $strap_east
    wire $strap_net metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.15}]
    return $y
}

# Wire the ramp and input switches and join b to Cs; return the heights of
# the ramp and vin ports and of the top line
proc sampler::wire_switches {switches heights well} {
    lassign $heights pmos_top channel pads
    dict with switches {}

    # Ramp switch: straps joined west of it, ramp out to the west edge
    set west [expr {[wiring::bus_x ramp_on] + 0.6}]
    set py [switch_wires $ramp_p $channel $west $west]
    set ramp_y [switch_wires $ramp_n $channel 0.15 $west]
    wire ramp metal3 [expr {$west - 0.15}] $py [expr {$west + 0.15}] $ramp_y
    gate_bar ramp_off $ramp_p [wiring::bus_x ramp_off]
    gate_bar ramp_on $ramp_n [wiring::bus_x ramp_on]
    puts "sampler: ramp switch wired"

    # Input switch: vin joined over its west end, out on Metal3 above the tie
    set tie [expr {$pads + 0.7}]
    set vin_y [expr {$tie + 0.65}]
    set vin_x [lindex [diffusions $input_p] 0 0]
    set py [switch_wires $input_p $channel $vin_x $vin_x]
    switch_wires $input_n $channel $vin_x $vin_x
    wire vin metal3 [expr {$vin_x - 0.15}] $py [expr {$vin_x + 0.15}] [expr {$vin_y + 0.15}]
    wire vin metal3 0 [expr {$vin_y - 0.15}] [expr {$vin_x + 0.15}] [expr {$vin_y + 0.15}]
    gate_bar in_off $input_p $in_off_x
    gate_bar in_on $input_n $in_on_x
    puts "sampler: input switch wired"

    # Substrate tie over the switches' NMOS, nwell over their PMOS
    set first [lindex [diffusions $ramp_p] 0 0]
    wiring::tie_strip n [expr {$first - 0.6}] [expr {$in_on_x - 0.4}] $tie
    variable wires
    lappend wires [list vssa tie [expr {$first - 0.6}] [expr {$tie - 0.15}] [expr {$in_on_x - 0.4}] [expr {$tie + 0.15}]]
    wiring::rect nwell [expr {$first - 0.9}] $well [expr {$in_on_x - 0.4}] [expr {$pmos_top + 0.31}]

    # Channel of b on Metal2, up to Metal5 east of the input switch and across to Cs
    set bs [lmap p [diffusions [concat $ramp_p $input_p]] {expr {[lindex $p 2] eq "b" ? [lindex $p 0] : [continue]}}]
    wire b metal2 [expr {[tcl::mathfunc::min {*}$bs] - 0.1}] [expr {$channel - 0.3}] [expr {$stack_x + 0.5}] [expr {$channel + 0.3}]
    foreach layer {metal2 metal3 metal4 metal5} {
        wire b $layer [expr {$stack_x - 0.5}] [expr {$channel - 0.5}] [expr {$stack_x + 0.5}] [expr {$channel + 0.5}]
    }
    foreach dx {-0.25 0.25} {
        foreach dy {-0.25 0.25} {
            foreach layer {via2 via3 via4} {
                via b $layer [expr {$stack_x + $dx}] [expr {$channel + $dy}]
            }
        }
    }
    set cs [wiring::cell_box xcs]
    wire b metal5 [expr {$stack_x - 0.5}] [expr {$channel - 0.5}] [expr {[lindex $cs 0] + 1.0}] [expr {$channel + 0.5}]
    puts "sampler: b joined to Cs"
    return [list $ramp_y $vin_y [wiring::snap [expr {max([lindex $cs 3], $vin_y) + 0.6}]]]
}

# Shield Cs from the band's tracks that run under it with a vssa sheet on
# Metal4, tied down to the substrate tie at several points. The top switch
# drive runs there, and its edges would couple into b as the top plate is
# sampled.
proc sampler::shield_tracks {tie_n} {
    set cs [wiring::cell_box xcs]
    set top [tcl::mathfunc::max {*}[lmap {name group} $wiring::groups {lindex $group 0}]]
    lassign $cs x1 - x2
    set centre [expr {($x1 + $x2) / 2.0}]
    foreach x [dict values $wiring::bus_x] {
        if {$x < $centre} {
            set x1 [expr {max($x1, $x + 0.5)}]
        } else {
            set x2 [expr {min($x2, $x - 0.5)}]
        }
    }
    wire vssa metal4 $x1 [expr {$tie_n - 0.3}] $x2 [expr {$top + 0.5}]
    foreach x [list [expr {$x1 + 0.5}] [expr {($x1 + $x2) / 2.0}] [expr {$x2 - 0.5}]] {
        climb vssa [wiring::snap $x] $tie_n 1 4
    }
}

# Wire the top switch, the top plate route and its vssa shields; return the
# heights of the route and the vref port
proc sampler::wire_top {switches tie_n top_line} {
    dict with switches {}

    # top ends on a riser west of the switch, vref ends on one east of it
    lassign [diffusions $top_p] pt pv
    lassign [diffusions $top_n] nt nv
    set top_x [expr {[lindex $pt 0] - 0.45}]
    set vref_x [expr {[lindex $pv 0] + 0.45}]
    foreach p [list $pt $nt] q [list $pv $nv] {
        wire top metal2 [expr {$top_x - 0.1}] [expr {[lindex $p 1] - 0.1}] [expr {[lindex $p 0] + 0.1}] [expr {[lindex $p 1] + 0.1}]
        wire vref metal2 [expr {[lindex $q 0] - 0.1}] [expr {[lindex $q 1] - 0.1}] [expr {$vref_x + 0.1}] [expr {[lindex $q 1] + 0.1}]
    }
    set route_y [wiring::snap [expr {[lindex $nt 1] + [lindex $top_n 0 3] / 2.0 + 1.2}]]
    wire top metal2 [expr {$top_x - 0.1}] [expr {[lindex $pt 1] - 0.1}] [expr {$top_x + 0.1}] $route_y
    climb top $top_x $route_y 2 5
    top_via top $top_x $route_y
    wire vref metal2 [expr {$vref_x - 0.1}] [expr {[lindex $pv 1] - 0.1}] [expr {$vref_x + 0.1}] [expr {[lindex $nv 1] + 0.1}]
    wire vref metal2 [expr {$vref_x - 0.1}] [expr {[lindex $pv 1] - 0.15}] $east [expr {[lindex $pv 1] + 0.15}]

    # Gates: the PMOS down to its channel track, the NMOS out to its bus
    lassign [lindex [gates $top_p] 0] gx gy
    gate_lift $gx $gy -1
    set ty [wiring::track_y band.top_off top_off]
    wire top_off metal2 [expr {$gx - 0.1}] [expr {$ty - 0.15}] [expr {$gx + 0.1}] [expr {$gy - 0.4}]
    wiring::terminal band.top_off top_off $gx $ty
    gate_bar top_on $top_n $top_on_x
    puts "sampler: top switch wired"

    # Top plate route on TopMetal1 from Cs to the east edge, between vssa
    # shields, each at TopMetal1's minimum width and space
    set cs [wiring::cell_box xcs]
    set plate [expr {[lindex $cs 2] - 0.8}]
    set half 0.82
    set pitch 3.28
    wire top metal6 [expr {$plate - 0.5}] [expr {$route_y - $half}] $east [expr {$route_y + $half}]
    foreach side {-1 1} {
        set y [expr {$route_y + $side * $pitch}]
        wire vssa metal6 [expr {$plate + 2 * $half}] [expr {$y - $half}] $east [expr {$y + $half}]
        top_via vssa $shield_x $y
        via vssa via4 $shield_x $y
    }

    # South shield down to the band's substrate tie, north shield up to the top line
    set south [expr {$route_y - $pitch}]
    set north [expr {$route_y + $pitch}]
    set half_bus [expr {$wiring::bus_width / 2.0}]
    wire vssa metal4 [expr {$shield_x - $half_bus}] [expr {$tie_n - 0.3}] [expr {$shield_x + $half_bus}] [expr {$south + 0.4}]
    climb vssa $shield_x $tie_n 1 4
    wire vssa metal4 [expr {$shield_x - $half_bus}] [expr {$north - 0.4}] [expr {$shield_x + $half_bus}] [expr {$top_line + 0.2}]
    wire vssa metal4 [wiring::bus_x vssa] [expr {$top_line - 0.2}] [expr {$shield_x + $half_bus}] [expr {$top_line + 0.2}]
    wiring::bus_reach vssa $top_line
    puts "sampler: top plate route and shields drawn"
    return [list $route_y [lindex $pv 1]]
}

# Check the route table: the route runs on its layer from the plate of its
# west device to its port on the east edge, vssa shields run along both sides,
# and no shape of another net lies on its track or crosses it on any layer.
# The band counts as one shape up to its well tie.
proc sampler::check_route {route_y east band_top devices} {
    variable wires
    variable top_route
    set west [dict get $top_route west]
    set layer [dict get $top_route layer]
    set crossing [dict get $top_route crossing]
    set plate [expr {[lindex [wiring::cell_box $west] 2] - 0.8}]
    lassign [list $plate [expr {$route_y - 0.82}] $east [expr {$route_y + 0.82}]] tx1 ty1 tx2 ty2

    # Gather every shape: wires, buses, the band and the devices
    set shapes $wires
    dict for {net x} $wiring::bus_x {
        if {[dict exists $wiring::bus_span $net]} {
            lassign [dict get $wiring::bus_span $net] lo hi
            lappend shapes [list $net metal4 [expr {$x - 0.2}] [expr {$lo - 0.3}] [expr {$x + 0.2}] [expr {$hi + 0.3}]]
        }
    }
    lappend shapes [list "the gate band" all 0 -1e9 $east $band_top]
    foreach inst $devices {
        if {$inst ne $west} {
            lappend shapes [list "device $inst" all {*}[wiring::cell_box $inst]]
        }
    }

    set crossers {}
    foreach shape $shapes {
        lassign $shape net kind x1 y1 x2 y2
        if {$x1 < $tx2 && $x2 > $tx1 && $y1 < $ty2 && $y2 > $ty1 && $net ni $crossing} {
            lappend crossers "$net ($kind)"
        }
    }
    if {[llength $crossers]} {
        error "sampler: the top plate route is crossed by [join [wiring::unique $crossers] {, }]"
    }

    # The route reaches its port, and a shield runs along each side to the edge
    set found {}
    foreach shape $wires {
        lassign $shape net kind x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        if {$kind ne $layer || $x2 < $east} {
            continue
        }
        if {$net eq [lindex [dict get $top_route east] 1] && $x1 <= $plate && abs($y - $route_y) < 1e-6} {
            lappend found east
        }
        foreach side {north south} sign {1 -1} {
            set gap [expr {$sign * ($y - $route_y)}]
            if {$net eq [lindex [dict get $top_route $side] 1] && $gap > 0 && $gap < 3.5 && $x1 <= $tx1 + 2.0} {
                lappend found $side
            }
        }
    }
    foreach side {east north south} {
        if {$side ni $found} {
            error "sampler: the top plate route lacks its [dict get $top_route $side] on the $side side"
        }
    }
    puts [format "sampler: top plate route from %s to the east edge, %.2f um on TopMetal1 between vssa shields, crossed by %s only" \
        $west [expr {$tx2 - $tx1}] [join $crossing { and }]]
}

# Check that the tables draw every device of the netlist exactly once
proc sampler::check_coverage {} {
    variable devices
    variable stages
    variable ramp_maps
    variable switch_maps
    set drawn [concat xcs [dict keys $ramp_maps] [dict keys $switch_maps]]
    foreach stage $stages {
        lappend drawn {*}[lindex $stage 0] {*}[lindex $stage 2]
    }
    set missing [lmap name [dict keys $devices] {expr {$name in $drawn ? [continue] : $name}}]
    set twice [lmap name [lsort $drawn] {expr {[llength [lsearch -all -exact $drawn $name]] > 1 ? $name : [continue]}}]
    if {[llength $missing] || [llength $twice]} {
        error "sampler: the tables miss [list $missing] and draw [list [wiring::unique $twice]] twice"
    }
}

proc sampler::draw {} {
    variable stages
    read_netlist
    check_coverage
    file delete -force sampler.mag
    load sampler -silent
    units microns
    box values 0 0 0 0

    # Supply and ramp switch drive buses west of everything
    set columns [wiring::columns 0.5 {vdda vssa ramp_off ramp_on}]
    set band_x [expr {[dict get $columns ramp_on] + 0.6}]
    wiring::begin $band_x 0 $columns

    # Switches and band first, then Cs east of both and the top switch east
    # of Cs, so the band knows where every drive net leaves it
    set switches [place_switches [expr {[dict get $columns ramp_on] + 1.2}]]
    foreach net {in_off in_on} {
        wiring::set_bus $net [dict get $switches ${net}_x]
    }
    lassign [band_place $band_x 2.0 $stages] placed band_east
    set switches [place_top $switches [expr {max([dict get $switches in_on_x] + 0.6, $band_east + 0.3)}]]
    wiring::set_bus top_on [dict get $switches top_on_x]
    set east [dict get $switches east]
    set ports {pd phi_top phi_in phi_ramp}
    set gate_x [lindex [gates [dict get $switches top_p]] 0 0]
    lassign [band_wire $placed $band_x [expr {$east - 0.4}] [list top_off $gate_x] [dict get $switches top_p] $ports] tie_n tie_p
    puts "sampler: gate band wired"

    # Switches on the band's well, Cs on the south edge, then their wires
    set south [expr {$tie_n - 0.6}]
    set heights [stack_switches $switches $tie_p $south]
    lassign [wire_switches $switches $heights $tie_p] ramp_y vin_y top_line
    lassign [wire_top $switches $tie_n $top_line] route_y vref_y
    shield_tracks $tie_n
    set devices {xcs}
    foreach key {ramp_p ramp_n input_p input_n top_p top_n} {
        set devices [concat $devices [lmap cell [dict get $switches $key] {lindex $cell 0}]]
    }
    foreach item $placed {
        lappend devices [lindex $item 0 0] [lindex $item 1 0]
    }
    check_route $route_y $east [expr {$tie_p + 0.65}] $devices

    # Tracks, buses and ports: controls and supplies on the south edge
    foreach net [concat $ports vdda vssa] {
        wiring::bus_reach $net [expr {$south + 0.3}]
    }
    wiring::finish
    wiring::buses
    foreach net [concat $ports vdda vssa] {
        wiring::port_label $net [expr {$south + 0.3}]
    }
    wiring::point_label ramp metal3 0.1 $ramp_y 0.1
    wiring::point_label vin metal3 0.1 $vin_y 0.1
    wiring::point_label top metal6 [expr {$east - 0.1}] $route_y 0.1
    wiring::point_label vref metal2 [expr {$east - 0.1}] $vref_y 0.1

    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "sampler: cell %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    writeall force
    gds write sampler.gds
    puts "sampler: sampler.gds written"
}

sampler::draw
quit -noprompt
