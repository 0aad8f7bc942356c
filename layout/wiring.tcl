# Row and track wiring for the ramp core cells

namespace eval wiring {
    variable track_pitch 0.5
    variable bus_pitch 0.6
    variable bus_width 0.36
    variable bus_x {}
    variable row_x 0
    variable cursor 0
    variable row_count 0
    variable groups {}
    variable stubs {}
    variable bus_span {}
}

proc wiring::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc wiring::rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# Square via of 0.2 um centred on a point
proc wiring::via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc wiring::label_point {name} {
    if {[catch {findlabel $name}]} {
        return {}
    }
    set b [box values]
    return [list [lindex $b 0] [lindex $b 1]]
}

# Bus columns one pitch apart from x0 rightwards: a dict of net and x
proc wiring::columns {x0 nets} {
    variable bus_pitch
    set columns {}
    set i 0
    foreach net $nets {
        dict set columns $net [snap [expr {$x0 + $i * $bus_pitch}]]
        incr i
    }
    return $columns
}

# Start a cell: rows from row_x rightwards and from y0 up, buses at the given x
proc wiring::begin {x y0 columns} {
    variable bus_x
    variable row_x
    variable cursor
    variable row_count
    variable groups
    variable stubs
    variable bus_span
    set bus_x $columns
    set row_x [snap $x]
    set cursor $y0
    set row_count 0
    set groups {}
    set stubs {}
    set bus_span {}
}

proc wiring::bus_x {net} {
    variable bus_x
    return [dict get $bus_x $net]
}

# Give a net a bus column of its own, away from the others
proc wiring::set_bus {net x} {
    variable bus_x
    dict set bus_x $net [snap $x]
}

# Highest point that a bus reaches so far
proc wiring::bus_top {net} {
    variable bus_span
    return [lindex [dict get $bus_span $net] 1]
}

# Record a bus crossing so the bus covers it
proc wiring::bus_reach {net y} {
    variable bus_span
    if {[dict exists $bus_span $net]} {
        lassign [dict get $bus_span $net] lo hi
        dict set bus_span $net [list [expr {min($lo, $y)}] [expr {max($hi, $y)}]]
    } else {
        dict set bus_span $net [list $y $y]
    }
}

# Open a track group: tracks run from base, one pitch apart, down or up
proc wiring::group {name base direction nets} {
    variable groups
    dict set groups $name [list $base $direction $nets]
}

proc wiring::track_y {name net} {
    variable groups
    variable track_pitch
    lassign [dict get $groups $name] base direction nets
    set k [lsearch -exact $nets $net]
    if {$k < 0} {
        error "net $net has no track in group $name"
    }
    if {$direction eq "down"} {
        return [snap [expr {$base - $k * $track_pitch}]]
    }
    return [snap [expr {$base + $k * $track_pitch}]]
}

# A stub from a terminal point on Metal2 to the track of its net
proc wiring::terminal {name net x y} {
    variable stubs
    lappend stubs [list $name $net [snap $x] [snap $y]]
}

proc wiring::unique {items} {
    set out {}
    foreach item $items {
        if {[lsearch -exact $out $item] < 0} {
            lappend out $item
        }
    }
    return $out
}

# Substrate or well tie strip, joined to its bus on Metal1
proc wiring::tie_strip {kind x1 x2 y} {
    if {$kind eq "n"} {
        set contact psc
        set diffusion psd
        set net vssa
    } else {
        set contact nsc
        set diffusion nsd
        set net vdda
    }
    rect $diffusion $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect $contact [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    set bx [bus_x $net]
    rect metal1 [expr {$bx - 0.2}] [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    via_stack $bx $y
    bus_reach $net $y
}

# Via1 to Via3 on one point, pads large enough for the minimum area rules
proc wiring::via_stack {x y} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via via1 $x $y
    via via2 $x $y
    via via3 $x $y
}

# Vias from one metal up to another on one point, with pads between
proc wiring::climb {x y from to} {
    if {$from > 1} {
        rect metal$from [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
    for {set m $from} {$m < $to} {incr m} {
        set n [expr {$m + 1}]
        if {$n < $to} {
            rect metal$n [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        }
        via via$m $x $y
    }
}

# Place one device of the kit, lower-left corner at (x, y), turned upside down
# when flip is set; return its box
proc wiring::device {inst generator x y parameters {flip 0}} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $inst {*}$parameters
    select cell $inst
    if {$flip} {
        upsidedown
    }
    move to [snap $x]um [snap $y]um
    select cell $inst
    set b [box values]
    select clear
    return $b
}

# Terminal points of a MOS device drawn by the kit generator
proc wiring::mos_points {inst nf} {
    if {$nf == 1} {
        set diffusions [list [label_point $inst/D] [label_point $inst/S]]
        set gates [list [label_point $inst/G]]
        return [list $diffusions $gates]
    }
    lassign [label_point $inst/D0] x0 y0
    lassign [label_point $inst/S1] x1 y1
    set diffusions {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend diffusions [list [expr {$x0 + $i * ($x1 - $x0)}] $y0]
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [label_point $inst/G$i]
    }
    return [list $diffusions $gates]
}

# Diffusion and gate nets of a row's devices, in order, with repeats
proc wiring::device_nets {devices} {
    set diffusion {}
    set gates {}
    foreach d $devices {
        lassign $d inst generator w l nf diffusion_nets gate_nets
        set diffusion [concat $diffusion $diffusion_nets]
        set gates [concat $gates $gate_nets]
    }
    return [list $diffusion $gates]
}

# Strap a MIM capacitor's top plate to a bus on TopMetal1, down to Metal4
proc wiring::mim_strap {net plate_x plate_y} {
    set x [bus_x $net]
    rect metal6 [expr {$x - 0.85}] [expr {$plate_y - 0.85}] $plate_x [expr {$plate_y + 0.85}]
    rect metal5 [expr {$x - 0.4}] [expr {$plate_y - 0.4}] [expr {$x + 0.4}] [expr {$plate_y + 0.4}]
    rect via5 [expr {$x - 0.31}] [expr {$plate_y - 0.31}] [expr {$x + 0.31}] [expr {$plate_y + 0.31}]
    via via4 $x $plate_y
    bus_reach $net $plate_y
}

# One row of MOS devices. Each device is {inst generator w l nf diffusion_nets gate_nets};
# diffusion nets run left to right, and a single gate net serves every finger.
# The tracks dict may order the tracks: nets of its far list take the tracks
# farthest below the row, each after a blank track, nets of its near list the
# nearest, each before a blank track, nets of its order list the next ones in
# that order, and nets of its up list the gate tracks nearest the row.
proc wiring::row {kind devices {gap 0.6} {tracks {}}} {
    variable cursor
    variable row_x
    variable row_count
    variable track_pitch
    variable bus_x

    # Count the tracks below the row
    lassign [device_nets $devices] diffusion_all up_nets
    set first {}
    if {[dict exists $tracks up]} {
        foreach net [dict get $tracks up] {
            if {$net in $up_nets} {
                lappend first $net
            }
        }
    }
    set up_nets [unique [concat $first $up_nets]]
    set far [expr {[dict exists $tracks far] ? [dict get $tracks far] : {}}]
    set near [expr {[dict exists $tracks near] ? [dict get $tracks near] : {}}]

    # Leave a node that only one shared diffusion holds, such as the middle of a
    # series stack, without a track
    set inner {}
    foreach net [unique $diffusion_all] {
        if {[llength [lsearch -all -exact $diffusion_all $net]] == 1 && ![dict exists $bus_x $net]} {
            lappend inner $net
        }
    }
    set kept {}
    foreach net $far {
        if {$net in $diffusion_all} {
            lappend kept "" $net
        }
    }
    set far $kept
    set kept {}
    foreach net $near {
        if {$net in $diffusion_all} {
            lappend kept $net ""
        }
    }
    set near $kept
    set down_nets {}
    if {[dict exists $tracks order]} {
        foreach net [dict get $tracks order] {
            if {$net in $diffusion_all && $net ni $inner && $net ni $far && $net ni $near} {
                lappend down_nets $net
            }
        }
    }
    foreach net [unique $diffusion_all] {
        if {$net ni $inner && $net ni $far && $net ni $near && $net ni $down_nets} {
            lappend down_nets $net
        }
    }
    set down_nets [concat $near $down_nets $far]
    set y [snap [expr {$cursor + 0.4 + 1.4 + ([llength $down_nets] - 1) * $track_pitch}]]

    # Place the devices
    set x $row_x
    set top $y
    set terminals {}
    foreach d $devices {
        lassign $d inst generator w l nf diffusion_nets gate_nets
        set b [device $inst $generator $x $y [list w $w l $l nf $nf topc 1 botc 0 guard 0 viagate 0]]
        set x [expr {[lindex $b 2] + $gap}]
        set top [expr {max($top, [lindex $b 3])}]
        lassign [mos_points $inst $nf] diffusions gates
        if {[llength $diffusion_nets] != [llength $diffusions]} {
            error "$inst: [llength $diffusions] diffusions, [llength $diffusion_nets] nets"
        }
        foreach p $diffusions net $diffusion_nets {
            lassign $p px py
            if {$w < 0.5} {
                # Widen the contact's Metal1 of a narrow device to its minimum area
                rect metal1 [expr {$px - 0.1}] [expr {$py - 0.45}] [expr {$px + 0.1}] [expr {$py + 0.1}]
            }
            if {$net ni $inner} {
                lappend terminals [list down $net $px $py]
            } else {
                inner_pad $px $py
            }
        }
        if {[llength $gate_nets] == 1} {
            set gate_nets [lrepeat $nf [lindex $gate_nets 0]]
        }

        # Lift each gate on Metal1 to its own Via1, clear of the diffusion vias
        foreach p $gates net $gate_nets {
            lassign $p px py
            rect metal1 [expr {$px - 0.13}] [expr {$py - 0.05}] [expr {$px + 0.13}] [expr {$py + 0.7}]
            via via1 $px [expr {$py + 0.55}]
            lappend terminals [list up $net $px [expr {$py + 0.55}]]
        }
    }
    set right [expr {$x - $gap}]

    # Open the track groups and record the stubs
    set name row$row_count
    group $name.down [expr {$y - 1.4}] down $down_nets
    group $name.up [expr {$top + 0.9}] up $up_nets
    foreach t $terminals {
        lassign $t direction net px py
        terminal $name.$direction $net $px $py
    }

    # Tie the substrate or the well beside the row
    tie_strip $kind [expr {$row_x - 0.3}] [expr {$right + 0.3}] [expr {$y - 0.75}]
    if {$kind eq "p"} {
        rect nwell [expr {$row_x - 0.6}] [expr {$y - 1.15}] [expr {$right + 0.6}] $top
    }

    set cursor [snap [expr {$top + 0.9 + ([llength $up_nets] - 1) * $track_pitch + 0.4}]]
    incr row_count
    return [list $row_x $y $right $top]
}

# Band of CMOS stages: NMOS on a row as in wiring::row, each PMOS turned upside
# down above its NMOS, so the gates face each other and join on Metal1 between
# them. Tracks below take the NMOS diffusions, tracks above the PMOS diffusions
# and the inputs. A stage whose input is the output of the stage before takes it
# on a Metal1 link. An output with no bus stays local, on a track above when a
# later stage takes it. Nets of the near list take the tracks nearest below the
# NMOS, each before a blank track. Stages:
#   inv INST_N W L INST_P W L IN OUT        NMOS series stack of two fingers, one PMOS
#   nmos INST W L DRAIN SOURCE GATE          one NMOS finger
#   nand INST_N W L INST_PA INST_PB W L A B OUT
proc wiring::band {stages {gap 0.5} {near {}}} {
    variable cursor
    variable row_x
    variable row_count
    variable track_pitch
    variable bus_x

    # Gather the nets of each side, and which inputs arrive by link
    set down_nets {}
    set up_nets {}
    set linked {}
    set produced {}
    set previous ""
    foreach stage $stages {
        set kind [lindex $stage 0]
        switch -- $kind {
            inv {
                lassign $stage - - - - - - - in out
                lappend down_nets vssa
                lappend up_nets vdda
                set inputs [list $in]
                set outputs [list $out]
            }
            nmos {
                lassign $stage - - - - drain source in
                lappend down_nets $drain $source
                set inputs [list $in]
                set outputs {}
            }
            nand {
                lassign $stage - - - - - - - - a b out
                lappend down_nets vssa $out
                lappend up_nets vdda $out $a $b
                lappend linked 0 0
                set inputs {}
                set outputs {}
            }
            default {
                error "band: unknown stage $kind"
            }
        }
        foreach in $inputs {
            if {$in eq $previous} {
                lappend linked 1
            } else {
                lappend linked 0
                lappend up_nets $in
            }
        }
        foreach out $outputs {
            if {$kind eq "inv"} {
                lappend produced $out
            }
            if {[dict exists $bus_x $out]} {
                lappend down_nets $out
            }
        }
        set previous [lindex $outputs 0]
    }

    # Put vssa farthest below, between the band's switched nets and the row
    # beneath, and the near nets nearest above
    set down_nets [concat [lsearch -all -inline -not -exact [unique $down_nets] vssa] vssa]
    set kept {}
    foreach net $near {
        if {$net in $down_nets} {
            lappend kept $net ""
        }
    }
    foreach net $down_nets {
        if {$net ni $near} {
            lappend kept $net
        }
    }
    set down_nets $kept
    set up_nets [unique $up_nets]
    set local {}
    foreach net [concat $down_nets $up_nets] {
        if {$net eq "" || [dict exists $bus_x $net]} {
            continue
        }
        if {$net in $up_nets && $net in $produced} {
            lappend local $net
            continue
        }
        error "band: $net leaves the band but has no bus"
    }

    # NMOS row height, and the PMOS row above the gate links
    set yn [snap [expr {$cursor + 0.4 + 1.4 + ([llength $down_nets] - 1) * $track_pitch}]]
    set yp [snap [expr {$yn + 1.35}]]
    set link_y [snap [expr {$yn + 1.05}]]
    set mos {topc 1 botc 0 guard 0 viagate 0}

    set name row$row_count
    set terminals {}
    set x $row_x
    set top $yp
    set k 0
    set pending {}
    foreach stage $stages {
        set kind [lindex $stage 0]
        set first_link [lindex $linked $k]
        switch -- $kind {
            inv {
                lassign $stage - ninst nw nl pinst pw pl in out

                # PMOS first, then the NMOS with its right diffusion under the PMOS drain
                set b [device $pinst sg13_lv_pmos $x $yp [dict merge $mos [list w $pw l $pl nf 1]] 1]
                set top [expr {max($top, [lindex $b 3])}]
                set right [lindex $b 2]
                lassign [label_point $pinst/D] sx sy
                lassign [label_point $pinst/S] dx dy
                lassign [label_point $pinst/G] gx gy
                device $ninst sg13_lv_nmos $x $yn [dict merge $mos [list w $nw l $nl nf 2]]
                lassign [mos_points $ninst 2] diffusions gates
                set shift [expr {$dx - [lindex $diffusions 2 0]}]
                select cell $ninst
                move to [snap [expr {$x + $shift}]]um [snap $yn]um
                select clear
                lassign [mos_points $ninst 2] diffusions gates
                lassign $diffusions source middle drain

                # Diffusions: source to vssa, the middle left alone, the drain up to the PMOS
                foreach p $diffusions {
                    widen {*}$p down
                }
                widen $sx $sy up
                widen $dx $dy up
                lappend terminals [list down vssa {*}$source]
                inner_pad {*}$middle
                rect metal2 [expr {$dx - 0.1}] [expr {[lindex $drain 1] - 0.15}] [expr {$dx + 0.1}] [expr {$dy + 0.15}]
                if {$out in $down_nets} {
                    lappend terminals [list down $out {*}$drain]
                }
                if {$out in $local} {
                    lappend terminals [list up $out $dx $dy]
                }
                lappend terminals [list up vdda $sx $sy]

                # Gate link: both NMOS gates and the PMOS gate on Metal1
                gate_link $gates $gx $gy
                take_input $first_link $pending $in $gx $link_y terminals

                # Hand the output on at the link height
                set pending [list $dx $link_y]
            }
            nmos {
                lassign $stage - inst w l drain source in
                set b [device $inst sg13_lv_nmos $x $yn [dict merge $mos [list w $w l $l nf 1]]]
                set right [lindex $b 2]
                lassign [mos_points $inst 1] diffusions gates
                foreach p $diffusions net [list $drain $source] {
                    widen {*}$p down
                    lappend terminals [list down $net {*}$p]
                }
                lassign [lindex $gates 0] gx gy
                rect metal1 [expr {$gx - 0.13}] [expr {$gy - 0.05}] [expr {$gx + 0.13}] [expr {$link_y + 0.15}]
                take_input $first_link $pending $in $gx $link_y terminals
                set pending {}
            }
            nand {
                lassign $stage - ninst nw nl painst pbinst pw pl a b out
                set ba [device $painst sg13_lv_pmos $x $yp [dict merge $mos [list w $pw l $pl nf 1]] 1]
                set bb [device $pbinst sg13_lv_pmos [expr {[lindex $ba 2] + 0.3}] $yp [dict merge $mos [list w $pw l $pl nf 1]] 1]
                set top [expr {max($top, [lindex $bb 3])}]
                set right [lindex $bb 2]
                set centre [expr {($x + $right) / 2.0}]
                set nb [device $ninst sg13_lv_nmos $x $yn [dict merge $mos [list w $nw l $nl nf 2]]]
                select cell $ninst
                move to [snap [expr {$centre - ([lindex $nb 2] - [lindex $nb 0]) / 2.0}]]um [snap $yn]um
                select clear
                lassign [mos_points $ninst 2] diffusions gates
                lassign $diffusions drain middle source
                foreach p $diffusions {
                    widen {*}$p down
                }
                lappend terminals [list down $out {*}$drain]
                inner_pad {*}$middle
                lappend terminals [list down vssa {*}$source]

                # Each NMOS gate up to its own PMOS, and each input down from above
                foreach pinst [list $painst $pbinst] g $gates in [list $a $b] {
                    lassign [label_point $pinst/G] gx gy
                    lassign $g nx ny
                    rect metal1 [expr {$nx - 0.13}] [expr {$ny - 0.05}] [expr {$nx + 0.13}] [expr {$link_y + 0.15}]
                    rect metal1 [expr {min($nx, $gx) - 0.13}] [expr {$link_y - 0.15}] [expr {max($nx, $gx) + 0.13}] [expr {$link_y + 0.15}]
                    rect metal1 [expr {$gx - 0.13}] [expr {$link_y - 0.15}] [expr {$gx + 0.13}] [expr {$gy + 0.08}]
                    via via1 $gx $link_y
                    lappend terminals [list up $in $gx $link_y]
                }
                foreach pinst [list $painst $painst $pbinst $pbinst] label {D S D S} net [list vdda $out $out vdda] {
                    lassign [label_point $pinst/$label] px py
                    widen $px $py up
                    lappend terminals [list up $net $px $py]
                }
                set pending {}
            }
        }
        incr k [expr {$kind eq "nand" ? 2 : 1}]
        set x [expr {$right + $gap}]
    }
    set right [expr {$x - $gap}]

    # Tracks: below the NMOS, and above the PMOS and their well tie
    set tie_y [snap [expr {$top + 0.45}]]
    group $name.down [expr {$yn - 1.4}] down $down_nets
    group $name.up [expr {$tie_y + 0.65}] up $up_nets
    foreach t $terminals {
        lassign $t direction net px py
        terminal $name.$direction $net $px $py
    }

    # Substrate tie below, well and well tie above
    tie_strip n [expr {$row_x - 0.3}] [expr {$right + 0.3}] [expr {$yn - 0.75}]
    tie_strip p [expr {$row_x - 0.3}] [expr {$right + 0.3}] $tie_y
    rect nwell [expr {$row_x - 0.6}] [snap [expr {$yn + 0.8}]] [expr {$right + 0.6}] [expr {$tie_y + 0.5}]

    set cursor [snap [expr {$tie_y + 0.65 + ([llength $up_nets] - 1) * $track_pitch + 0.4}]]
    incr row_count
    return [list $row_x $yn $right $top]
}

# Join the NMOS gates of a stage to its PMOS gate on Metal1
proc wiring::gate_link {gates gx gy} {
    set xs [lmap g $gates {lindex $g 0}]
    set ny [lindex $gates 0 1]
    rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {$ny - 0.08}] [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [expr {$ny + 0.08}]
    rect metal1 [expr {$gx - 0.13}] [expr {$ny - 0.08}] [expr {$gx + 0.13}] [expr {$gy + 0.08}]
}

# Take a stage's input from the stage before on Metal1, or from its track above
proc wiring::take_input {linked pending net gx link_y terminals_name} {
    upvar $terminals_name terminals
    if {$linked} {
        lassign $pending px py
        rect metal1 [expr {$px - 0.13}] [expr {$link_y - 0.15}] [expr {$gx + 0.13}] [expr {$link_y + 0.15}]
        via via1 $px $link_y
    } else {
        via via1 $gx $link_y
        lappend terminals [list up $net $gx $link_y]
    }
}

# Widen the contact Metal1 of a narrow device to its minimum area, down or up
proc wiring::widen {x y direction} {
    if {$direction eq "down"} {
        rect metal1 [expr {$x - 0.1}] [expr {$y - 0.45}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    } else {
        rect metal1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.45}]
    }
}

# Metal2 under a contact that no wire reaches, large enough for the minimum area
proc wiring::inner_pad {x y} {
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.6}] [expr {$x + 0.1}] [expr {$y + 0.15}]
}

# Leave room above the rows
proc wiring::skip {height} {
    variable cursor
    set cursor [snap [expr {$cursor + $height}]]
}

proc wiring::cursor {} {
    variable cursor
    return $cursor
}

# Draw every stub, track and bus crossing
proc wiring::finish {} {
    variable groups
    variable stubs
    variable bus_x
    variable bus_span

    # Collect the stub points of each track
    set points {}
    foreach s $stubs {
        lassign $s name net x y
        dict lappend points [list $name $net] $x
    }

    # Draw stubs with their Via2 on the track
    foreach s $stubs {
        lassign $s name net x y
        set ty [track_y $name $net]
        if {$ty < $y} {
            rect metal2 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        } else {
            rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$ty + 0.15}]
        }
        via via2 $x $ty
    }

    # Draw each track, out to its bus when the net leaves the group
    set seen {}
    dict for {key xs} $points {
        lassign $key name net
        dict lappend seen $net $name
    }
    dict for {key xs} $points {
        lassign $key name net
        set ty [track_y $name $net]
        set lo [tcl::mathfunc::min {*}$xs]
        set hi [tcl::mathfunc::max {*}$xs]
        if {[dict exists $bus_x $net]} {
            set bx [dict get $bus_x $net]
            set lo [expr {min($lo, $bx)}]
            set hi [expr {max($hi, $bx)}]
            via via3 $bx $ty
            bus_reach $net $ty
        } elseif {[llength [unique [dict get $seen $net]]] > 1} {
            error "net $net spans several track groups but has no bus"
        }
        if {$hi - $lo < 0.6} {
            set hi [expr {$lo + 0.6}]
        }
        rect metal3 [expr {$lo - 0.15}] [expr {$ty - 0.1}] [expr {$hi + 0.15}] [expr {$ty + 0.1}]
    }
}

# Draw the buses on Metal4, from their lowest crossing to top
proc wiring::buses {{top {}} {ports {}}} {
    variable bus_x
    variable bus_span
    variable bus_width
    set half [expr {$bus_width / 2.0}]
    dict for {net x} $bus_x {
        if {![dict exists $bus_span $net]} {
            continue
        }
        lassign [dict get $bus_span $net] lo hi
        if {$top ne "" && [lsearch -exact $ports $net] >= 0} {
            set hi $top
        }
        rect metal4 [expr {$x - $half}] [expr {$lo - 0.3}] [expr {$x + $half}] [expr {$hi + 0.3}]
    }
}

# Label a port on its bus, at the given height
proc wiring::port_label {net y} {
    variable bus_x
    set x [dict get $bus_x $net]
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $net c metal4
    port make
}

# Box of a placed cell
proc wiring::cell_box {inst} {
    select cell $inst
    set b [box values]
    select clear
    return $b
}

# Label a port on a square patch of the given metal, half wide, at one point
proc wiring::point_label {net layer x y {half 0.2}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um \
        [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $net c $layer
    port make
}
