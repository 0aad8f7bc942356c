# Integrator op-amp sizing problem

namespace eval sizing::opamp {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable texts {}

    # Sizes in um on a log scale, each starting from its size before the recorded run.
    # Copies is the number of W x L gates in the group, for the area.
    # Goals keep a margin over the limits for the wiring of the drawn op-amp. The phase
    # margin goal sits 10 deg above its limit to leave room for the wiring of the drawn
    # core, which costs up to that much at fast_hot. The unity-gain frequency lets the
    # reset settle to 1 mV in 12 counts.
    # The saturation margin is vds - vdss of every amplifying device at the three ramp
    # levels, read from the PSP instance inside each kit subcircuit. The power-down
    # switches and the bias diodes are left out. The area goal allows for the folding
    # sinks of the first stage. The driver's finger stays at 12 um or less, where the
    # kit's PMOS threshold holds when fast and hot.
    variable problem {
        subckt opamp
        netlist spice/opamp.spice
        bench sizing/benches/opamp.sp
        cells {spice/bias.spice spice/sampler.spice spice/comparator.spice spice/ramp_core.spice}
        probe vop
        parameters {
            {name w_pair group {xpa1 xpa2 xpb1 xpb2} min 1.0 max 24.0 start 9.84}
            {name l_pair group {xpa1 xpa2 xpb1 xpb2} min 0.5 max 6.0 start 3.32}
            {name w_sink group {xnsa xnsb xnsd} min 0.5 max 10.0 start 5.84}
            {name l_sink group {xnsa xnsb xnsd} min 1.0 max 6.0 start 2.96}
            {name w_casc group {xnca xncb} min 0.5 max 10.0 start 5.94}
            {name l_casc group {xnca xncb xncd} min 0.5 max 3.0 start 1.48}
            {name w_cbias group {xncd} min 0.15 max 4.0 start 1.60}
            {name w_load group {xpla xplb} min 0.5 max 12.0 start 10.66}
            {name l_load group {xpla xplb} min 0.5 max 6.0 start 1.89}
            {name w_src group {xpb0 xpt xpc} min 0.5 max 10.0 start 4.64}
            {name l_src group {xpb0 xpt xpc} min 0.5 max 6.0 start 0.80}
            {name w_out group {xpo} min 1.0 max 12.0 start 12.00}
            {name l_out group {xpo} min 0.13 max 2.0 start 0.49}
            {name w_osink group {xno} min 0.5 max 8.0 start 3.96}
            {name c_miller_side group {xcc} min 8.0 max 30.0 start 23.62}
            {name l_zero group {xrz1 xrz2} min 4.0 max 60.0 start 33.05}
        }
        area {
            {w w_pair l l_pair copies 4}
            {w w_sink l l_sink copies 11}
            {w w_casc l l_casc copies 4}
            {w w_cbias l l_casc copies 1}
            {w w_load l l_load copies 2}
            {w w_src l l_src copies 8}
            {w w_out l l_out copies 8}
            {w w_osink l 2.0 copies 8}
            {w c_miller_side l c_miller_side copies 1}
            {w 0.5 l l_zero copies 1}
        }
        margins {
            nmos {xnsa xnsb xnca xncb xno}
            pmos {xpa1 xpa2 xpb1 xpb2 xpt xpla xplb xpo}
        }
        measures {
            {name gain_tt quantity gain direction max goal 71.0 limit 70.0 penalty 1.0 unit dB corners {tt}}
            {name gain quantity gain direction max goal 61.0 limit 60.0 penalty 1.0 unit dB corners {tt slow_cold fast_hot}}
            {name pm quantity pm direction max goal 72.0 limit 62.0 penalty 1.0 unit deg corners {tt slow_cold fast_hot}}
            {name ugf quantity ugf direction max goal 6.0 limit {} penalty 0.5 unit MHz corners {tt slow_cold fast_hot}}
            {name current quantity current direction min goal 28.0 limit 30.0 penalty 1.0 unit uA corners {tt}}
            {name swing_low quantity swing_low direction min goal 0.20 limit 0.22 penalty 0.01 unit V corners {tt slow_cold fast_hot}}
            {name swing_high quantity swing_high direction max goal 0.95 limit 0.93 penalty 0.01 unit V corners {tt slow_cold fast_hot}}
            {name saturation quantity saturation direction max goal 60.0 limit 50.0 penalty 5.0 unit mV corners {tt slow_cold fast_hot}}
            {name area quantity area direction min goal 1200.0 limit {} penalty 50.0 unit um2 corners {tt}}
        }
        corners {
            tt {mos mos_tt res res_typ cap cap_typ vdd 1.2 temp 27}
            slow_cold {mos mos_ss res res_wcs cap cap_wcs vdd 1.08 temp -10}
            fast_hot {mos mos_ff res res_bcs cap cap_bcs vdd 1.32 temp 80}
        }
        levels {0.25 0.55 0.85}
        reference_level 0.55
        scan_step 0.02
        scan_low {0.06 0.34}
        scan_high_from 0.78
        scan_high_headroom 0.04
        grid 0.01
    }
}

# Resolve a path of the problem against the repository
proc sizing::opamp::path {relative} {
    variable root
    file join $root $relative
}

# Check that the parameter names match the .subckt line of the netlist
proc sizing::opamp::check_netlist {problem netlist} {
    set subckt [dict get $problem subckt]
    set handle [open $netlist r]
    set text [read $handle]
    close $handle

    # Join continuation lines before looking for the .subckt line
    regsub -all {\n\+} $text " " text
    set line ""
    foreach candidate [split $text \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$subckt\\s" $candidate]} {
            set line $candidate
            break
        }
    }
    if {$line eq ""} {
        error "$netlist has no .subckt $subckt line"
    }
    set declared [lsort [regexp -all -inline -- {[A-Za-z_][A-Za-z0-9_]*(?==)} $line]]
    set sized {}
    foreach parameter [dict get $problem parameters] {
        lappend sized [dict get $parameter name]
    }
    set sized [lsort $sized]
    if {$declared ne $sized} {
        error "parameters of $subckt in $netlist ($declared) differ from the problem ($sized)"
    }
    return $line
}

# Map a point of the unit box to sizes in um, rounded to the grid
proc sizing::opamp::sizes {problem point} {
    set grid [dict get $problem grid]
    set result [dict create]
    foreach parameter [dict get $problem parameters] u $point {
        set low [dict get $parameter min]
        set high [dict get $parameter max]
        set value [expr {$low * pow($high / $low, $u)}]
        set value [expr {round($value / $grid) * $grid}]
        set value [expr {min(max($value, $low), $high)}]
        dict set result [dict get $parameter name] [format %.2f $value]
    }
    return $result
}

# Map sizes in um to a point of the unit box
proc sizing::opamp::point {problem sizes} {
    set result {}
    foreach parameter [dict get $problem parameters] {
        set low [dict get $parameter min]
        set high [dict get $parameter max]
        set value [dict get $sizes [dict get $parameter name]]
        lappend result [expr {log($value / $low) / log($high / $low)}]
    }
    return $result
}

# Start point of the search
proc sizing::opamp::start {problem} {
    set sizes [dict create]
    foreach parameter [dict get $problem parameters] {
        dict set sizes [dict get $parameter name] [dict get $parameter start]
    }
    point $problem $sizes
}

# Drawn gate, capacitor and resistor area in um2
proc sizing::opamp::area {problem sizes} {
    set total 0.0
    foreach item [dict get $problem area] {
        set width [dict get $item w]
        set length [dict get $item l]
        if {![string is double -strict $width]} {
            set width [dict get $sizes $width]
        }
        if {![string is double -strict $length]} {
            set length [dict get $sizes $length]
        }
        set total [expr {$total + [dict get $item copies] * $width * $length}]
    }
    return $total
}

# Output levels of the swing scan at one corner
proc sizing::opamp::scan_levels {problem corner} {
    set step [dict get $problem scan_step]
    set vdd [dict get $problem corners $corner vdd]
    lassign [dict get $problem scan_low] low high
    set top [expr {$vdd - [dict get $problem scan_high_headroom]}]

    set levels {}
    for {set i 0} {$low + $i * $step <= $high + 1e-9} {incr i} {
        lappend levels [format %.2f [expr {$low + $i * $step}]]
    }
    set from [dict get $problem scan_high_from]
    for {set i 0} {$from + $i * $step <= $top + 1e-9} {incr i} {
        lappend levels [format %.2f [expr {$from + $i * $step}]]
    }
    return $levels
}

# Text of a netlist, read once, because the checkout may change during a run
# and every trial must simulate the same circuit
proc sizing::opamp::netlist_text {path} {
    variable texts
    set path [file normalize $path]
    if {![dict exists $texts $path]} {
        set handle [open $path r]
        dict set texts $path [read $handle]
        close $handle
    }
    dict get $texts $path
}

# Op-amp netlist with the trial's sizes as the defaults of its .subckt line
proc sizing::opamp::sized_netlist {problem sizes netlist} {
    set subckt [dict get $problem subckt]
    set text [netlist_text $netlist]
    regsub -all {\n\+} $text " " text

    set lines {}
    set found 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$subckt\\s" $line]} {
            incr found
            dict for {name value} $sizes {
                if {![regsub "(\\s$name=)\\S+" $line "\\1${value}u" line]} {
                    error "$netlist gives $subckt no parameter $name"
                }
            }
        }
        lappend lines $line
    }
    if {$found != 1} {
        error "$netlist holds $found .subckt $subckt lines, not one"
    }
    join $lines \n
}

# Netlist of one block around the op-amp, with a probe in the op-amp's supply
proc sizing::opamp::block_netlist {problem path} {
    set subckt [dict get $problem subckt]
    set probe [dict get $problem probe]
    set text [netlist_text $path]
    regsub -all {\n\+} $text " " text

    set lines {}
    foreach line [split $text \n] {

        # Drop the include of the op-amp, which the deck holds with the trial's sizes
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)} $line -> included]} {
            if {[file tail $included] ne "$subckt.spice"} {
                error "$path includes $included, which the sizing deck cannot place"
            }
            continue
        }

        # Feed the op-amp instance through a zero-volt source that reads its supply current
        set fields [regexp -inline -all {\S+} [lindex [split $line ";"] 0]]
        if {[llength $fields] > 2 && [string tolower [lindex $fields end]] eq $subckt
                && [string match -nocase x* [lindex $fields 0]]} {
            set supply [lindex $fields 1]
            lappend lines "[lindex $fields 0] ${supply}_$probe [join [lrange $fields 2 end]]"
            lappend lines "$probe $supply ${supply}_$probe 0"
            continue
        }
        lappend lines $line
    }
    join $lines \n
}

# Block netlists of the deck, the op-amp with the trial's sizes
proc sizing::opamp::cells {problem sizes netlist} {
    set subckt [dict get $problem subckt]
    set parts [list [sized_netlist $problem $sizes $netlist]]
    set instances 0
    foreach relative [dict get $problem cells] {
        set text [block_netlist $problem [path $relative]]
        incr instances [regexp -all -line -nocase "^[dict get $problem probe] " $text]
        lappend parts $text
    }
    if {$instances != 1} {
        error "the blocks of the sizing deck hold $instances instances of $subckt, not one"
    }
    join $parts \n
}

# Write the bench deck of one corner for one trial
proc sizing::opamp::deck {problem corner sizes netlist} {
    set settings [dict get $problem corners $corner]
    set kit [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set models [file join $kit ihp-sg13g2 libs.tech ngspice models]
    set lines {}
    foreach {kind file} {mos cornerMOSlv.lib res cornerRES.lib cap cornerCAP.lib} {
        lappend lines ".lib [file join $models $file] [dict get $settings $kind]"
    }

    set handle [open [path [dict get $problem bench]] r]
    set text [read $handle]
    close $handle
    string map [list \
            "{models}" [join $lines \n] \
            "{temp}" [dict get $settings temp] \
            "{vdd}" [dict get $settings vdd] \
            "{cells}" [cells $problem $sizes $netlist] \
            "{levels}" [join [dict get $problem levels]] \
            "{nmos_margins}" [join [dict get $problem margins nmos]] \
            "{pmos_margins}" [join [dict get $problem margins pmos]] \
            "{scan}" [join [scan_levels $problem $corner]]] $text
}

# Devices whose saturation margins the bench reads, NMOS and PMOS together
proc sizing::opamp::margin_devices {problem} {
    concat [dict get $problem margins nmos] [dict get $problem margins pmos]
}

# Figures that the bench must print at one corner
proc sizing::opamp::expected {problem corner} {
    set names {supply_ua ugf_reset pm_reset}
    foreach level [dict get $problem levels] {
        lappend names gain_$level ugf_$level pm_$level
        foreach device [margin_devices $problem] {
            lappend names margin_${device}_$level
        }
    }
    foreach level [scan_levels $problem $corner] {
        lappend names scan_$level
    }
    return $names
}

# Lines of one .subckt of a netlist text, continuation lines joined, comments dropped
proc sizing::opamp::subckt_lines {text name} {
    regsub -all {\n\+} $text " " text
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line ";"] 0]]
        if {[regexp -nocase "^\\.subckt\\s+$name\\s" "$line "]} {
            set inside 1
            lappend lines $line
            continue
        }
        if {!$inside || $line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            return $lines
        }
        lappend lines $line
    }
    error "no complete .subckt $name in the netlist"
}

# MOS devices of one .subckt: a dict of name to model, drain, gate, source and bulk
proc sizing::opamp::mos_devices {lines} {
    set devices [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        set model [string tolower [lindex $fields 5]]
        if {[string match -nocase x* [lindex $fields 0]] && $model in {sg13_lv_nmos sg13_lv_pmos}} {
            lassign $fields name drain gate source bulk
            dict set devices [string tolower $name] [dict create model $model \
                    drain $drain gate $gate source $source bulk $bulk]
        }
    }
    return $devices
}

# Instance path, inside the ramp core, and model of every margin device in the
# netlist that the bench simulates. A schematic netlist holds the op-amp as an
# instance, so a device keeps its name under that instance. An extracted core
# is flat, with the op-amp's inner nets named after the instance (xop_f_a) and
# parallel fingers merged, so a device is the one transistor of its model with
# its gate, bulk and pair of drain and source nets.
proc sizing::opamp::instances {problem netlist opamp_text core_text} {
    set core [subckt_lines $netlist ramp_core]

    # Find the op-amp instance of the ramp core
    set instance ""
    foreach line [lrange $core 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        set plain [lsearch -all -inline -not -regexp $fields {=}]
        if {[string tolower [lindex $plain end]] eq "opamp"} {
            set instance [string tolower [lindex $fields 0]]
        }
    }

    set result [dict create]
    if {$instance ne ""} {
        set devices [mos_devices [subckt_lines $netlist opamp]]
        foreach device [margin_devices $problem] {
            if {![dict exists $devices $device]} {
                error "the op-amp of the netlist has no device $device"
            }
            dict set result $device [list $instance.$device [dict get $devices $device model]]
        }
        return $result
    }

    # Map the op-amp's nets to the flat core's: ports by the schematic
    # instance, inner nets by the instance name
    set opamp [subckt_lines $opamp_text opamp]
    set ports [lrange [regexp -all -inline {\S+} [lindex $opamp 0]] 2 end]
    set ports [lsearch -all -inline -not -regexp $ports {=|params:}]
    set schematic_core [subckt_lines $core_text ramp_core]
    set map [dict create]
    foreach line [lrange $schematic_core 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $fields end]] eq "opamp"} {
            set prefix [string tolower [lindex $fields 0]]
            foreach port $ports net [lrange $fields 1 end-1] {
                dict set map $port $net
            }
        }
    }
    if {![dict size $map]} {
        error "the ramp core schematic has no op-amp instance"
    }
    set flat [mos_devices $core]
    set schematic [mos_devices $opamp]
    foreach device [margin_devices $problem] {
        if {![dict exists $schematic $device]} {
            error "the op-amp schematic has no device $device"
        }
        set nets [dict create]
        foreach terminal {drain gate source bulk} {
            set net [dict get $schematic $device $terminal]
            dict set nets $terminal [expr {[dict exists $map $net] ? [dict get $map $net] : "${prefix}_$net"}]
        }
        set model [dict get $schematic $device model]
        set ends [lsort [list [dict get $nets drain] [dict get $nets source]]]
        set found {}
        dict for {name flat_device} $flat {
            if {[dict get $flat_device model] eq $model
                    && [dict get $flat_device gate] eq [dict get $nets gate]
                    && [dict get $flat_device bulk] eq [dict get $nets bulk]
                    && [lsort [list [dict get $flat_device drain] [dict get $flat_device source]]] eq $ends} {
                lappend found $name
            }
        }
        if {[llength $found] != 1} {
            error "$device matches [llength $found] transistors of the extracted core, not one"
        }
        dict set result $device [list [lindex $found 0] $model]
    }
    return $result
}

# Smallest vds - vdss over the margin devices and levels, with its device and level
proc sizing::opamp::margin {problem figures} {
    set devices [margin_devices $problem]
    if {![llength $devices]} {
        error "the problem names no devices for the saturation margin"
    }
    set worst {}
    foreach level [dict get $problem levels] {
        foreach device $devices {
            set name margin_${device}_$level
            if {![dict exists $figures $name]} {
                error "no saturation margin $name"
            }
            set value [dict get $figures $name]
            if {![string is double -strict $value]} {
                error "saturation margin $name is not a number: '$value'"
            }
            if {![llength $worst] || $value < [lindex $worst 0]} {
                set worst [list $value $device $level]
            }
        }
    }
    return $worst
}

# Find where the gain falls below threshold, walking outward from the reference level
proc sizing::opamp::edge {points threshold} {
    lassign [lindex $points 0] last_level last_gain
    foreach item [lrange $points 1 end] {
        lassign $item level gain
        if {$gain < $threshold} {
            set t [expr {($last_gain - $threshold) / ($last_gain - $gain)}]
            return [expr {$last_level + $t * ($level - $last_level)}]
        }
        set last_level $level
        set last_gain $gain
    }
    return $last_level
}

# Output range over which the gain stays within 6 dB of its value at the reference level
proc sizing::opamp::swing {gains reference} {
    set reference_gain [dict get $gains $reference]
    set threshold [expr {$reference_gain - 20.0 * log10(2.0)}]
    set below [list [list $reference $reference_gain]]
    set above [list [list $reference $reference_gain]]
    foreach level [lsort -real -decreasing [dict keys $gains]] {
        if {$level < $reference} {
            lappend below [list $level [dict get $gains $level]]
        }
    }
    foreach level [lsort -real -increasing [dict keys $gains]] {
        if {$level > $reference} {
            lappend above [list $level [dict get $gains $level]]
        }
    }
    list [edge $below $threshold] [edge $above $threshold]
}

# Measures of one corner from its ngspice log
proc sizing::opamp::measures {problem corner sizes log} {
    set figures [sizing::figures::read $log [expected $problem $corner]]
    set levels [dict get $problem levels]

    set gains {}
    set margins [list [dict get $figures pm_reset]]
    foreach level $levels {
        lappend gains [dict get $figures gain_$level]
        lappend margins [dict get $figures pm_$level]
    }

    # Gains at the three levels join the scan for the swing
    set curve [dict create]
    foreach level $levels gain $gains {
        dict set curve $level $gain
    }
    foreach level [scan_levels $problem $corner] {
        dict set curve $level [dict get $figures scan_$level]
    }
    lassign [swing $curve [dict get $problem reference_level]] low high
    lassign [margin $problem $figures] saturation device level

    dict create \
            gain [tcl::mathfunc::min {*}$gains] \
            pm [tcl::mathfunc::min {*}$margins] \
            ugf [dict get $figures ugf_reset] \
            current [dict get $figures supply_ua] \
            swing_low $low \
            swing_high $high \
            area [area $problem $sizes] \
            saturation $saturation \
            saturation_at "$device at $level V"
}

# One job a corner for one trial
proc sizing::opamp::jobs {problem sizes netlist} {
    set jobs {}
    foreach corner [dict keys [dict get $problem corners]] {
        lappend jobs [dict create name $corner deck [deck $problem $corner $sizes $netlist]]
    }
    return $jobs
}
