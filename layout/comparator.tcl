# hipramp comparator

set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir wiring.tcl]
source [file join $layout_dir schematic.tcl]

namespace eval comparator {
    variable netlist [file join [file dirname $layout_dir] spice comparator.spice]
    variable ports {vdda vssa pd clk clr ib inp inn out}
    variable west {inp inn}
    variable east {clk clr out}

    # Bus columns left of the rows, for the supplies and the bias input
    variable columns {vssa vdda ib}

    # Rows, bottom first: name, kind, track order and entries. Each entry is
    # one kit cell, as its instance, the net of its leftmost diffusion and its
    # fingers from left to right. A finger name*N stands for N fingers of one
    # device, and ~name for a dummy of that device's finger with every
    # terminal on the leftmost net. The other diffusions follow from the
    # netlist. The output latch and the clock gate sit at the east end of the
    # latch rows, away from the input pair and next to their own ports, the
    # output latch first, so x_set and x_keep stay short.
    #
    # A spaced list gives the first tracks of a group, each net in the order
    # that the row gives it and each +net a shield track of that supply. Each
    # matched pair runs on two neighbouring tracks between two shields, so
    # both nets have a shield on one side and each other on the other, and
    # the stubs of any later net cross both or neither.
    variable rows {
        bias n {up {ib}} {
            {xmb ib xmb}
            {xmt foot xmt*10}
            {xmf foot xmf}
            {xmbc ib xmbc}
        }
        pair n {order {pre_n pre_p vssa tail} up {inp vssa inn} spaced {down {+vssa pre_n pre_p vssa}}} {
            {xdl vssa ~xm1}
            {xm tail {xm1*2 xm2*4 xm1*2}}
            {xdr vssa ~xm1}
        }
        load p {order {pre_n pre_p vdda} up {pre_p pre_n} spaced {down {+vdda pre_n pre_p vdda} up {+vdda pre_p pre_n +vdda}}} {
            {xmx1 pre_n xmx1}
            {xmd1 vdda xmd1}
            {xmd2 pre_p xmd2}
            {xmx2 vdda xmx2}
        }
        latch n {
            order {dp dn x_set x_keep vssa ls ls_mid pd_n pd_on clr_n out q_n dummy clk_off clk_on}
            up {x_set x_keep pre_n pre_p clk_on pd_n pd clr_n clr clk_off clk q_n out}
            spaced {down {+vssa dp dn +vssa x_set x_keep vssa} up {+vssa x_set x_keep +vssa pre_n pre_p +vssa}}
        } {
            {xl_tl vssa {xl_tb xl_ta}}
            {xl_3 x_set xl_3}
            {xl_12 dp {xl_1 xl_2}}
            {xl_4 dn xl_4}
            {xl_tr ls {xl_ta xl_tb}}
            {xs1_n out {xs1_na xs1_nb xdm_n}}
            {xs2_n q_n {xs2_na xs2_nc xs2_nb}}
            {xcb_n clk_on xcb_n}
            {xcg_n clk_off {xcg_na xcg_nb xcg_nc}}
            {xpd_n pd_n {xpdi_n xpdb_n}}
            {xcl_n clr_n xcli_n}
        }
        precharge p {
            order {x_set x_keep dp dn vdda pd_n pd_on clr_n out q_n dummy clk_on clk_off}
            up {x_set x_keep clk_on pd_n pd clr_n clr clk_off clk q_n out vdda}
            spaced {down {+vdda x_set x_keep +vdda dp dn vdda} up {+vdda x_set x_keep +vdda}}
        } {
            {xdl_p vdda ~xl_9}
            {xl_79 dp {xl_9 xl_7}}
            {xl_56 x_set {xl_5 xl_6}}
            {xl_810 x_keep {xl_8 xl_10}}
            {xdr_p vdda ~xl_9}
            {xs1_p vdda {xs1_pa xs1_pb xdm_p}}
            {xs2_p q_n {xs2_pb xs2_pa xs2_pc}}
            {xcb_p clk_on xcb_p}
            {xcg_p vdda {xcg_pa xcg_pb xcg_pc}}
            {xpd_p pd_n {xpdi_p xpdb_p}}
            {xcl_p clr_n xcli_p}
        }
    }

    # Matched groups: consecutive entries of one row, centred on one common
    # axis, the devices that mirror each other about it, and the devices that
    # share a centroid. The latch tail is split between the two ends of its
    # group and the precharge group ends in dummies, so dp, dn, x_set and
    # x_keep see the same neighbours.
    variable matched {
        pair {entries {xdl xm xdr} mirror {xm1 xm1 xm2 xm2} centroid {xm1 xm2}}
        load {entries {xmx1 xmd1 xmd2 xmx2} mirror {xmd1 xmd2 xmx1 xmx2}}
        latch {entries {xl_tl xl_3 xl_12 xl_4 xl_tr} mirror {xl_1 xl_2 xl_3 xl_4 xl_ta xl_ta xl_tb xl_tb}}
        precharge {entries {xdl_p xl_79 xl_56 xl_810 xdr_p} mirror {xl_5 xl_6 xl_7 xl_8 xl_9 xl_10}}
    }

    # Tracks of matched nets that run over one span about the axis in every
    # group of these rows, a pair or a net that mirrors itself. The stubs of
    # a pair all run as far as the farther of its two tracks.
    variable mirrored_tracks {
        pair {{pre_n pre_p}}
        load {{pre_n pre_p}}
        latch {{x_set x_keep} {dp dn} {pre_n pre_p} ls}
        precharge {{x_set x_keep} {dp dn}}
    }

    # Cells of the output latch whose x_set and x_keep gate stubs are shielded
    # from the cells beside them
    variable flanked {latch xs1_n precharge xs1_p}

    # Buses of the matched nets over the rows, in mirrored pairs about the
    # axis, as offsets from it in um
    variable axis_buses {tail 0 pre_n -0.9 pre_p 0.9 dp -1.5 dn 1.5 x_set -2.1 x_keep 2.1}

    # Metal4 shields on a supply beside the x_set and x_keep buses, as offsets
    # from the axis, so that no logic bus runs beside either
    variable bus_shields {vssa {-2.7 2.7}}

    # Buses of the logic nets, one pitch apart from this offset rightwards,
    # in the order of the mean place of their terminals. Keep pd and pd_n
    # here, away from the matched buses. Although both are static, pd is
    # driven from its port and pd_n by a weak inverter that the clock kicks,
    # so the same coupling to them would not act alike on the two sides.
    variable logic_buses {clk_on clk_off clk clr clr_n pd pd_n pd_on out q_n dummy}
    variable logic_offset 3.3

    variable gap 0.6
    variable shield_tracks {}
    variable devices {}
    variable cell_fingers {}
    variable widths {}
}

# Read every device of the subcircuit with its nets, model, fingers and sizes in um
proc comparator::read_netlist {} {
    variable netlist
    variable devices
    set devices [schematic::devices $netlist comparator]
    dict for {name device} $devices {
        if {![string match -nocase x* $name] || ![string match sg13_lv_?mos [dict get $device model]]} {
            error "comparator: $name is not a kit MOS device, which the layout cannot draw"
        }
    }
    puts "comparator: [dict size $devices] devices read from [file tail $netlist]"
}

proc comparator::device {name key} {
    variable devices
    return [schematic::field $devices comparator $name $key]
}

proc comparator::finger_width {name} {
    variable devices
    return [schematic::finger_width $devices comparator $name]
}

# Fingers of an entry, with name*N written out
proc comparator::expand {fingers} {
    set result {}
    foreach finger $fingers {
        if {[regexp {^(.*)\*([0-9]+)$} $finger -> name count]} {
            lappend result {*}[lrepeat $count $name]
        } else {
            lappend result $finger
        }
    }
    return $result
}

# Row device of one entry: diffusions chained from the leftmost net along the
# fingers, one gate net a finger, and one finger size for the whole cell
proc comparator::row_device {kind entry} {
    lassign $entry inst first fingers
    set diffusions [list $first]
    set gates {}
    set size {}
    foreach finger [expand $fingers] {
        if {[string index $finger 0] eq "~"} {
            set like [string range $finger 1 end]
            set terminals [list $first $first $first [lindex [device $like nets] 3]]
        } else {
            set like $finger
            set terminals [device $finger nets]
        }
        lassign $terminals drain gate source bulk

        # Keep each row to one kind of device on its own bulk
        set model [device $like model]
        if {$model ne "sg13_lv_${kind}mos" || $bulk ne [expr {$kind eq "n" ? "vssa" : "vdda"}]} {
            error "comparator: $inst holds $finger, a $model on $bulk, in a $kind row"
        }
        set this [list $model [finger_width $like] [device $like l]]
        if {$size eq ""} {
            set size $this
        } elseif {$size ne $this} {
            error "comparator: $inst mixes fingers of [lrange $size 1 2] and [lrange $this 1 2] um"
        }

        # Step to the finger's other diffusion
        set left [lindex $diffusions end]
        if {$left eq $drain} {
            lappend diffusions $source
        } elseif {$left eq $source} {
            lappend diffusions $drain
        } else {
            error "comparator: $inst has $left left of $finger, which joins $drain and $source"
        }
        lappend gates $gate
    }
    lassign $size model w l
    return [list $inst $model $w $l [llength $gates] $diffusions $gates]
}

# Row devices of every row, with every schematic finger drawn exactly once
proc comparator::row_devices {} {
    variable rows
    variable devices
    variable cell_fingers
    set result {}
    set count {}
    foreach {row kind tracks entries} $rows {
        set list {}
        foreach entry $entries {
            lappend list [row_device $kind $entry]
            dict set cell_fingers [lindex $entry 0] [expand [lindex $entry 2]]
            foreach finger [expand [lindex $entry 2]] {
                if {[string index $finger 0] ne "~"} {
                    dict incr count $finger
                }
            }
        }
        dict set result $row $list
    }
    dict for {name device} $devices {
        set drawn [expr {[dict exists $count $name] ? [dict get $count $name] : 0}]
        if {$drawn != [dict get $device fingers]} {
            error "comparator: $name has [dict get $device fingers] fingers in the netlist, $drawn in the rows"
        }
    }
    puts "comparator: every device drawn with its own finger count"
    return $result
}

# Entry list of a matched group and the row that holds it
proc comparator::group_place {group row_list} {
    variable matched
    set entries [dict get $matched $group entries]
    dict for {row list} $row_list {
        set names [lmap d $list {lindex $d 0}]
        set k [lsearch -exact $names [lindex $entries 0]]
        if {$k >= 0 && [lrange $names $k [expr {$k + [llength $entries] - 1}]] eq $entries} {
            return [list $row $k [lrange $list $k [expr {$k + [llength $entries] - 1}]]]
        }
    }
    error "comparator: group $group is not a run of entries in one row"
}

# Check that a group mirrors about its centre: finger by finger, cell sizes,
# and nets under the swap of each mirrored pair, and that the centroid devices
# sit on the centre
proc comparator::check_group {group cells} {
    variable matched
    variable cell_fingers
    set spec [dict get $matched $group]

    # Net swap from the mirrored pairs
    set partner {}
    set swap {}
    foreach {a b} [dict get $spec mirror] {
        dict set partner $a $b
        dict set partner $b $a
        foreach net_a [device $a nets] net_b [device $b nets] {
            foreach {from to} [list $net_a $net_b $net_b $net_a] {
                if {[dict exists $swap $from] && [dict get $swap $from] ne $to} {
                    error "comparator: $group mirrors $from to both [dict get $swap $from] and $to"
                }
                dict set swap $from $to
            }
        }
    }

    # Fingers and their positions across the group
    set fingers {}
    foreach cell $cells {
        lappend fingers {*}[dict get $cell_fingers [lindex $cell 0]]
    }
    set n [llength $fingers]
    for {set i 0} {$i < $n} {incr i} {
        set a [lindex $fingers $i]
        set b [lindex $fingers end-$i]
        if {[string index $a 0] eq "~"} {
            set ok [expr {$a eq $b}]
        } else {
            set ok [expr {[dict exists $partner $a] && [dict get $partner $a] eq $b}]
        }
        if {!$ok} {
            error "comparator: $group has $a at finger $i facing $b"
        }
    }

    # Cells mirrored in size and in their diffusion nets
    set m [llength $cells]
    for {set k 0} {$k < $m} {incr k} {
        lassign [lindex $cells $k] - model w l nf diffusions
        lassign [lindex $cells end-$k] - model_b w_b l_b nf_b diffusions_b
        if {[list $model $w $l $nf] ne [list $model_b $w_b $l_b $nf_b]} {
            error "comparator: $group cells $k and [expr {$m - 1 - $k}] differ in size"
        }
        set mirrored [lmap net [lreverse $diffusions] {expr {[dict exists $swap $net] ? [dict get $swap $net] : $net}}]
        if {$mirrored ne $diffusions_b} {
            error "comparator: $group diffusions $diffusions do not mirror $diffusions_b"
        }
    }

    # Common centroid, in fingers from the centre
    set centre [expr {($n - 1) / 2.0}]
    set report {}
    if {[dict exists $spec centroid]} {
        foreach name [dict get $spec centroid] {
            set positions [lsearch -all -exact $fingers $name]
            set mean [expr {[tcl::mathop::+ {*}$positions] / double([llength $positions])}]
            lappend report [format "%s %+.2f" $name [expr {$mean - $centre}]]
            if {abs($mean - $centre) > 1e-9} {
                error "comparator: $group has $name off its centroid"
            }
        }
    }
    set order [join [lmap f $fingers {expr {[string index $f 0] eq "~" ? "dummy" : $f}}] " "]
    puts "comparator: $group mirrored, $order[expr {[llength $report] ? ", centroid [join $report {, }] fingers" : ""}]"
}

# Width of a kit cell as the generator draws it, from one trial instance
proc comparator::cell_width {device} {
    variable widths
    lassign $device - generator w l nf
    set key [list $generator $w $l $nf]
    if {![dict exists $widths $key]} {
        set b [wiring::device trial $generator 0 0 [list w $w l $l nf $nf topc 1 botc 0 guard 0 viagate 0]]
        select cell trial
        delete
        dict set widths $key [expr {[lindex $b 2] - [lindex $b 0]}]
    }
    return [dict get $widths $key]
}

# Distance from a row's start to the centre of its cells k to k + count - 1
proc comparator::centre_offset {list k count} {
    variable gap
    set x 0.0
    set i 0
    foreach device $list {
        set width [cell_width $device]
        if {$i == $k} {
            set left $x
        }
        if {$i == $k + $count - 1} {
            return [expr {($left + $x + $width) / 2.0}]
        }
        set x [expr {$x + $width + $gap}]
        incr i
    }
}

# Check the drawn cells of every group against the axis
proc comparator::check_drawn {axis} {
    variable matched
    dict for {group spec} $matched {
        set entries [dict get $spec entries]
        set m [llength $entries]
        for {set k 0} {$k < $m} {incr k} {
            lassign [wiring::cell_box [lindex $entries $k]] x1 y1 x2 y2
            lassign [wiring::cell_box [lindex $entries end-$k]] u1 v1 u2 v2
            if {abs($x1 + $u2 - 2.0 * $axis) > 0.006 || abs($y1 - $v1) > 1e-6} {
                error "comparator: $group is drawn off the axis at [lindex $entries $k]"
            }
        }
        puts "comparator: $group drawn mirrored about x = $axis um"
    }
}

# Whether x lies at least a distance from every point
proc comparator::clear_of {x points distance} {
    foreach point $points {
        if {abs($point - $x) < $distance} {
            return 0
        }
    }
    return 1
}

# Check that no two buses come closer than the Metal4 space
proc comparator::check_buses {} {
    set half [expr {$wiring::bus_width / 2.0}]
    set spans [dict filter $wiring::bus_span script {net span} {dict exists $wiring::bus_x $net}]
    set nets [dict keys $spans]
    foreach a $nets {
        foreach b [lrange $nets [expr {[lsearch -exact $nets $a] + 1}] end] {
            lassign [dict get $spans $a] lo_a hi_a
            lassign [dict get $spans $b] lo_b hi_b
            set dx [expr {abs([wiring::bus_x $a] - [wiring::bus_x $b]) - 2 * $half}]
            set dy [expr {max($lo_a - $hi_b, $lo_b - $hi_a) - 0.6}]
            if {$dx < 0.21 && $dy < 0.21} {
                error "comparator: buses $a and $b are closer than the Metal4 space"
            }
        }
    }
}

# Track groups of a net, each with the x span of its track
proc comparator::track_spans {net} {
    set spans {}
    foreach stub $wiring::stubs {
        lassign $stub group name x
        if {$name ne $net} {
            continue
        }
        if {[dict exists $wiring::bus_x $net]} {
            set bus [wiring::bus_x $net]
            set x [list [expr {min($x, $bus)}] [expr {max($x, $bus)}]]
        } else {
            set x [list $x $x]
        }
        if {[dict exists $spans $group]} {
            lassign [dict get $spans $group] lo hi
            set x [list [expr {min($lo, [lindex $x 0])}] [expr {max($hi, [lindex $x 1])}]]
        }
        dict set spans $group $x
    }
    return $spans
}

# Track group prefix of a row, as wiring names it
proc comparator::row_name {row} {
    variable rows
    return row[lsearch -exact [lmap {name kind tracks entries} $rows {set name}] $row]
}

# Run a net's track in one row over the span of another net's track there
proc comparator::match_track {row net like} {
    set prefix [row_name $row]
    set spans [track_spans $like]
    set group [lindex [dict keys [dict filter $spans key $prefix.*]] 0]
    lassign [dict get $spans $group] lo hi
    set y [wiring::track_y $group $net]
    wiring::rect metal3 [expr {$lo - 0.15}] [expr {$y - 0.1}] [expr {$hi + 0.15}] [expr {$y + 0.1}]
}

# Shield tracks of a row's spaced lists, as the number below or above the row
proc comparator::shield_count {tracks side} {
    if {![dict exists $tracks spaced $side]} {
        return 0
    }
    return [llength [lsearch -all -glob [dict get $tracks spaced $side] +*]]
}

# Insert the shield tracks of a row's spaced lists into its track groups. The
# row was placed that many tracks higher, and the cursor above it is moved up
# as far, so the shields take room of their own.
proc comparator::space_tracks {index tracks} {
    if {![dict exists $tracks spaced]} {
        return
    }
    dict for {side spaced} [dict get $tracks spaced] {
        set name row$index.$side
        lassign [dict get $wiring::groups $name] base direction nets
        set leading [lsearch -all -inline -not -glob $spaced +*]
        set count [llength $leading]
        if {[lrange $nets 0 [expr {$count - 1}]] ne $leading} {
            error "comparator: $name starts with [lrange $nets 0 [expr {$count - 1}]], not $leading"
        }
        wiring::group $name $base $direction [concat $spaced [lrange $nets $count end]]
    }
}

# Draw the shield tracks of every group on Metal3, from the supply's bus
# column to as far the other side of the axis
proc comparator::shields {axis} {
    variable shield_tracks
    set shield_tracks {}
    dict for {name group} $wiring::groups {
        lassign $group base direction nets
        set step [expr {$direction eq "down" ? -$wiring::track_pitch : $wiring::track_pitch}]
        foreach k [lsearch -all -glob $nets +*] {
            set net [string range [lindex $nets $k] 1 end]
            set x [wiring::bus_x $net]
            set y [wiring::snap [expr {$base + $k * $step}]]
            wiring::rect metal3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {2.0 * $axis - $x + 0.15}] [expr {$y + 0.1}]
            wiring::via via3 $x $y
            wiring::bus_reach $net $y
            dict lappend shield_tracks $net $y
        }
    }
}

# Draw the Metal4 shields beside the x_set and x_keep buses over the span of
# those buses, tied to every shield track of their supply that they cross
proc comparator::shield_buses {axis} {
    variable bus_shields
    variable shield_tracks
    set half [expr {$wiring::bus_width / 2.0}]
    lassign [dict get $wiring::bus_span x_set] lo hi
    dict for {net offsets} $bus_shields {
        set ys {}
        foreach y [dict get $shield_tracks $net] {
            if {$y >= $lo && $y <= $hi} {
                lappend ys $y
            }
        }
        if {![llength $ys]} {
            error "comparator: no $net shield track crosses the x_set bus to tie its Metal4 shields"
        }
        foreach offset $offsets {
            set x [expr {$axis + $offset}]
            wiring::rect metal4 [expr {$x - $half}] [expr {$lo - 0.3}] [expr {$x + $half}] [expr {$hi + 0.3}]
            foreach y $ys {
                wiring::via via3 $x $y
            }
        }
    }
}

# Run the tracks of a pair, or of a net that mirrors itself, over one span
# symmetric about the axis in each of a row's groups, so that the same buses
# and stubs cross both nets of the pair
proc comparator::mirror_tracks {axis row nets} {
    set prefix [row_name $row]
    foreach side {down up} {
        set group $prefix.$side
        set reach 0.0
        set present {}
        foreach net $nets {
            set spans [track_spans $net]
            if {![dict exists $spans $group]} {
                continue
            }

            # Take the span as wiring::finish draws it, at least 0.6 um long
            lassign [dict get $spans $group] lo hi
            set hi [expr {max($hi, $lo + 0.6)}]
            set reach [expr {max($reach, abs($lo - $axis), abs($hi - $axis))}]
            lappend present $net
        }
        if {[llength $present] && [llength $present] != [llength $nets]} {
            error "comparator: $group has a track for $present alone of $nets"
        }
        foreach net $present {
            set y [wiring::track_y $group $net]
            wiring::rect metal3 [expr {$axis - $reach - 0.15}] [expr {$y - 0.1}] \
                [expr {$axis + $reach + 0.15}] [expr {$y + 0.1}]
        }
        if {[llength $present]} {
            puts [format "comparator: %s %s tracks over %.2f um either side of the axis" $group [join $present /] $reach]
        }
    }
}

# Run every stub of a pair in a row to the farther of the pair's two tracks,
# so both nets have stubs of one length beside their neighbours
proc comparator::match_stubs {row pair} {
    set prefix [row_name $row]
    foreach side {down up} {
        set group $prefix.$side
        lassign [dict get $wiring::groups $group] base direction nets
        if {[lindex $pair 0] ni $nets} {
            continue
        }
        set ys [lmap net $pair {wiring::track_y $group $net}]
        if {$direction eq "down"} {
            set far [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
        } else {
            set far [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
        }
        foreach stub $wiring::stubs {
            lassign $stub name net x y
            if {$name eq $group && $net in $pair} {
                wiring::rect metal2 [expr {$x - 0.1}] [expr {min($y, $far)}] [expr {$x + 0.1}] [expr {max($y, $far)}]
            }
        }
    }
}

# Shield the gate stubs of a cell from the cells beside it by a Metal2 line
# in the middle of the gap on either side, from the gate vias to the second
# shield track of the row, tied to its first two shield tracks
proc comparator::flank {row inst} {
    variable gap
    set group [row_name $row].up
    lassign [dict get $wiring::groups $group] base direction nets
    set ys [lmap k [lrange [lsearch -all -glob $nets +*] 0 1] {
        wiring::snap [expr {$base + $k * $wiring::track_pitch}]
    }]
    if {[llength $ys] < 2} {
        error "comparator: $group has no two shield tracks to flank $inst"
    }
    lassign [wiring::cell_box $inst] x1 - x2 -
    set bottom {}
    foreach stub $wiring::stubs {
        lassign $stub name net x y
        if {$name eq $group && $x > $x1 && $x < $x2} {
            lappend bottom $y
        }
    }
    set bottom [expr {[tcl::mathfunc::min {*}$bottom] - 0.15}]
    foreach x [list [expr {$x1 - $gap / 2.0}] [expr {$x2 + $gap / 2.0}]] {
        wiring::rect metal2 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] [expr {[lindex $ys 1] + 0.15}]
        foreach y $ys {
            wiring::via via2 $x $y
        }
    }
}

# Run each mirrored pair of axis buses over the same span
proc comparator::match_buses {} {
    variable axis_buses
    dict for {net offset} $axis_buses {
        if {$offset >= 0} {
            continue
        }
        set partner [lindex [dict keys [dict filter $axis_buses value [expr {-$offset}]]] 0]
        lassign [dict get $wiring::bus_span $net] lo hi
        lassign [dict get $wiring::bus_span $partner] lo_b hi_b
        foreach name [list $net $partner] {
            wiring::bus_reach $name [expr {min($lo, $lo_b)}]
            wiring::bus_reach $name [expr {max($hi, $hi_b)}]
        }
    }
}

# Carry a port's highest track on Metal3 out to the west or east edge and label it there
proc comparator::edge_port {net side bbox} {
    lassign $bbox left bottom right top
    set spans [track_spans $net]
    if {![dict size $spans]} {
        error "comparator: port $net has no track"
    }
    set best ""
    dict for {group span} $spans {
        set y [wiring::track_y $group $net]
        if {$best eq "" || $y > $best_y} {
            set best $group
            set best_y $y
        }
    }
    lassign [dict get $spans $best] lo hi
    set y $best_y
    if {$side eq "west"} {
        wiring::rect metal3 $left [expr {$y - 0.1}] $lo [expr {$y + 0.1}]
        set x [expr {$left + 0.1}]
    } else {
        wiring::rect metal3 $hi [expr {$y - 0.1}] $right [expr {$y + 0.1}]
        set x [expr {$right - 0.1}]
    }
    box values [wiring::snap [expr {$x - 0.1}]]um [wiring::snap [expr {$y - 0.1}]]um \
        [wiring::snap [expr {$x + 0.1}]]um [wiring::snap [expr {$y + 0.1}]]um
    label $net c metal3
    port make
}

proc comparator::draw {} {
    variable rows
    variable matched
    variable columns
    variable axis_buses
    variable logic_buses
    variable logic_offset
    variable gap
    variable ports
    variable west
    variable east
    variable mirrored_tracks
    variable flanked

    # Check the tables against the netlist before drawing
    read_netlist
    set row_list [row_devices]
    set places {}
    dict for {group spec} $matched {
        lassign [group_place $group $row_list] row k cells
        check_group $group $cells
        dict set places $row [list $k [llength $cells]]
    }

    file delete -force comparator.mag
    load comparator -silent
    units microns
    box values 0 0 0 0

    # Rows right of the bus columns, each matched group centred on one axis
    set column_x [wiring::columns 0.5 $columns]
    set left [expr {[tcl::mathfunc::max {*}[dict values $column_x]] + 1.0}]
    set offsets {}
    dict for {row place} $places {
        lassign $place k count
        dict set offsets $row [centre_offset [dict get $row_list $row] $k $count]
    }
    set axis [wiring::snap [expr {$left + [tcl::mathfunc::max {*}[dict values $offsets]]}]]
    puts "comparator: matched groups on the axis x = $axis um"
    wiring::begin $left 0 $column_x

    # Name the buses now, so every row gives their nets a track; they take
    # their places once the rows are drawn
    foreach net [concat [dict keys $axis_buses] $logic_buses] {
        wiring::set_bus $net 0
    }

    # Rows
    foreach {row kind tracks entries} $rows {
        if {[dict exists $offsets $row]} {
            set wiring::row_x [wiring::snap [expr {$axis - [dict get $offsets $row]}]]
        } else {
            set wiring::row_x $left
        }
        set index $wiring::row_count
        wiring::skip [expr {[shield_count $tracks down] * $wiring::track_pitch}]
        wiring::row $kind [dict get $row_list $row] $gap $tracks
        space_tracks $index $tracks
        wiring::skip [expr {[shield_count $tracks up] * $wiring::track_pitch}]
        puts "comparator: $row row placed"
    }
    check_drawn $axis

    # Matched buses about the axis, logic buses right of them
    dict for {net offset} $axis_buses {
        wiring::set_bus $net [expr {$axis + $offset}]
    }
    set means {}
    foreach net $logic_buses {
        set sum 0.0
        set count 0
        foreach stub $wiring::stubs {
            lassign $stub - name x
            if {$name eq $net} {
                set sum [expr {$sum + $x}]
                incr count
            }
        }
        lappend means [list [expr {$sum / $count}] $net]
    }

    # Keep the logic buses off the x_set and x_keep stubs of the output latch,
    # which would otherwise take the coupling of one bus and not of its mirror
    set avoid {}
    foreach stub $wiring::stubs {
        lassign $stub - name x
        if {$name in {x_set x_keep} && $x > $axis + $logic_offset - $wiring::bus_pitch} {
            lappend avoid $x
        }
    }
    set k 0
    foreach mean [lsort -real -index 0 $means] {
        set x [expr {$axis + $logic_offset + $k * $wiring::bus_pitch}]
        while {![clear_of $x $avoid 0.4]} {
            incr k
            set x [expr {$axis + $logic_offset + $k * $wiring::bus_pitch}]
        }
        wiring::set_bus [lindex $mean 1] $x
        incr k
    }

    # Tracks. The pair's pre_n diffusions lie outside its pre_p diffusions,
    # so run the pre_p track as far as the pre_n track to give the two outputs
    # the same wire load.
    wiring::finish
    match_track pair pre_p pre_n
    dict for {row list} $mirrored_tracks {
        foreach nets $list {
            mirror_tracks $axis $row $nets
            if {[llength $nets] == 2} {
                match_stubs $row $nets
            }
        }
    }
    shields $axis
    dict for {row inst} $flanked {
        flank $row $inst
    }

    # Buses, the south ports down to the first row's lowest track, 0.4 um
    # above the rows' start, so they end on the bottom edge
    set lowest 0.4
    foreach net $ports {
        if {$net ni $west && $net ni $east} {
            wiring::bus_reach $net $lowest
        }
    }
    match_buses
    check_buses
    wiring::buses
    shield_buses $axis
    puts "comparator: tracks and buses drawn"

    # Port labels on the edges, in the order of the subcircuit
    select top cell
    set bbox [box values]
    foreach net $ports {
        if {$net in $west} {
            edge_port $net west $bbox
        } elseif {$net in $east} {
            edge_port $net east $bbox
        } else {
            wiring::port_label $net [expr {$lowest - 0.2}]
        }
    }
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "comparator: cell %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    writeall force
    gds write comparator.gds
    puts "comparator: comparator.gds written"
}

comparator::draw
quit -noprompt
