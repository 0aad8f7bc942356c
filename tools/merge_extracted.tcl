# Parallel merge of an extracted netlist
#
# Usage: tclsh tools/merge_extracted.tcl IN.spice OUT.spice
#
# Magic extracts every unit finger of the drawn core as its own transistor.
# This writes the same circuit with the fingers that share gate, bulk, size
# and the pair of source and drain nets as one device of ng fingers, with the
# summed width and junction areas, drops dummies whose four terminals are one
# net, and sums parallel wiring capacitors. Every node, every capacitance and
# every other element stay as extracted.

set mos_models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
set summed {ad as pd ps}

# Read a SPICE number with its scale suffix
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set lower [string tolower $text]
    if {[string is double -strict $lower]} {
        return [expr {double($lower)}]
    }
    foreach {suffix scale} $scales {
        if {[regexp "^(\[-+0-9.eE\]+)$suffix\[a-z\]*\$" $lower -> mantissa]
                && [string is double -strict $mantissa]} {
            return [expr {$mantissa * $scale}]
        }
    }
    error "merge_extracted: '$text' is not a number"
}

proc main {argv} {
    global mos_models summed
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tools/merge_extracted.tcl IN.spice OUT.spice"
        exit 2
    }
    lassign $argv in_path out_path
    set handle [open $in_path]
    set lines [split [read $handle] \n]
    close $handle

    set header {}
    set others {}
    set groups [dict create]
    set order {}
    set capacitors [dict create]
    set cap_order {}
    set dummies 0
    set units 0
    set ends ""

    foreach line $lines {
        set line [string trimright $line]
        if {$line eq ""} continue
        if {[string match +* $line]} {
            error "merge_extracted: continuation lines are not read: '$line'"
        }
        set first [string tolower [string index $line 0]]

        # subcircuit lines and comments
        if {$first eq "*" || [string match -nocase .subckt* $line]} {
            lappend header $line
            continue
        }
        if {[string match -nocase .ends* $line]} {
            set ends $line
            continue
        }

        # wiring capacitors between two nets
        if {$first eq "c"} {
            if {[llength $line] != 4} {
                error "merge_extracted: capacitor line not read: '$line'"
            }
            lassign $line name a b value
            if {$a eq $b} continue
            set pair [lsort [list $a $b]]
            if {![dict exists $capacitors $pair]} {
                dict set capacitors $pair 0.0
                lappend cap_order $pair
            }
            dict set capacitors $pair [expr {[dict get $capacitors $pair] + [spice_number $value]}]
            continue
        }

        # transistors
        if {$first eq "x" && [lindex $line 5] in $mos_models} {
            lassign $line name drain gate source bulk model
            set parameters [dict create]
            foreach item [lrange $line 6 end] {
                if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $item -> key value]} {
                    error "merge_extracted: parameter '$item' not read in '$line'"
                }
                dict set parameters [string tolower $key] $value
            }
            foreach key {w l} {
                if {![dict exists $parameters $key]} {
                    error "merge_extracted: no $key in '$line'"
                }
            }
            incr units
            if {$drain eq $gate && $gate eq $source && $source eq $bulk} {
                incr dummies
                continue
            }

            # Key each finger by everything but its orientation and areas
            set rest {}
            dict for {key value} $parameters {
                if {$key ni [concat $summed w l ng]} {
                    lappend rest $key=$value
                }
            }
            set ends_pair [lsort [list $drain $source]]
            set key [list $model $gate $bulk $ends_pair [spice_number [dict get $parameters w]] \
                [dict get $parameters l] [lsort $rest]]
            set fingers [expr {[dict exists $parameters ng] ? int([dict get $parameters ng]) : 1}]
            set values [dict create]
            foreach item $summed {
                dict set values $item [expr {[dict exists $parameters $item] ? [spice_number [dict get $parameters $item]] : 0.0}]
            }

            # Keep the first finger's orientation and swap the areas of reversed ones
            if {![dict exists $groups $key]} {
                dict set groups $key [dict create name $name drain $drain source $source \
                    fingers 0 width 0.0 ad 0.0 as 0.0 pd 0.0 ps 0.0 rest [lsort $rest]]
                lappend order $key
            }
            set group [dict get $groups $key]
            if {$drain ne [dict get $group drain]} {
                set values [dict create ad [dict get $values as] as [dict get $values ad] \
                    pd [dict get $values ps] ps [dict get $values pd]]
            }
            foreach item $summed {
                dict set group $item [expr {[dict get $group $item] + [dict get $values $item]}]
            }
            dict set group fingers [expr {[dict get $group fingers] + $fingers}]
            dict set group width [expr {[dict get $group width] + [spice_number [dict get $parameters w]]}]
            dict set groups $key $group
            continue
        }

        # every other element as extracted
        lappend others $line
    }
    if {$ends eq ""} {
        error "merge_extracted: $in_path has no .ends line"
    }

    set out [open $out_path w]
    puts $out "* Generated by tools/merge_extracted.tcl from [file tail $in_path]: parallel fingers merged, shorted dummies dropped"
    foreach line $header {
        puts $out $line
    }
    foreach key $order {
        lassign $key model gate bulk ends_pair unit_width length
        set group [dict get $groups $key]
        set line [format "%s %s %s %s %s %s w=%.6gu l=%s ng=%d" [dict get $group name] [dict get $group drain] \
            $gate [dict get $group source] $bulk $model [expr {[dict get $group width] * 1e6}] $length \
            [dict get $group fingers]]
        foreach item $summed {
            append line [format " %s=%.6g" $item [dict get $group $item]]
        }
        foreach item [dict get $group rest] {
            append line " $item"
        }
        puts $out $line
    }
    foreach line $others {
        puts $out $line
    }
    set index 0
    foreach pair $cap_order {
        puts $out [format "Cm%d %s %s %.6g" $index {*}$pair [dict get $capacitors $pair]]
        incr index
    }
    puts $out $ends
    close $out
    puts [format "merge_extracted: %d transistors (%d shorted dummies dropped) into %d, %d capacitors into %d, %s written" \
        $units $dummies [llength $order] [llength [lsearch -all -regexp $lines {^[Cc]}]] [llength $cap_order] $out_path]
}

main $argv
