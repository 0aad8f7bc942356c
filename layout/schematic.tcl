# Device sizes of a block's SPICE subcircuit for its layout script

namespace eval schematic {}

# Evaluate a size in um: plain with a u suffix, or as {expression} of the
# .subckt parameters
proc schematic::size {text parameters} {
    set text [string map {\{ "" \} ""} $text]
    dict for {name value} $parameters {
        regsub -all "\\m$name\\M" $text $value text
    }
    regsub -all {([0-9.]+)u\M} $text {\1} text
    if {[catch {expr "double($text)"} value]} {
        error "schematic: size $text is no number"
    }
    return $value
}

# Every device of one subcircuit, as a dict of instance name to its model,
# nets (without the model), fingers, w and l in um
proc schematic::devices {path subckt} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text

    set parameters {}
    set inside 0
    set devices {}
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line ";"] 0]]
        if {[regexp -nocase "^\\.subckt\\s+$subckt\\s" $line]} {
            set inside 1
            foreach {- name value} [regexp -all -inline {(\w+)=(\S+)} $line] {
                dict set parameters $name [size $value {}]
            }
            continue
        }
        if {!$inside || $line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            break
        }
        set fields [regexp -all -inline {\S+} $line]
        set name [lindex $fields 0]
        set settings {}
        set nets {}
        foreach field [lrange $fields 1 end] {
            if {[regexp {^(\w+)=(.*)$} $field -> key value]} {
                dict set settings [string tolower $key] [size $value $parameters]
            } else {
                lappend nets $field
            }
        }
        set fingers [expr {[dict exists $settings ng] ? int([dict get $settings ng]) : 1}]
        dict set devices $name [dict create model [lindex $nets end] nets [lrange $nets 0 end-1] \
            fingers $fingers \
            w [expr {[dict exists $settings w] ? [dict get $settings w] : 0}] \
            l [expr {[dict exists $settings l] ? [dict get $settings l] : 0}]]
    }
    if {![dict size $devices]} {
        error "schematic: no devices of .subckt $subckt in $path"
    }
    return $devices
}

# One value of one device
proc schematic::field {devices subckt name key} {
    if {![dict exists $devices $name]} {
        error "$subckt: $name is not in its netlist"
    }
    return [dict get $devices $name $key]
}

# Width of one MOS finger as the kit's generator draws it: on the 5 nm grid,
# and on the 10 nm grid under 0.3 um, where it would draw no contacts
proc schematic::finger_width {devices subckt name} {
    set w [expr {[field $devices $subckt $name w] / [field $devices $subckt $name fingers]}]
    set snapped [expr {round($w * 200.0) / 200.0}]
    if {abs($snapped - $w) > 1e-6 || ($w < 0.3 && abs(round($w * 100.0) - $w * 100.0) > 1e-6)} {
        error "$subckt: $name has a finger of $w um, which the generator cannot contact"
    }
    return $snapped
}
