# hipramp bias

set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir wiring.tcl]
source [file join $layout_dir schematic.tcl]

namespace eval bias {
    variable netlist [file join [file dirname $layout_dir] spice bias.spice]
    variable ports {vdda vssa pd vref ib_cmp ib_ramp ib_dac vrs}

    # Bus columns from the left. The power-down nets lie farthest from vrs,
    # which has the quiet reference nets vref and vx beside it.
    variable order {pd pd_b pd_i sn vdda ib_cmp ib_ramp ib_dac vref vrs vx nf2 vfoot nf1 nr vssa
        tail_r da_r db_r pr pg ng}

    # Beta multiplier pair: A is xn1, B the four units of xn2, X a dummy
    variable beta_map XBBABBX
    variable beta_units {A xn1 B xn2}

    # PMOS mirror outputs, gated by pg (P Q C O) and by pr (V R D). P and Q
    # mirror each other, and O faces an inner dummy. xpdac is longer than the
    # unit, so it takes the middle and keeps the row symmetric.
    variable mirror_map XVRCPODXQCRVX
    variable mirror_units {P xp1 Q xp2 C xpcmp O xpot V xpvd R xpramp D xpdac}
    variable mirror_pairs {{P Q} {O X}}
    variable mirror_groups {pg {P Q C O} pr {V R D}}

    # Resistor array, bottom segment first: T upper divider, D lower divider,
    # V the vrs/R string, B the beta multiplier resistor, X a dummy. Each
    # string has an even number of segments, so both of its ends come out on
    # the left, next to the buses.
    variable resistor_map XBTDTVTBDTVVTDBTVTDTBX
    variable strings {T {xrt vref vrs} D {xrd vrs vfoot} V {xrv vx nf2} B {xrb nr nf1}}
    variable divider_ratio 0.32
    # Segments 1.2 um apart: the EXTBlock of each segment must keep 0.31 um
    # from the next, and its SalBlock 0.2 um from the next one's heads
    variable pitch 1.2

    variable devices {}
}

# Read every device of the bias subcircuit: nets, model, w, l and fingers
proc bias::read_netlist {} {
    variable netlist
    variable devices
    set devices [schematic::devices $netlist bias]
}

proc bias::device {name key} {
    variable devices
    return [schematic::field $devices bias $name $key]
}

proc bias::finger_width {name} {
    variable devices
    return [schematic::finger_width $devices bias $name]
}

# Row entry of a whole MOS device: its diffusion nets left to right
proc bias::mos {name diffusions} {
    lassign [device $name nets] drain gate source
    set fingers [device $name fingers]
    if {[llength $diffusions] != $fingers + 1} {
        error "bias: $name has $fingers fingers, not [expr {[llength $diffusions] - 1}]"
    }
    foreach net $diffusions {
        if {$net ne $drain && $net ne $source} {
            error "bias: $net is no diffusion net of $name"
        }
    }
    list $name [device $name model] [finger_width $name] [device $name l] $fingers $diffusions [list $gate]
}

# Row entry of one finger of a MOS device, drawn as a cell of its own
proc bias::unit {inst name diffusions} {
    lassign [device $name nets] drain gate source
    list $inst [device $name model] [finger_width $name] [device $name l] 1 $diffusions [list $gate]
}

# Slot centroids of each letter of a map, in slots from the middle
proc bias::centroids {map} {
    set middle [expr {([string length $map] - 1) / 2.0}]
    set sums {}
    set counts {}
    set i 0
    foreach code [split $map ""] {
        dict incr counts $code
        if {![dict exists $sums $code]} {
            dict set sums $code 0.0
        }
        dict set sums $code [expr {[dict get $sums $code] + $i - $middle}]
        incr i
    }
    set result {}
    dict for {code n} $counts {
        dict set result $code [list $n [expr {[dict get $sums $code] / $n}]]
    }
    return $result
}

# Check a matched row: dummies at both ends, one unit a finger of each
# device, the map a mirror image of itself but for the given pairs of
# letters, and each group of letters centred within one slot
proc bias::check_row {title map units {pairs {}} {groups {}}} {
    if {[string index $map 0] ne "X" || [string index $map end] ne "X"} {
        error "bias: $title lacks a dummy at an end"
    }
    set found [centroids $map]
    dict for {code name} $units {
        set n [expr {[dict exists $found $code] ? [lindex [dict get $found $code] 0] : 0}]
        set fingers [device $name fingers]
        puts [format "bias: %s %s (%s) %d units, centroid %+.2f slots" $title $code $name $n \
            [expr {$n ? [lindex [dict get $found $code] 1] : 0.0}]]
        if {$n != $fingers} {
            error "bias: $title has $n units of $name, which has $fingers fingers"
        }
    }
    dict for {code -} $found {
        if {$code ne "X" && ![dict exists $units $code]} {
            error "bias: $title has unit $code, which no device takes"
        }
    }
    set n [string length $map]
    for {set i 0} {$i < $n} {incr i} {
        set a [string index $map $i]
        set b [string index $map [expr {$n - 1 - $i}]]
        if {$a ne $b && [list $a $b] ni $pairs && [list $b $a] ni $pairs} {
            error "bias: $title $map is no mirror image of itself at slot $i ($a against $b)"
        }
    }
    dict for {group codes} $groups {
        set sum 0.0
        set n 0
        foreach code $codes {
            lassign [dict get $found $code] count offset
            set sum [expr {$sum + $count * $offset}]
            incr n $count
        }
        set offset [expr {$sum / $n}]
        puts [format "bias: %s group %s centroid %+.2f slots" $title $group $offset]
        if {abs($offset) > 1.0 + 1e-9} {
            error "bias: $title group $group lies [format %.2f $offset] slots off the middle"
        }
    }
}

# Devices of a matched row. Units left of the middle have their drain on the
# right, units right of it on the left, so the row is its own mirror image.
proc bias::matched_row {map units dummy_net prefix} {
    set middle [expr {([string length $map] - 1) / 2.0}]
    set taken {}
    set devices {}
    set i 0
    foreach code [split $map ""] {
        if {$code eq "X"} {
            set like [lindex [dict values $units] 0]
            lappend devices [list ${prefix}$i [device $like model] [finger_width $like] [device $like l] 1 \
                [list $dummy_net $dummy_net] [list $dummy_net]]
            incr i
            continue
        }
        set name [dict get $units $code]
        lassign [device $name nets] drain gate source
        set diffusions [expr {$i < $middle ? [list $source $drain] : [list $drain $source]}]
        dict incr taken $code
        set k [dict get $taken $code]
        set inst [expr {[device $name fingers] == 1 ? $name : "${name}_[expr {$k - 1}]"}]
        lappend devices [unit $inst $name $diffusions]
        incr i
    }
    return $devices
}

# Segments of one string from its start net to its end net, in series order
proc bias::chain {prefix start end} {
    variable devices
    set left [dict keys $devices ${prefix}*]
    set chain {}
    set net $start
    while {[llength $left]} {
        set next {}
        foreach name $left {
            lassign [device $name nets] a b
            if {$a eq $net || $b eq $net} {
                set next $name
                set far [expr {$a eq $net ? $b : $a}]
                break
            }
        }
        if {$next eq ""} {
            error "bias: string $prefix breaks at $net"
        }
        if {[device $next model] ne "rppd"} {
            error "bias: $next of string $prefix is no rppd"
        }
        lappend chain [list $next $net $far]
        set left [lsearch -all -inline -not -exact $left $next]
        set net $far
    }
    if {$net ne $end} {
        error "bias: string $prefix ends on $net, not $end"
    }
    return $chain
}

# Check the resistor array: dummies at the ends, one segment a schematic
# segment, the strings' centroids within one pitch of each other, and the
# divider ratio of the drawn lengths
proc bias::check_array {map chains} {
    variable divider_ratio
    if {[string index $map 0] ne "X" || [string index $map end] ne "X"} {
        error "bias: the resistor array lacks a dummy at an end"
    }
    set found [centroids $map]
    set offsets {}
    set length {}
    dict for {code chain} $chains {
        set n [expr {[dict exists $found $code] ? [lindex [dict get $found $code] 0] : 0}]
        if {$n != [llength $chain]} {
            error "bias: the array has $n segments $code, the schematic [llength $chain]"
        }
        set total 0.0
        foreach link $chain {
            set total [expr {$total + [device [lindex $link 0] l]}]
        }
        dict set length $code $total
        set offset [lindex [dict get $found $code] 1]
        lappend offsets $offset
        puts [format "bias: resistor %s %2d segments, %.1f um, centroid %+.2f pitches" $code $n $total $offset]
    }
    dict for {code -} $found {
        if {$code ne "X" && ![dict exists $chains $code]} {
            error "bias: the array has segment $code, which no string takes"
        }
    }
    set spread [expr {[tcl::mathfunc::max {*}$offsets] - [tcl::mathfunc::min {*}$offsets]}]
    if {$spread > 1.0 + 1e-9} {
        error "bias: the strings' centroids lie [format %.2f $spread] pitches apart"
    }
    set ratio [expr {[dict get $length D] / ([dict get $length T] + [dict get $length D])}]
    puts [format "bias: divider ratio %.5f" $ratio]
    if {abs($ratio / $divider_ratio - 1.0) > 0.002} {
        error "bias: the drawn divider ratio $ratio is off $divider_ratio"
    }
}

# Place one rppd segment lying along x, centred on (x, y); return its head points, left first
proc bias::segment {inst width length x y} {
    wiring::device $inst rppd 0 0 [list w $width l $length bar 0 guard 0]
    select cell $inst
    clockwise 90
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    move to [wiring::snap [expr {$x - ($x2 - $x1) / 2.0}]]um [wiring::snap [expr {$y - ($y2 - $y1) / 2.0}]]um
    select clear
    set heads [list [wiring::label_point $inst/R1] [wiring::label_point $inst/R2]]
    return [lsort -real -index 0 $heads]
}

# Pack intervals {net low high} onto tracks, the lowest free track first, so
# that two on one track keep a gap; return a dict of net and track, and the
# number of tracks
proc bias::pack {intervals gap} {
    set ends {}
    set result {}
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval net low high
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] > $low - $gap} {
            incr k
        }
        if {$k == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $k $high
        }
        dict set result $net $k
    }
    return [list $result [llength $ends]]
}

# Metal2 stub along y from a head to x, with its Via2 there
proc bias::stub {hx hy x} {
    wiring::rect metal2 [expr {min($hx, $x) - 0.15}] [expr {$hy - 0.1}] [expr {max($hx, $x) + 0.15}] [expr {$hy + 0.1}]
    wiring::via via2 $x $hy
}

# Resistor array with its lower edge at y0: segments along x, one a slot,
# joined on tracks left and right of it; return its box
proc bias::resistors {y0} {
    variable resistor_map
    variable strings
    variable pitch

    # Series order of each string, and the nets of each slot's heads. The
    # string's segments take its slots from the bottom up, joined on the
    # right, then the left, and so on.
    set chains {}
    dict for {code string} $strings {
        lassign $string prefix start end
        dict set chains $code [chain $prefix $start $end]
    }
    check_array $resistor_map $chains
    set slots {}
    set taken {}
    set longest 0.0
    foreach code [split $resistor_map ""] {
        if {$code eq "X"} {
            lappend slots [list X {} vssa vssa]
        } else {
            dict incr taken $code
            set k [dict get $taken $code]
            lassign [lindex [dict get $chains $code] [expr {$k - 1}]] name a b
            set heads [expr {$k % 2 ? [list $a $b] : [list $b $a]}]
            lappend slots [concat $code $name $heads]
            set longest [expr {max($longest, [device $name l])}]
            set width [device $name w]
        }
    }

    # Join each inner node on its own side; a net with a bus leaves on the left
    set joins {left {} right {}}
    set spans {}
    set i 0
    foreach slot $slots {
        lassign $slot code name left right
        foreach side {left right} net [list $left $right] {
            if {$code eq "X" || [dict exists $wiring::bus_x $net]} {
                if {$side eq "right" && $code ne "X"} {
                    error "bias: $name has $net on the right, away from its bus"
                }
                continue
            }
            dict lappend spans [list $side $net] $i
        }
        incr i
    }
    dict for {key rows} $spans {
        lassign $key side net
        if {[llength $rows] != 2} {
            error "bias: node $net has [llength $rows] heads on the $side"
        }
        dict lappend joins $side [list $net {*}$rows]
    }
    lassign [pack [dict get $joins left] 1] left_tracks left_count
    lassign [pack [dict get $joins right] 1] right_tracks right_count
    puts "bias: resistor joins on $left_count tracks left and $right_count right"

    # Segments, centred on one line so that every string has its centroid
    # there; the generator adds a head of 0.43 um at each end
    set body [expr {$longest + 0.86}]
    set centre [expr {$wiring::row_x + 0.6 + ($left_count - 1) * $wiring::track_pitch + 0.6 + $body / 2.0}]
    set heads {}
    set i 0
    foreach slot $slots {
        lassign $slot code name left right
        set y [expr {$y0 + 0.5 + $i * $pitch}]
        if {$code eq "X"} {
            set points [segment xrx$i $width $longest $centre $y]
        } else {
            set points [segment $name [device $name w] [device $name l] $centre $y]
        }
        lappend heads $points
        incr i
    }
    set left_x [expr {$centre - $body / 2.0 - 0.6}]
    set right_x [expr {$centre + $body / 2.0 + 0.6}]
    puts "bias: resistor array placed"

    # Stubs: inner nodes to their tracks, nets with a bus straight to it
    foreach slot $slots points $heads {
        lassign $slot code name left right
        lassign $points pl pr
        lassign $pl lx ly
        lassign $pr rx ry
        if {$code eq "X"} {
            # Tie a dummy's heads together over its body, then to vssa
            wiring::rect metal2 [expr {$lx - 0.1}] [expr {$ly - 0.1}] [expr {$rx + 0.1}] [expr {$ly + 0.1}]
        }
        foreach side {left right} net [list $left $right] p [list $pl $pr] {
            lassign $p hx hy
            if {$side eq "right" && $code eq "X"} {
                continue
            }
            if {[dict exists $wiring::bus_x $net]} {
                set bx [wiring::bus_x $net]
                wiring::rect metal2 [expr {$bx - 0.15}] [expr {$hy - 0.1}] [expr {$hx + 0.15}] [expr {$hy + 0.1}]
                wiring::climb $bx $hy 2 4
                wiring::bus_reach $net $hy
            } elseif {$side eq "left"} {
                stub $hx $hy [expr {$left_x - [dict get $left_tracks $net] * $wiring::track_pitch}]
            } else {
                stub $hx $hy [expr {$right_x + [dict get $right_tracks $net] * $wiring::track_pitch}]
            }
        }
    }

    # Tracks on Metal3 between the two heads of each inner node
    foreach side {left right} tracks [list $left_tracks $right_tracks] x0 [list $left_x $right_x] sign {-1 1} {
        foreach join [dict get $joins $side] {
            lassign $join net low high
            set x [expr {$x0 + $sign * [dict get $tracks $net] * $wiring::track_pitch}]
            set y1 [expr {$y0 + 0.5 + $low * $pitch}]
            set y2 [expr {$y0 + 0.5 + $high * $pitch}]
            wiring::rect metal3 [expr {$x - 0.1}] [expr {$y1 - 0.15}] [expr {$x + 0.1}] [expr {$y2 + 0.15}]
        }
    }
    puts "bias: resistor array wired"
    set right [expr {$right_x + max(0, $right_count - 1) * $wiring::track_pitch + 0.3}]
    set top [expr {$y0 + 0.5 + ([string length $resistor_map] - 1) * $pitch + 0.5}]
    return [list [expr {$left_x - ($left_count - 1) * $wiring::track_pitch}] $y0 $right $top]
}

# MIM capacitor of the schematic with its lower-left corner at (x, y): top
# plate to its bus on TopMetal1, bottom plate to its bus on Metal5 near its
# lower edge; return its box. The generator's cell is 1.2 um wider than w.
proc bias::capacitor {name x y} {
    lassign [device $name nets] top bottom
    set b [wiring::device $name cap_cmim $x $y [list w [device $name w] l [device $name l]]]
    lassign [wiring::label_point $name/C1] cx cy
    wiring::mim_strap $top $cx $cy
    set lane [expr {[lindex $b 1] + 1.0}]
    set bx [wiring::bus_x $bottom]
    wiring::rect metal5 [expr {$bx - 0.3}] [expr {$lane - 0.2}] [expr {[lindex $b 0] + 0.5}] [expr {$lane + 0.2}]
    wiring::via via4 $bx $lane
    wiring::bus_reach $bottom $lane
    return $b
}

proc bias::draw {} {
    variable ports
    variable order
    variable beta_map
    variable beta_units
    variable mirror_map
    variable mirror_units
    variable mirror_pairs
    variable mirror_groups

    read_netlist
    file delete -force bias.mag
    load bias -silent
    units microns
    box values 0 0 0 0

    # Check the matched rows before anything is drawn
    check_row "beta pair" $beta_map $beta_units
    check_row "mirror row" $mirror_map $mirror_units $mirror_pairs $mirror_groups

    # Bus columns from the left, then the array and the rows right of them
    set columns [wiring::columns 0.5 $order]
    set last [tcl::mathfunc::max {*}[dict values $columns]]
    wiring::begin [expr {$last + 1.0}] 0 $columns

    # Resistor array at the bottom
    set array [resistors 0.5]
    wiring::skip [expr {[lindex $array 3] + 0.5}]

    # NMOS row: beta multiplier pair, start-up and clamps, then the current
    # loop's mirror and follower, the footers and the power-down inverters
    wiring::row n [concat \
            [matched_row $beta_map $beta_units vssa xdn] \
            [list [mos xsd {sn vssa}] \
                [mos xss {pg ng}] \
                [mos xcng {ng vssa}] \
                [mos xcsn {sn vssa}] \
                [mos xfb {nf1 vssa}] \
                [mos xnia {da_r vssa}] \
                [mos xnib {vssa db_r}] \
                [mos xnvi {vx pr vx}] \
                [mos xcdb {db_r vssa}] \
                [mos xfv {nf2 vssa}] \
                [mos xnf {vfoot vssa}] \
                [mos xipd_n {pd_b vssa}] \
                [mos xipi_n {pd_i vssa}]]] \
        0.3 {order {nr pg ng vssa sn nf1 da_r db_r vx pr nf2 vfoot pd_b pd_i} up {ng vssa sn da_r db_r}}
    puts "bias: NMOS row placed"

    # PMOS mirror outputs
    wiring::row p [matched_row $mirror_map $mirror_units vdda xdp] 0.3 \
        {order {vdda pg ng pr ib_cmp ib_ramp ib_dac tail_r} up {pg pr vdda}}
    puts "bias: mirror outputs placed"

    # Loop pair with vrs and vx on the gate tracks nearest it, then the
    # clamps, the power-down inverters and the start-up pull-up
    wiring::row p [list \
            [mos xpia {da_r tail_r}] \
            [mos xpib {tail_r db_r}] \
            [mos xcpg {pg vdda}] \
            [mos xcpr {pr vdda}] \
            [mos xipd_p {pd_b vdda}] \
            [mos xipi_p {pd_i vdda}] \
            [mos xsu {sn vdda}]] \
        0.6 {order {da_r tail_r db_r vdda pg pr sn pd_b pd_i} up {vrs vx pd_i pd_b pd}}

    # Shorten the gate contact of the narrow pull-up, because the generator's
    # full-length one comes within 0.18 um of its diffusion contacts
    magic::gencell sg13g2::sg13_lv_pmos xsu w [finger_width xsu] l [device xsu l] nf 1 \
        topc 1 botc 0 guard 0 viagate 0 polycov 20
    puts "bias: loop pair and power-down devices placed"
    set top [expr {[wiring::cursor] + 1.0}]

    # Capacitors: the vrs hold capacitor over the rows, the loop capacitor over the array
    set x0 [expr {$wiring::row_x + 0.5}]
    set hold [capacitor xcrs $x0 [expr {[lindex $array 3] + 2.0}]]
    if {[lindex $hold 3] > $top} {
        error "bias: the hold capacitor reaches above the rows"
    }
    set side [expr {[device xccr w] + 1.2}]
    capacitor xccr [expr {[lindex $array 2] - $side - 0.3}] [expr {[lindex $array 1] + 2.0}]
    puts "bias: capacitors placed"

    # Wires, buses and port labels on the top edge
    wiring::finish
    wiring::buses $top $ports
    foreach net $ports {
        wiring::port_label $net [expr {$top - 0.2}]
    }
    select top cell
    puts "bias: cell [box values] um"
    writeall force
    gds write bias.gds
    puts "bias: bias.gds written"
}

bias::draw
quit -noprompt
