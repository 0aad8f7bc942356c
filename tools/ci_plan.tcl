# Order of the sign-off configurations for CI
#
# Usage: tclsh tools/ci_plan.tcl FOLDER
#
# Prints each configuration in FOLDER (limits files aside), the one with the
# most bench time-out minutes first, so the longest runs start first.

source [file join [file dirname [info script]] config.tcl]

namespace eval ci_plan {}

proc ci_plan::minutes {path} {
    set total 0
    foreach table [config::tables $path] {
        lassign $table section fields
        if {$section eq "bench" && [dict exists $fields minutes]} {
            set total [expr {$total + [dict get $fields minutes]}]
        }
    }
    return $total
}

proc ci_plan::order {folder} {
    set planned {}
    foreach path [lsort [glob -nocomplain -directory $folder *.toml]] {
        if {[string match *.limits.toml $path]} continue
        lappend planned [list $path [minutes $path]]
    }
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
