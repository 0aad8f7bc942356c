# Bench run times from a sign-off run

set limit_fraction 0.4
set default_minutes 30

# Read each bench's time-out from the configurations
proc bench_minutes {} {
    global default_minutes
    set minutes [dict create]
    foreach config [glob -nocomplain signoff/*.toml] {
        set handle [open $config]
        set name ""
        foreach line [split [read $handle] \n] {
            if {[regexp {^\s*\[\[} $line]} {
                set name ""
                set in_bench [regexp {^\s*\[\[bench\]\]} $line]
                continue
            }
            if {![info exists in_bench] || !$in_bench} continue
            if {[regexp {^\s*name\s*=\s*"([^"]+)"} $line -> name]} {
                if {![dict exists $minutes $name]} {
                    dict set minutes $name $default_minutes
                }
            } elseif {[regexp {^\s*minutes\s*=\s*([0-9.]+)} $line -> value] && $name ne ""} {
                dict set minutes $name $value
            }
        }
        close $handle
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
        set timeout [expr {60.0 * ([dict exists $minutes $name] ? [dict get $minutes $name] : $default_minutes)}]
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
