# Controller gate netlist in SPICE

source [file join [file dirname [file dirname [file normalize [info script]]]] flow netlist.tcl]

namespace eval gate_spice {
    variable top hipramp_ctrl
    variable subckt hipramp_ctrl_gates

    # subcircuit ports in order, with their directions
    variable ports {
        clk input rst_n input pd input cmp input
        pd_a output ramp_rst output phi_top output phi_in output phi_ramp output
        clr output valid output
        code[7] output code[6] output code[5] output code[4] output
        code[3] output code[2] output code[1] output code[0] output
    }

    # output pins of the kit's cells, which may be left open
    variable output_pins {X Y Q Q_N Z L_HI L_LO GCLK}

    # flip-flops
    variable register_cells {sg13g2_df* sg13g2_sdf*}

    # ground aliases of ngspice and the supply nets
    variable reserved {0 gnd vdd vss}

    # net and instance names, plain or escaped
    variable name {(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)}
}

# Read a whole file
proc gate_spice::read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$what $path is missing or unreadable"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Normalise a net reference, as the flow's netlist walk does
# A constant keeps its Verilog form.
proc gate_spice::net_key {text} {
    return [regsub {^constant } [netlist::net_key $text] ""]
}

# Make a SPICE name of a Verilog name
proc gate_spice::safe_name {text} {
    regsub -all {[^A-Za-z0-9_]} [string map {] ""} $text] _ safe
    if {$safe eq ""} {
        error "no SPICE name can be made of '$text'"
    }
    return $safe
}

# Read the port order and device count of every kit cell
proc gate_spice::load_cells {path} {
    set text [read_text $path "cell file"]
    regsub -all {\n\+} $text " " text
    set cells [dict create]
    set cell ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set word [string tolower [lindex [split $line] 0]]
        if {$word eq ".subckt"} {
            if {$cell ne ""} {
                error "cell file $path: .subckt at line $number inside $cell"
            }
            set fields [regexp -all -inline {\S+} $line]
            set cell [lindex $fields 1]
            if {$cell eq "" || [dict exists $cells $cell]} {
                error "cell file $path: unreadable or repeated .subckt at line $number"
            }
            set pins [lrange $fields 2 end]
            set devices 0
        } elseif {$word eq ".ends"} {
            if {$cell eq ""} {
                error "cell file $path: .ends at line $number outside a .subckt"
            }
            dict set cells $cell [list $pins $devices]
            set cell ""
        } elseif {$cell ne "" && [string index $word 0] ne "."} {
            incr devices
        }
    }
    if {$cell ne ""} {
        error "cell file $path: $cell has no .ends"
    }
    if {![dict size $cells]} {
        error "cell file $path holds no .subckt"
    }
    return $cells
}

# Read one module of a structural netlist
# The result holds the ports with their directions, the declared nets, the
# assigns and the instances with every pin connection, open ones as "".
proc gate_spice::load_netlist {path top} {
    variable name

    set text [read_text $path "netlist"]

    # Strip the comments and attributes
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all -line {//.*$} $text "" text
    regsub -all {\(\*.*?\*\)} $text " " text

    # Find the module
    if {![regexp -indices "\\mmodule\\s+$top\\s*(?:\\((\[^)\]*)\\))?\\s*;" $text span list]} {
        error "netlist $path has no module $top"
    }
    set header {}
    if {[lindex $list 0] >= 0} {
        foreach item [split [string range $text {*}$list] ,] {
            lappend header [net_key $item]
        }
    }
    set start [expr {[lindex $span 1] + 1}]
    if {![regexp -indices -start $start {\mendmodule\M} $text end]} {
        error "netlist $path: module $top has no endmodule"
    }
    set body [string range $text $start [expr {[lindex $end 0] - 1}]]

    set ports [dict create]
    set nets [dict create]
    set aliases {}
    set instances {}
    set seen {}
    set statements [split $body ";"]
    if {[string trim [lindex $statements end]] ne ""} {
        error "netlist $path: unterminated statement '[string trim [lindex $statements end]]'"
    }
    set connection "\\.(\[A-Za-z_\]\[A-Za-z0-9_\]*)\\s*\\(\\s*((?:${name}(?:\\s*\\\[\\d+\\\])?|1'b\[01\]))?\\s*\\)"
    foreach statement [lrange $statements 0 end-1] {
        set statement [string trim [regsub -all {\s+} $statement " "]]

        # declarations
        if {[regexp {^(input|output|inout|wire)\s+(?:\[(\d+):(\d+)\]\s*)?(.+)$} $statement -> kind msb lsb names]} {
            foreach item [split $names ,] {
                set item [string trim $item]
                if {![regexp "^$name\$" $item]} {
                    error "netlist $path: unreadable declaration '$statement'"
                }
                set base [net_key $item]
                if {$kind ne "wire" && $base ni $header} {
                    error "netlist $path: port $base is not in the module header"
                }
                set bits [list $base]
                if {$msb ne ""} {
                    set bits {}
                    set step [expr {$msb >= $lsb ? -1 : 1}]
                    for {set i $msb} {$i != $lsb + $step} {incr i $step} {
                        lappend bits "$base\[$i\]"
                    }
                }
                foreach bit $bits {
                    dict set nets $bit 1
                    if {$kind ne "wire"} {
                        dict set ports $bit $kind
                    }
                }
            }
            continue
        }

        # aliases
        if {[regexp {^assign\s+(.+?)\s*=\s*(.+)$} $statement -> left right]} {
            lappend aliases [list [net_key $left] [net_key $right]]
            continue
        }

        # cell instances
        if {[regexp "^($name)\\s+($name)\\s*\\((.*)\\)\$" $statement -> cell instance pins]} {
            regsub -all $connection $pins "" rest
            if {![regexp {^[\s,]*$} $rest]} {
                error "netlist $path: unreadable connections of $instance '$pins'"
            }
            set connections [dict create]
            foreach {-> pin net} [regexp -all -inline $connection $pins] {
                if {[dict exists $connections $pin]} {
                    error "netlist $path: instance $instance connects pin $pin twice"
                }
                dict set connections $pin [expr {$net eq "" ? "" : [net_key $net]}]
            }
            set instance [net_key $instance]
            if {$instance in $seen} {
                error "netlist $path: instance $instance appears twice"
            }
            lappend seen $instance
            lappend instances [list $instance $cell $connections]
            continue
        }

        error "netlist $path: unreadable statement '$statement'"
    }
    return [dict create ports $ports nets $nets aliases $aliases instances $instances]
}

# Find the group of a net
proc gate_spice::find {parents_name net} {
    upvar 1 $parents_name parents
    while {[dict get $parents $net] ne $net} {
        set net [dict get $parents $net]
    }
    return $net
}

# Claim a SPICE name, case-insensitively unique
proc gate_spice::claim {used_name spice what} {
    upvar 1 $used_name used
    set key [string tolower $spice]
    if {[dict exists $used $key]} {
        error "$what and [dict get $used $key] both become '$spice'"
    }
    dict set used $key $what
}

# Read the register and its reset value from a flip-flop name
# Yosys names a flip-flop after its register with a suffix such as
# $_DFF_PP1_ or $_DFFE_PN0P_, whose digit is the reset value. The result is
# empty for a name without such a suffix.
proc gate_spice::register_of {instance} {
    if {![regexp {^(.+)\$_([A-Z]+)_([PN01]+)_$} $instance -> register type polarity]} {
        return {}
    }
    if {![regexp {^DFF_[PN]{2}([01])$} "${type}_$polarity" -> reset]
            && ![regexp {^DFFE_[PN]{2}([01])[PN]$} "${type}_$polarity" -> reset]} {
        error "flip-flop $instance has no asynchronous reset value in its name"
    }
    return [list $register $reset]
}

# Write the netlist as the text of a SPICE subcircuit
proc gate_spice::convert {design cells source} {
    variable ports
    variable subckt
    variable output_pins
    variable register_cells
    variable reserved

    # Check the ports
    set missing {}
    foreach {port kind} $ports {
        if {![dict exists $design ports $port]} {
            lappend missing $port
        } elseif {[dict get $design ports $port] ne $kind} {
            error "port $port is an [dict get $design ports $port], not an $kind"
        }
    }
    set extra {}
    foreach port [dict keys [dict get $design ports]] {
        if {![dict exists $ports $port]} {
            lappend extra $port
        }
    }
    if {[llength $missing] || [llength $extra]} {
        error "ports differ from the subcircuit: missing {$missing}, extra {$extra}"
    }

    # Merge the nets of each assign
    set parents [dict create 1'b0 1'b0 1'b1 1'b1]
    foreach net [dict keys [dict get $design nets]] {
        dict set parents $net $net
    }
    foreach alias [dict get $design aliases] {
        foreach net $alias {
            if {![dict exists $parents $net]} {
                error "assign of undeclared net $net"
            }
        }
        set left [find parents [lindex $alias 0]]
        set right [find parents [lindex $alias 1]]
        if {$left ne $right} {
            dict set parents $left $right
        }
    }
    set groups [dict create]
    foreach net [lsort -dictionary [dict keys $parents]] {
        dict lappend groups [find parents $net] $net
    }

    # Name each group after its port or constant, else its first net
    set names [dict create]
    set used [dict create]
    foreach word $reserved {
        dict set used $word "the reserved name $word"
    }
    dict for {root members} $groups {
        set fixed {}
        foreach net $members {
            if {$net eq "1'b0"} {
                lappend fixed $net vss
            } elseif {$net eq "1'b1"} {
                lappend fixed $net vdd
            } elseif {[dict exists $ports $net]} {
                lappend fixed $net [string map {[ "" ] ""} $net]
            }
        }
        if {[llength $fixed] > 2} {
            error "assigns join [join [dict keys $fixed] { and }]"
        }
        if {[llength $fixed]} {
            set spice [lindex $fixed 1]
            if {$spice ni {vdd vss}} {
                claim used $spice "net [lindex $fixed 0]"
            }
        } else {
            set spice [safe_name [lindex $members 0]]
            claim used $spice "net [lindex $members 0]"
        }
        foreach net $members {
            dict set names $net $spice
        }
    }

    # Write one line per cell with devices
    set registers {}
    set lines {}
    set empty 0
    set instance_names [dict create]
    foreach item [dict get $design instances] {
        lassign $item instance cell connections
        if {![dict exists $cells $cell]} {
            error "cell $cell of instance $instance is not in the cell file"
        }
        lassign [dict get $cells $cell] pins devices
        if {$devices == 0} {
            incr empty
            continue
        }
        foreach pin [dict keys $connections] {
            if {$pin ni $pins || $pin in {VDD VSS}} {
                error "instance $instance connects pin $pin, which is no signal pin of $cell"
            }
        }

        # Name the instance after its register where there is one
        set register {}
        foreach pattern $register_cells {
            if {[string match $pattern $cell]} {
                set register [register_of $instance]
            }
        }
        if {[llength $register]} {
            set spice x[safe_name reg_[lindex $register 0]]
            lappend registers "* register [lindex $register 0] $spice reset [lindex $register 1]"
        } else {
            set spice x[safe_name $instance]
        }
        claim instance_names $spice "instance $instance"

        set nodes {}
        foreach pin $pins {
            if {$pin eq "VDD" || $pin eq "VSS"} {
                lappend nodes [string tolower $pin]
            } elseif {[dict exists $connections $pin] && [dict get $connections $pin] ne ""} {
                set net [dict get $connections $pin]
                if {![dict exists $names $net]} {
                    error "instance $instance pin $pin: net $net is not declared"
                }
                lappend nodes [dict get $names $net]
            } elseif {$pin in $output_pins} {
                set open nc_[string range $spice 1 end]_$pin
                claim used $open "open pin $pin of $instance"
                lappend nodes $open
            } else {
                error "instance $instance leaves input pin $pin of $cell open"
            }
        }
        lappend lines "$spice [join $nodes] $cell"
    }

    # Assemble the subcircuit
    set header {}
    foreach {port kind} $ports {
        lappend header [dict get $names $port]
    }
    set text "* hipramp controller gate netlist, generated by tools/gate_spice.tcl from [file tail $source]\n"
    append text ".subckt $subckt [join $header] vdd vss\n\n"
    append text "* registers\n[join $registers \n]\n\n"
    append text "* cells\n[join $lines \n]\n\n"
    append text "* [llength $lines] instances written, $empty left out without devices\n"
    append text ".ends $subckt\n"
    return $text
}

# Convert a netlist file and write the subcircuit
# The text is written to a scratch file that replaces the output only when
# complete, so a failed run leaves no partial subcircuit behind.
proc gate_spice::write_spice {netlist_path cells_path out_path} {
    variable top
    set cells [load_cells $cells_path]
    set design [load_netlist $netlist_path $top]
    if {[catch {convert $design $cells $netlist_path} text]} {
        error "netlist $netlist_path: $text"
    }
    # Include the kit's cells that the netlist was converted against, so that
    # a deck needs only this file.
    set title [string range $text 0 [string first "\n" $text]]
    set text "$title.include \"[file normalize $cells_path]\"\n[string range $text [string length $title] end]"

    set scratch $out_path.[pid].tmp
    if {[catch {
        set handle [open $scratch w]
        puts -nonewline $handle $text
        close $handle
        file rename -force $scratch $out_path
    } message]} {
        file delete $scratch
        error "cannot write $out_path: $message"
    }
    return [list [regexp -all -line {^x} $text] [regexp -all -line {^\* register } $text]]
}

# Read the register list of a written subcircuit
# The result maps each register to its flip-flop instance and reset value.
proc gate_spice::registers {path} {
    variable subckt
    set text [read_text $path "gate netlist"]
    if {![regexp -line "^\\.ends $subckt\$" $text]} {
        error "gate netlist $path has no .ends $subckt"
    }
    set registers [dict create]
    foreach line [split $text \n] {
        if {![string match {\* register *} $line]} continue
        if {![regexp {^\* register (\S+) (x\S+) reset ([01])$} $line -> register instance reset]} {
            error "gate netlist $path: unreadable register line '$line'"
        }
        if {[dict exists $registers $register]} {
            error "gate netlist $path: register $register is listed twice"
        }
        dict set registers $register [list $instance $reset]
    }
    if {![dict size $registers]} {
        error "gate netlist $path lists no register"
    }
    return $registers
}

# Run from the command line
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 3} {
        puts stderr "usage: tclsh tools/gate_spice.tcl NETLIST.v CELLS.spice OUT.spice"
        exit 2
    }
    if {[catch {gate_spice::write_spice {*}$::argv} counts]} {
        puts stderr "gate_spice: $counts"
        exit 1
    }
    puts "gate_spice: [lindex $counts 0] instances, [lindex $counts 1] registers written to [lindex $::argv 2]"
}
