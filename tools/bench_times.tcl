# Bench run times from a sign-off run
#
# Usage: tclsh tools/bench_times.tcl ?--run TABLE --wall S --cpu S --cores N?
#
# TABLE has one line a configuration (name, wall seconds, exit status), as
# .ci/run writes it, and the other three give the whole run's wall time, its
# CPU time summed over every process, and the machine's cores.

source [file join [file dirname [info script]] config.tcl]

namespace eval bench_times {
    variable limit_fraction 0.4
    variable budget_minutes 150
}

# Read each bench's time-out from the configurations, by configuration and
# bench name; a bench that gives no minutes is left out, and its runs fail below
proc bench_times::bench_minutes {} {
    set minutes [dict create]
    foreach path [glob -nocomplain signoff/*.toml] {
        set stem [file rootname [file tail $path]]
        foreach table [config::tables $path] {
            lassign $table section fields
            if {$section ne "bench"} continue
            if {[dict exists $fields minutes]} {
                dict set minutes $stem/[dict get $fields name] [dict get $fields minutes]
            }
        }
    }
    return $minutes
}

# Sum a command run's own simulator runs
# A command bench writes runs.tsv with the CPU time of every ngspice run it
# started; a deck run is one ngspice, timed by its folder.
proc bench_times::run_table {path} {
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 0] ne "run\twall_s\tcpu_s\tclocks\tconversions"} {
        error "$path has no header line"
    }
    set cpu 0.0
    set convert_cpu 0.0
    set clocks 0.0
    set conversion 0.0
    set single 0.0
    foreach line [lrange $lines 1 end] {
        set fields [split $line \t]
        if {[llength $fields] != 5} {
            error "$path has a garbled line: '$line'"
        }
        lassign $fields name wall seconds count conversions
        foreach value [list $wall $seconds $count $conversions] {
            if {![string is double -strict $value]} {
                error "$path has a garbled line: '$line'"
            }
        }
        set cpu [expr {$cpu + $seconds}]
        if {$count > 0} {
            set convert_cpu [expr {$convert_cpu + $seconds}]
            set clocks [expr {$clocks + $count}]
            set conversion [expr {max($conversion, $seconds)}]
            if {$conversions == 1} {
                set single [expr {max($single, $seconds)}]
            }
        }
    }
    return [list $cpu $convert_cpu $clocks $conversion $single]
}

# Time every bench under one spec folder
# Returns a list of {label seconds longest runs convert_cpu clocks conversion
# single problems}, one for each bench with runs.
proc bench_times::spec_folder {spec prefix} {
    set found {}
    foreach bench [lsort [glob -nocomplain -directory $spec -type d *]] {
        set name [file tail $bench]
        set seconds 0.0
        set longest 0
        set runs 0
        set convert_cpu 0.0
        set clocks 0.0
        set conversion 0.0
        set single 0.0
        set problems {}
        foreach run [lsort [glob -nocomplain -directory $bench -type d *]] {
            set starts [glob -nocomplain -directory $run *.cmd]
            if {![llength $starts]} continue
            set start [file mtime [lindex $starts 0]]
            set log [string range [lindex $starts 0] 0 end-4]
            if {![file exists $log]} {
                lappend problems "$prefix$name/[file tail $run] has no log"
                continue
            }
            set span [expr {[file mtime $log] - $start}]
            set table [file join $run runs.tsv]
            if {[file exists $table]} {
                if {[catch {run_table $table} parts]} {
                    lappend problems $parts
                    continue
                }
                lassign $parts cpu run_convert run_clocks run_conversion run_single
                set conversion [expr {max($conversion, $run_conversion)}]
                set single [expr {max($single, $run_single)}]
                set seconds [expr {$seconds + $cpu}]
                set convert_cpu [expr {$convert_cpu + $run_convert}]
                set clocks [expr {$clocks + $run_clocks}]
            } else {
                set seconds [expr {$seconds + $span}]
            }
            incr runs
            set longest [expr {max($longest, $span)}]
        }
        if {$runs || [llength $problems]} {
            lappend found [list $name $seconds $longest $runs $convert_cpu $clocks $conversion $single $problems]
        }
    }
    return $found
}

# Read the configurations' run table that .ci/run writes
proc bench_times::read_runs {path} {
    set runs {}
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    foreach line $lines {
        set fields [split $line \t]
        if {[llength $fields] != 3 || ![string is integer -strict [lindex $fields 1]]
            || ![string is integer -strict [lindex $fields 2]]} {
            error "$path has a garbled line: '$line'"
        }
        lappend runs $fields
    }
    if {![llength $runs]} {
        error "$path lists no configuration"
    }
    return $runs
}

proc bench_times::main {argv} {
    variable limit_fraction
    variable budget_minutes
    set options [dict create]
    foreach {option value} $argv {
        if {$option ni {--run --wall --cpu --cores} || $value eq ""} {
            puts stderr "usage: tclsh tools/bench_times.tcl ?--run TABLE --wall S --cpu S --cores N?"
            return 2
        }
        dict set options [string range $option 2 end] $value
    }

    set minutes [bench_minutes]
    set total 0.0
    set found 0
    set status 0
    set config_seconds [dict create]
    foreach config [lsort [glob -nocomplain -directory build/signoff -type d *]] {
        set config_name [file tail $config]
        if {[string match *.sim.* $config_name] || [string match *.extract.* $config_name]} continue
        set folders [list [file join $config spec] $config_name/ $config_name]
        foreach fault [lsort [glob -nocomplain -directory [file join $config faults] -type d *]] {
            lappend folders [file join $fault run spec] "$config_name/faults/[file tail $fault]/" $config_name
        }
        foreach {spec prefix owner} $folders {
            foreach entry [spec_folder $spec $prefix] {
                lassign $entry name seconds longest runs convert_cpu clocks conversion single problems
                foreach problem $problems {
                    puts "bench time: FAIL: $problem"
                    set status 1
                }
                if {!$runs} continue
                incr found
                set total [expr {$total + $seconds}]
                if {![dict exists $config_seconds $config_name]} {
                    dict set config_seconds $config_name 0.0
                }
                dict set config_seconds $config_name [expr {[dict get $config_seconds $config_name] + $seconds}]
                if {![dict exists $minutes $config_name/$name]} {
                    puts "bench time: FAIL: signoff/$config_name.toml gives no time-out (minutes) for the bench $name"
                    set status 1
                    continue
                }
                set timeout [expr {60.0 * [dict get $minutes $config_name/$name]}]
                set share [expr {100.0 * $longest / $timeout}]
                set line [format "bench time: %-44s %3d runs, %6.0f core-s, longest run %4d s of %4.0f s (%2.0f %%)" \
                    $prefix$name $runs $seconds $longest $timeout $share]
                if {$clocks > 0} {
                    append line [format ", %.3f s a simulated clock, longest deck %.0f CPU-s, one conversion up to %.0f CPU-s" \
                        [expr {$convert_cpu / $clocks}] $conversion $single]
                }
                if {$longest > $limit_fraction * $timeout} {
                    append line " FAIL: over [expr {int($limit_fraction * 100)}] % of the time-out"
                    set status 1
                }
                puts $line
            }
        }
    }
    if {!$found} {
        puts "bench time: FAIL: no bench run folders under build/signoff"
        return 1
    }

    # configurations, as .ci/run ran them side by side
    if {[dict exists $options run]} {
        if {[catch {read_runs [dict get $options run]} runs]} {
            puts "bench time: FAIL: $runs"
            return 1
        }
        foreach entry $runs {
            lassign $entry name wall code
            set seconds [expr {[dict exists $config_seconds $name] ? [dict get $config_seconds $name] : 0.0}]
            puts [format "config time: %-14s %5d s, %6.0f core-s in its benches, exit %d" $name $wall $seconds $code]
        }
    }

    # totals against the budget
    # The budget is not a gate of its own: a run over it stands in
    # signoff/pending with its figures.
    set core_minutes [expr {$total / 60.0}]
    set verdict [expr {$core_minutes <= $budget_minutes ? "within" : "OVER"}]
    puts [format "bench time: all benches %.0f core-s, %.1f core-minutes against the %d core-minute budget (%s)" \
        $total $core_minutes $budget_minutes $verdict]
    if {[dict exists $options wall] && [dict exists $options cpu]} {
        set wall [dict get $options wall]
        set cpu [dict get $options cpu]
        if {![string is double -strict $wall] || $wall <= 0 || ![string is double -strict $cpu]} {
            puts "bench time: FAIL: the whole run's times are not numbers ($wall s, $cpu CPU-s)"
            return 1
        }
        set cores [expr {[dict exists $options cores] ? [dict get $options cores] : "?"}]
        puts [format "whole run: %.0f s on %s cores, %.1f CPU-minutes, %.1f cores busy on average" \
            $wall $cores [expr {$cpu / 60.0}] [expr {$cpu / $wall}]]
    }
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [bench_times::main $argv]
}
