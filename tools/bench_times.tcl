# Bench run times from a sign-off run

source [file join [file dirname [info script]] config.tcl]

set limit_fraction 0.4

# Read each bench's time-out from the configurations, by configuration and
# bench name; a bench that gives no minutes is left out, and its runs fail below
proc bench_minutes {} {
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
proc run_table {path} {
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

set minutes [bench_minutes]
set total 0.0
set found 0
set status 0
foreach config [lsort [glob -nocomplain -directory build/signoff -type d *]] {
    if {[string match *.sim.* [file tail $config]]} continue
    foreach bench [lsort [glob -nocomplain -directory [file join $config spec] -type d *]] {
        set name [file tail $bench]
        set seconds 0.0
        set longest 0
        set runs 0
        set convert_cpu 0.0
        set clocks 0.0
        set conversion 0.0
        set single 0.0
        foreach run [lsort [glob -nocomplain -directory $bench -type d *]] {
            set starts [glob -nocomplain -directory $run *.cmd]
            if {![llength $starts]} continue
            set start [file mtime [lindex $starts 0]]
            set log [string range [lindex $starts 0] 0 end-4]
            if {![file exists $log]} {
                puts "bench time: FAIL: [file tail $config]/$name/[file tail $run] has no log"
                set status 1
                continue
            }
            set span [expr {[file mtime $log] - $start}]
            set table [file join $run runs.tsv]
            if {[file exists $table]} {
                if {[catch {run_table $table} parts]} {
                    puts "bench time: FAIL: $parts"
                    set status 1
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
        if {!$runs} continue
        incr found
        set total [expr {$total + $seconds}]
        set key [file tail $config]/$name
        if {![dict exists $minutes $key]} {
            puts "bench time: FAIL: signoff/[file tail $config].toml gives no time-out (minutes) for the bench $name"
            set status 1
            continue
        }
        set timeout [expr {60.0 * [dict get $minutes $key]}]
        set share [expr {100.0 * $longest / $timeout}]
        set line [format "bench time: %-26s %3d runs, %6.0f core-s, longest run %4d s of %4.0f s (%2.0f %%)" \
            "[file tail $config]/$name" $runs $seconds $longest $timeout $share]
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
if {!$found} {
    puts "bench time: FAIL: no bench run folders under build/signoff"
    exit 1
}
puts [format "bench time: all benches %.0f core-s (%.1f core-minutes)" $total [expr {$total / 60.0}]]
exit $status
