# hipramp integrator op-amp

set layout_dir [file dirname [file normalize [info script]]]
if {![namespace exists wiring]} {
    source [file join $layout_dir wiring.tcl]
}
if {![namespace exists schematic]} {
    source [file join $layout_dir schematic.tcl]
}

namespace eval opamp {
    variable netlist [file join [file dirname $layout_dir] spice opamp.spice]
    variable ports {vdda vssa pd ib inp inn out}

    # Bus columns, left to right, "" for a blank column. Keep a quiet net or a
    # blank between any two of the nets that carry the loop's signal (inn,
    # out, tail, f_a, f_b, m_a, out1), because coupling between them costs the
    # loop phase margin, and load on out1 and out costs it too.
    variable order {vdda inp ib inn pd "" out "" pbias tail pd_b vcas pd_i f_a vssa f_b vsink m_a vsw "" out1}

    variable devices {}
    variable port_points {}
    variable drawn 0
}

# Read every device of the op-amp subcircuit with its nets and sizes in um
proc opamp::read_netlist {} {
    variable netlist
    variable devices
    set devices [schematic::devices $netlist opamp]
    return $devices
}

proc opamp::device {name key} {
    variable devices
    return [schematic::field $devices opamp $name $key]
}

proc opamp::finger_width {name} {
    variable devices
    return [schematic::finger_width $devices opamp $name]
}

# Row entry of one MOS device: diffusion nets left to right, and gate nets
proc opamp::mos {name diffusions {gate {}}} {
    lassign [device $name nets] drain gate_net source bulk
    if {$gate eq ""} {
        set gate $gate_net
    }
    set fingers [device $name fingers]
    if {[llength $diffusions] != $fingers + 1} {
        error "opamp: $name has $fingers fingers, not [expr {[llength $diffusions] - 1}]"
    }
    list $name [device $name model] [finger_width $name] [device $name l] $fingers $diffusions [list $gate]
}

# Alternating diffusions of a multi-finger device, drain first
proc opamp::fingers {name} {
    lassign [device $name nets] drain gate source
    set nets {}
    for {set i 0} {$i <= [device $name fingers]} {incr i} {
        lappend nets [expr {$i % 2 ? $source : $drain}]
    }
    return $nets
}

# Two stacked NMOS of one inverter as one series device of two fingers
proc opamp::stack {name lower} {
    lassign [device $name nets] drain gate middle
    lassign [device $lower nets] - lower_gate source
    if {[device $name w] != [device $lower w] || [device $name l] != [device $lower l]
            || $gate ne $lower_gate} {
        error "opamp: $name and $lower differ, so they cannot share a stack"
    }
    list $name [device $name model] [device $name w] [device $name l] 2 [list $drain $middle $source] [list $gate]
}

# Dummy finger of a device, every terminal on one net
proc opamp::dummy {name like net} {
    list $name [device $like model] [finger_width $like] [device $like l] 1 [list $net $net] [list $net]
}

# Tie strip as wiring::tie_strip, with a well tie on any net
proc opamp::tie_strip {kind net x1 x2 y} {
    if {$kind eq "n"} {
        set contact psc
        set diffusion psd
    } else {
        set contact nsc
        set diffusion nsd
    }
    wiring::rect $diffusion $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    wiring::rect $contact [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    set bx [wiring::bus_x $net]
    wiring::rect metal1 [expr {$bx - 0.2}] [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    wiring::via_stack $bx $y
    wiring::bus_reach $net $y
}

# Track order of a group: the listed nets first, "" for a blank track, then the rest
proc opamp::track_order {nets listed} {
    set result {}
    foreach net $listed {
        if {$net eq "" || $net in $nets} {
            lappend result $net
        }
    }
    foreach net $nets {
        if {$net ni $result} {
            lappend result $net
        }
    }
    return $result
}

# One row as wiring::row, with the substrate or well tied to the given net.
# The input pair's well sits on its own source node, tail, not on vdda.
# Tracks lists the order of the tracks below (down) and above (up) the row,
# nearest first.
proc opamp::row {kind tie devices {tracks {}} {gap 0.6}} {
    namespace upvar ::wiring cursor cursor row_x row_x row_count row_count track_pitch track_pitch

    # Count the tracks below the row
    lassign [wiring::device_nets $devices] down_nets up_nets
    set listed [dict create down {} up {}]
    dict for {side nets} $tracks {
        dict set listed $side $nets
    }
    set down_nets [track_order [wiring::unique $down_nets] [dict get $listed down]]
    set up_nets [track_order [wiring::unique $up_nets] [dict get $listed up]]
    set y [wiring::snap [expr {$cursor + 0.4 + 1.4 + ([llength $down_nets] - 1) * $track_pitch}]]

    # Place the devices
    set x $row_x
    set top $y
    set terminals {}
    foreach d $devices {
        lassign $d inst generator w l nf diffusion_nets gate_nets
        set b [wiring::device $inst $generator $x $y [list w $w l $l nf $nf topc 1 botc 0 guard 0 viagate 0]]
        set x [expr {[lindex $b 2] + $gap}]
        set top [expr {max($top, [lindex $b 3])}]
        lassign [wiring::mos_points $inst $nf] diffusions gates
        if {[llength $diffusion_nets] != [llength $diffusions]} {
            error "$inst: [llength $diffusions] diffusions, [llength $diffusion_nets] nets"
        }
        foreach p $diffusions net $diffusion_nets {
            lassign $p px py
            if {$w < 0.5} {
                # Widen the contact's Metal1 of a narrow device to its minimum area
                wiring::rect metal1 [expr {$px - 0.1}] [expr {$py - 0.45}] [expr {$px + 0.1}] [expr {$py + 0.1}]
            }
            lappend terminals [list down $net $px $py]
        }
        if {[llength $gate_nets] == 1} {
            set gate_nets [lrepeat $nf [lindex $gate_nets 0]]
        }

        # Lift each gate on Metal1 to its own Via1, clear of the diffusion vias
        foreach p $gates net $gate_nets {
            lassign $p px py
            wiring::rect metal1 [expr {$px - 0.13}] [expr {$py - 0.05}] [expr {$px + 0.13}] [expr {$py + 0.7}]
            wiring::via via1 $px [expr {$py + 0.55}]
            lappend terminals [list up $net $px [expr {$py + 0.55}]]
        }
    }
    set right [expr {$x - $gap}]

    # Open the track groups and record the stubs
    set name row$row_count
    wiring::group $name.down [expr {$y - 1.4}] down $down_nets
    wiring::group $name.up [expr {$top + 0.9}] up $up_nets
    foreach t $terminals {
        lassign $t direction net px py
        wiring::terminal $name.$direction $net $px $py
    }

    # Tie the substrate or the well beside the row
    tie_strip $kind $tie [expr {$row_x - 0.3}] [expr {$right + 0.3}] [expr {$y - 0.75}]
    if {$kind eq "p"} {
        wiring::rect nwell [expr {$row_x - 0.6}] [expr {$y - 1.15}] [expr {$right + 0.6}] $top
    }

    set cursor [wiring::snap [expr {$top + 0.9 + ([llength $up_nets] - 1) * $track_pitch + 0.4}]]
    incr row_count
    return [list $row_x $y $right $top]
}

proc opamp::draw {} {
    variable ports
    variable order
    variable port_points
    variable drawn

    read_netlist
    set parent [cellname list self]
    file delete -force opamp.mag
    load opamp -silent
    units microns
    box values 0 0 0 0

    # Give each bus its column, skipping the blanks
    set bus_x {}
    dict for {net x} [wiring::columns 0.5 [lmap net $order {expr {$net eq "" ? "-" : $net}}]] {
        if {$net ne "-"} {
            dict set bus_x $net $x
        }
    }
    wiring::begin [expr {[dict get $bus_x [lindex $order end]] + 1.0}] 0 $bus_x

    # Bias mirror folded over two rows, the power-down inverters next to the
    # PMOS row that they drive
    row n vssa [list \
            [mos xnb0 [fingers xnb0]]]
    set bias [row n vssa [list \
            [mos xnb1 [fingers xnb1]] \
            [mos xfb1 {nb1 vssa}] \
            [mos xcb {ib vssa}] \
            [stack xipd_n xipd_ns] \
            [stack xipi_n xipi_ns]]]
    set bias_top [expr {[lindex $bias 1] - 1.4}]
    puts "opamp: bias NMOS placed"

    # Supply header, PMOS sources and power-down PMOS, right above xnb1, which feeds pbias
    set sources [row p vdda [list \
            [mos xhdr [fingers xhdr]] \
            [mos xpb0 {pbias vsw}] \
            [mos xpt [fingers xpt]] \
            [mos xpc {vcas vsw}] \
            [mos xcp {pbias vdda}] \
            [mos xipd_p {pd_b vdda}] \
            [mos xipi_p {pd_i vdda}]] \
            {down {tail vdda vcas vsw "" pbias} up {pbias "" pd_i "" pd_b}}]
    set static_top [wiring::cursor]
    puts "opamp: PMOS sources placed"

    # PMOS mirror, second-stage driver and their clamps to vsw. The two mirror
    # halves stand side by side, and m_a and out1 keep a blank track apart.
    set mirror [row p vdda [list \
            [mos xcm {m_a vsw}] \
            [mos xpla {m_a vsw}] \
            [mos xplb {vsw out1}] \
            [mos xcc1 {out1 vsw}] \
            [mos xpo [fingers xpo]]] \
            {down {m_a vsw "" out1 "" out} up {m_a "" out1 "" pd_b}}]
    set mirror_top [wiring::cursor]
    puts "opamp: mirror and driver placed"

    # Folding sinks side by side between their bias stack and the cascode bias
    # diode, with vssa between the two fold nodes
    row n vssa [list \
            [mos xnsd {vsink vssa}] \
            [mos xnsa [fingers xnsa]] \
            [mos xnsb [fingers xnsb]] \
            [mos xncd {vsink vcas}]] \
            {down {f_a vssa f_b "" vsink vcas} up {vsink "" vcas}}
    puts "opamp: folding sinks placed"

    # Cascodes, second-stage sink and clamps. Each cascode has its drain on
    # both outer diffusions and its fold node in the middle.
    row n vssa [list \
            [mos xnca [fingers xnca]] \
            [mos xncb [fingers xncb]] \
            [mos xcco {out vssa}] \
            [mos xno [fingers xno]] \
            [mos xct {tail vssa}]] \
            {down {f_a m_a "" vssa "" out1 f_b "" out "" tail} up {vcas "" ib "" pd_i}}
    puts "opamp: cascodes and output sink placed"

    # Input pair A B B A between dummies, in its own well on tail, above the
    # cascodes so that f_a and f_b join the two rows on short tracks. Each A
    # drain faces a tail source and the two B drains face each other, so f_a
    # never runs beside f_b.
    row p tail [list \
            [dummy xdl xpa1 tail] \
            [mos xpa1 {tail f_a}] \
            [mos xpb1 {tail f_b}] \
            [mos xpb2 {f_b tail}] \
            [mos xpa2 {f_a tail}] \
            [dummy xdr xpa1 tail]] \
            {down {f_b "" "" tail "" "" f_a}}
    puts "opamp: input pair placed"

    # Miller capacitor over the bias rows, whose nets stay static, with its
    # bottom plate to out on Metal5 below it
    set side [device xcc w]
    set b [wiring::device xcc cap_cmim [expr {$wiring::row_x + 0.5}] 1.0 [list w $side l [device xcc l]]]
    if {[lindex $b 3] > $static_top - 0.5} {
        error "opamp: the Miller capacitor reaches the mirror row"
    }
    lassign [wiring::label_point xcc/C1] cx cy
    lassign [wiring::label_point xcc/C2] bx by
    set out_x [wiring::bus_x out]
    set lane [expr {[lindex $b 1] - 1.2}]
    wiring::rect metal5 [expr {$bx - 0.2}] [expr {$lane - 0.2}] [expr {$bx + 1.2}] $by
    wiring::rect metal5 [expr {$out_x - 0.3}] [expr {$lane - 0.2}] [expr {$bx + 1.2}] [expr {$lane + 0.2}]
    wiring::via via4 $out_x $lane
    wiring::bus_reach out $lane
    puts "opamp: Miller capacitor placed"

    # Nulling resistor: two rppd segments right of the bias, source and mirror
    # rows, joined at their feet, with their heads above the capacitor
    set half [device xrz1 l]
    set x1 [expr {max([lindex $bias 2], [lindex $sources 2], [lindex $mirror 2]) + 1.5}]
    set y0 [expr {max($bias_top + 1.0, [lindex $b 3] + 2.0 - $half)}]
    set first [wiring::device xrz1 rppd $x1 $y0 [list w [device xrz1 w] l $half bar 0 guard 0]]
    set second [wiring::device xrz2 rppd [expr {[lindex $first 2] + 1.0}] $y0 [list w [device xrz2 w] l [device xrz2 l] bar 0 guard 0]]
    if {[lindex $second 3] > $mirror_top - 0.5} {
        error "opamp: the nulling resistor reaches the sink row"
    }
    lassign [wiring::label_point xrz1/R2] ax ay
    lassign [wiring::label_point xrz2/R2] fx fy
    wiring::rect metal2 $ax [expr {$ay - 0.15}] $fx [expr {$ay + 0.15}]

    # Take the out1 head to its bus on Metal5, above the capacitor
    lassign [wiring::label_point xrz1/R1] hx hy
    wiring::climb $hx $hy 2 5
    set out1_x [wiring::bus_x out1]
    wiring::rect metal5 [expr {$out1_x - 0.3}] [expr {$hy - 0.2}] [expr {$hx + 0.2}] [expr {$hy + 0.2}]
    wiring::via via4 $out1_x $hy
    wiring::bus_reach out1 $hy

    # Take the cz head up to TopMetal1 and across to the top plate
    lassign [wiring::label_point xrz2/R1] zx zy
    wiring::climb $zx $zy 2 5
    wiring::rect metal5 [expr {$zx - 0.4}] [expr {$zy - 0.4}] [expr {$zx + 0.4}] [expr {$zy + 0.4}]
    wiring::rect via5 [expr {$zx - 0.31}] [expr {$zy - 0.31}] [expr {$zx + 0.31}] [expr {$zy + 0.31}]
    wiring::rect metal6 [expr {$cx - 0.85}] [expr {$zy - 0.85}] [expr {$zx + 0.85}] [expr {$zy + 0.85}]
    wiring::rect metal6 [expr {$cx - 0.85}] $cy [expr {$cx + 0.85}] [expr {$zy + 0.85}]
    puts "opamp: nulling resistor placed"
    set top [expr {[wiring::cursor] + 1.0}]

    # Wires, buses and port labels on the top edge
    wiring::finish
    wiring::buses $top $ports
    set port_points {}
    foreach net $ports {
        wiring::port_label $net [expr {$top - 0.2}]
        dict set port_points $net [list [wiring::bus_x $net] [expr {$top - 0.2}] metal4]
    }
    select top cell
    variable bbox [box values]
    puts "opamp: cell $bbox um"
    save opamp
    set drawn 1
    if {$parent ni {"" opamp "(UNNAMED)"}} {
        load $parent
    }
}

# Place the op-amp as xop with its lower-left corner at (x, y) um; return its port points
proc place_opamp {x y} {
    if {!$opamp::drawn} {
        opamp::draw
    }
    box values ${x}um ${y}um ${x}um ${y}um
    getcell opamp
    select cell opamp_0
    identify xop
    move to ${x}um ${y}um
    select clear

    # Offset the port points by the cell's own lower-left corner
    lassign $opamp::bbox x1 y1
    set result {}
    dict for {net point} $opamp::port_points {
        lassign $point px py layer
        dict set result $net [list [expr {$x + $px - $x1}] [expr {$y + $py - $y1}] $layer]
    }
    return $result
}
