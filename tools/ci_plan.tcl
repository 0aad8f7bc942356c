# Order of the sign-off configurations for CI
#
# Usage: tclsh tools/ci_plan.tcl FOLDER
#
# Prints each configuration in FOLDER (limits files aside), the one with the
# most bench time-out minutes first, so the longest runs start first. Among
# equals, the one with more planted faults goes first, since each fault
# reruns some of its benches.

source [file join [file dirname [info script]] config.tcl]

namespace eval ci_plan {}

# Bench minutes and fault count of a configuration
proc ci_plan::weight {path} {
    set minutes 0
    set faults 0
    foreach table [config::tables $path] {
        lassign $table section fields
        if {$section eq "bench" && [dict exists $fields minutes]} {
            set minutes [expr {$minutes + [dict get $fields minutes]}]
        } elseif {$section eq "fault"} {
            incr faults
        }
    }
    return [list $minutes $faults]
}

proc ci_plan::order {folder} {
    set planned {}
    foreach path [lsort [glob -nocomplain -directory $folder *.toml]] {
        if {[string match *.limits.toml $path]} continue
        lappend planned [list $path {*}[weight $path]]
    }
    set planned [lsort -decreasing -integer -index 2 $planned]
    return [lmap entry [lsort -decreasing -real -index 1 $planned] {lindex $entry 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tools/ci_plan.tcl FOLDER"
        exit 2
    }
    if {[catch {ci_plan::order [lindex $argv 0]} order]} {
        puts stderr "ci_plan: $order"
        exit 1
    }
    puts [join $order \n]
}
