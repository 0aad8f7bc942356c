# Parallel ngspice runs for command benches

# Each job is a list of name, folder and deck text, or of name, folder and a
# program to run instead of ngspice. At most $workers runs go at once, each in
# its own folder with one thread. The result of each job is its log text, wall
# time and CPU time, and every run is recorded in run_table for the bench's
# runs.tsv, which tools/bench_times.tcl sums.
namespace eval decks {
    variable workers 1
    variable run_table {}
    variable outputs [dict create]
    variable results [dict create]
    variable pending {}
    variable running 0
}

# A hook is a list of job names and a script. Once those jobs have ended
# without error, the script runs at the global level and its jobs go to
# the front of the queue.
proc decks::run {jobs {hooks {}}} {
    variable workers
    variable pending
    variable running
    variable results
    set pending $jobs
    set running 0
    set results [dict create]
    set hook_errors {}
    while {[llength $pending] || $running} {
        while {[llength $pending] && $running < $workers} {
            set pending [lassign $pending job]
            start {*}$job
        }
        vwait [namespace current]::running
        set waiting {}
        foreach hook $hooks {
            lassign $hook needed script
            set ready 1
            foreach name $needed {
                if {![dict exists $results $name] || [dict get $results $name error] ne ""} {
                    set ready 0
                }
            }
            if {!$ready} {
                lappend waiting $hook
                continue
            }
            if {[catch {uplevel #0 $script} more]} {
                lappend hook_errors $more
            } else {
                set pending [concat $more $pending]
            }
        }
        set hooks $waiting
    }
    set failures $hook_errors
    dict for {name result} $results {
        if {[dict get $result error] ne ""} {
            lappend failures [dict get $result error]
        }
    }
    if {[llength $failures]} {
        error [join $failures "; "]
    }
    return $results
}

proc decks::start {name folder text {program {}}} {
    variable running
    variable outputs
    file mkdir $folder
    if {[llength $program]} {
        set command [list /usr/bin/time -o [file join $folder cpu.txt] -f "%U %S" {*}$program 2>@1]
    } else {
        set deck [file join $folder run.sp]
        set handle [open $deck w]
        puts -nonewline $handle $text
        close $handle
        set command [list /usr/bin/time -o [file join $folder cpu.txt] -f "%U %S" \
            ngspice -b $deck -o [file join $folder run.log] 2>@1]
    }
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    dict set outputs $channel ""
    fileevent $channel readable [list [namespace current]::finish $channel $name $folder [clock milliseconds] [llength $program]]
    incr running
}

proc decks::finish {channel name folder started program} {
    variable running
    variable results
    variable run_table
    variable outputs
    dict append outputs $channel [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set log [file join $folder run.log]
    # Keep a program's own output as its log.
    if {$program} {
        set handle [open $log w]
        puts -nonewline $handle [dict get $outputs $channel]
        close $handle
    }
    dict unset outputs $channel
    set text ""
    set problem ""
    if {[file exists $log]} {
        set handle [open $log]
        set text [read $handle]
        close $handle
    } else {
        set problem "ngspice wrote no log in $folder"
    }
    set cpu 0.0
    if {[catch {
        set handle [open [file join $folder cpu.txt]]
        set times [lindex [split [string trim [read $handle]] \n] end]
        close $handle
        set cpu [expr {[lindex $times 0] + [lindex $times 1]}]
    }]} {
        set problem "no CPU time for the run in $folder"
    }
    # Refuse a failed simulation. A failed measure is left to the caller,
    # which checks every figure it needs.
    foreach line [split $text \n] {
        if {[regexp {Timestep too small|simulation\(s\) aborted|^\s*(Fatal|ERROR|FATAL)\b|^\s*[Ee]rror} $line]
            && ![regexp {measure|RHS|no such variable|no such vector|not available} $line]} {
            set problem "the run reported '[string trim $line]' in $log"
            break
        }
    }
    if {$problem eq "" && $status} {
        set problem "the run exited with an error in $folder (see $log)"
    }
    dict set results $name [dict create log $text seconds $seconds cpu $cpu error $problem]
    lappend run_table [list $name $seconds $cpu]
    incr running -1
}
