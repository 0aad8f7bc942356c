# Gate netlist walk

namespace eval netlist {
    # output pins of the kit's cells
    variable output_pins {X Y Q Q_N Z L_HI L_LO GCLK}

    # non-inverting buffers, which the flow adds at ports and for hold
    variable buffer_cells {sg13g2_buf_* sg13g2_dlygate4sd*}

    # flip-flops
    variable register_cells {sg13g2_df* sg13g2_sdf*}

    # net and instance names, plain or escaped
    variable name {(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)}
}

# Normalise a net reference
# Escaped names lose their backslash, and a bit select is written name[i].
proc netlist::net_key {text} {
    set text [string trim $text]
    if {[regexp {^\\(\S+)(?:\s+\[(\d+)\])?$} $text -> base bit]} {
        return [expr {$bit eq "" ? $base : "$base\[$bit\]"}]
    }
    if {[regexp {^([A-Za-z_][A-Za-z0-9_$]*)\s*(?:\[\s*(\d+)\s*\])?$} $text -> base bit]} {
        return [expr {$bit eq "" ? $base : "$base\[$bit\]"}]
    }
    if {[regexp {^1'b[01]$} $text]} {
        return "constant $text"
    }
    error "unreadable net '$text'"
}

# Record the driver of a net
proc netlist::add_driver {drivers_name net driver} {
    upvar 1 $drivers_name drivers
    if {[dict exists $drivers $net]} {
        error "net $net has two drivers"
    }
    dict set drivers $net $driver
}

# Read one module of a structural netlist
# The result holds the ports with their directions, the driver of every
# net, and the cell of every instance. A statement that is not a port, wire,
# assign or cell instance is an error, so a garbled file is never counted.
proc netlist::load {path top} {
    variable output_pins
    variable name

    if {![file readable $path]} {
        error "netlist $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    # Strip the comments and attributes
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all -line {//.*$} $text "" text
    regsub -all {\(\*.*?\*\)} $text " " text

    # Find the module
    set header "\\mmodule\\s+$top\\s*(?:\\(\[^)\]*\\))?\\s*;"
    if {![regexp -indices $header $text span]} {
        error "netlist $path has no module $top"
    }
    set start [expr {[lindex $span 1] + 1}]
    if {![regexp -indices -start $start {\mendmodule\M} $text end]} {
        error "netlist $path: module $top has no endmodule"
    }
    set body [string range $text $start [expr {[lindex $end 0] - 1}]]

    set ports [dict create]
    set drivers [dict create]
    set cells [dict create]
    set statements [split $body ";"]
    if {[string trim [lindex $statements end]] ne ""} {
        error "netlist $path: unterminated statement '[string trim [lindex $statements end]]'"
    }
    foreach statement [lrange $statements 0 end-1] {
        set statement [string trim [regsub -all {\s+} $statement " "]]

        # declarations
        if {[regexp {^(input|output|inout|wire)\s+(?:\[(\d+):(\d+)\]\s*)?(.+)$} $statement -> kind msb lsb names]} {
            foreach item [split $names ,] {
                set item [string trim $item]
                if {![regexp "^$name\$" $item]} {
                    error "netlist $path: unreadable declaration '$statement'"
                }
                if {$kind eq "wire"} continue
                set base [net_key $item]
                if {$msb eq ""} {
                    dict set ports $base $kind
                } else {
                    set step [expr {$msb >= $lsb ? -1 : 1}]
                    for {set i $msb} {$i != $lsb + $step} {incr i $step} {
                        dict set ports "$base\[$i\]" $kind
                    }
                }
            }
            continue
        }

        # aliases
        if {[regexp {^assign\s+(.+?)\s*=\s*(.+)$} $statement -> left right]} {
            add_driver drivers [net_key $left] [list assign [net_key $right]]
            continue
        }

        # cell instances
        if {[regexp "^($name)\\s+($name)\\s*\\((.*)\\)\$" $statement -> cell instance pins]} {
            set instance [net_key $instance]
            if {[dict exists $cells $instance]} {
                error "netlist $path: instance $instance appears twice"
            }
            set connection "\\.(\[A-Za-z_\]\[A-Za-z0-9_\]*)\\s*\\(\\s*((?:${name}(?:\\s*\\\[\\d+\\\])?|1'b\[01\]))?\\s*\\)"
            regsub -all $connection $pins "" rest
            if {![regexp {^[\s,]*$} $rest]} {
                error "netlist $path: unreadable connections of $instance '$pins'"
            }
            set inputs [dict create]
            foreach {-> pin net} [regexp -all -inline $connection $pins] {
                if {$net eq ""} continue
                if {$pin in $output_pins} {
                    add_driver drivers [net_key $net] [list cell $instance $pin]
                } else {
                    dict set inputs $pin [net_key $net]
                }
            }
            dict set cells $instance [list $cell $inputs]
            continue
        }

        error "netlist $path: unreadable statement '$statement'"
    }

    # Drive each input port from outside
    dict for {port kind} $ports {
        if {$kind eq "input"} {
            add_driver drivers $port [list port $port]
        }
    }
    return [dict create ports $ports drivers $drivers cells $cells]
}

# Find what drives a port through buffers
# The answer is a list of the kind (register, logic, input, constant) and
# the cell or port that the walk ends at.
proc netlist::driver_of {design port} {
    variable buffer_cells
    variable register_cells

    if {[dict get $design ports $port] ne "output"} {
        error "$port is not an output of the netlist"
    }
    set net $port
    set seen {}
    while 1 {
        if {$net in $seen} {
            error "the walk from $port loops at net $net"
        }
        lappend seen $net
        if {[string match "constant *" $net]} {
            return [list constant [lindex $net 1]]
        }
        if {![dict exists $design drivers $net]} {
            error "net $net on the way from $port has no driver"
        }
        set driver [dict get $design drivers $net]
        switch [lindex $driver 0] {
            assign {
                set net [lindex $driver 1]
                continue
            }
            port {
                return [list input [lindex $driver 1]]
            }
        }
        lassign $driver -> instance pin
        lassign [dict get $design cells $instance] cell inputs
        foreach pattern $register_cells {
            if {[string match $pattern $cell]} {
                return [list register $cell]
            }
        }
        set buffer 0
        foreach pattern $buffer_cells {
            if {[string match $pattern $cell]} {
                set buffer 1
            }
        }
        if {!$buffer} {
            return [list logic $cell]
        }
        if {![dict exists $inputs A]} {
            error "buffer $instance has no input A"
        }
        set net [dict get $inputs A]
    }
}

# List the ports that no flip-flop drives through buffers alone
# Q and Q_N both count as flip-flop outputs, because a preset register in
# this kit drives from Q_N.
proc netlist::unregistered {design ports} {
    set found {}
    foreach port $ports {
        if {![dict exists $design ports $port]} {
            error "port $port is not in the netlist"
        }
        if {[lindex [driver_of $design $port] 0] ne "register"} {
            lappend found $port
        }
    }
    return $found
}

# Count the cell instances
proc netlist::cell_count {design} {
    return [dict size [dict get $design cells]]
}
