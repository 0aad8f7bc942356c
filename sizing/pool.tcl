# Pool of ngspice workers

namespace eval sizing::pool {
    variable kit_spiceinit ""
    variable queue {}
    variable running 0
    variable results {}
    variable buffers {}
}

# Locate the kit's .spiceinit
proc sizing::pool::kit_spiceinit {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    set ::env(PDK) ihp-sg13g2
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file exists $path]} {
        error "kit .spiceinit not found at $path (set PDK_ROOT)"
    }
    return $path
}

# Make one run folder a worker, each with its own copy of the kit .spiceinit
proc sizing::pool::prepare {rundir workers} {
    set source [kit_spiceinit]
    set handle [open $source r]
    set text [read $handle]
    close $handle

    set folders {}
    for {set slot 1} {$slot <= $workers} {incr slot} {
        set folder [file join $rundir worker$slot]
        file mkdir $folder

        # Pin every run to one thread so that N workers use N cores
        set handle [open [file join $folder .spiceinit] w]
        puts $handle [string trimright $text]
        puts $handle "set num_threads=1"
        close $handle
        lappend folders $folder
    }
    return $folders
}

# Start the next queued job in a free worker folder
proc sizing::pool::launch {folder} {
    variable queue
    variable running
    variable buffers

    set queue [lassign $queue job]
    set name [dict get $job name]
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts -nonewline $handle [dict get $job deck]
    close $handle

    # Start ngspice inside the folder so that it reads the folder's .spiceinit.
    # Keep its warnings apart from its output, because an unbuffered warning
    # can land in the middle of a figure line.
    set here [pwd]
    cd $folder
    set failed [catch {open |[list ngspice -b $name.sp 2> $name.err] r} channel]
    cd $here
    if {$failed} {
        variable results
        dict set results $name [dict create log "" status -1 seconds 0.0 folder $folder \
                reason "ngspice did not start: $channel"]
        if {[llength $queue]} {
            launch $folder
        }
        return
    }
    fconfigure $channel -blocking 0 -translation auto
    dict set buffers $channel ""
    incr running
    fileevent $channel readable [list sizing::pool::collect $channel $folder $name [clock milliseconds]]
}

# Gather a worker's output and hand its folder the next job when it ends
proc sizing::pool::collect {channel folder name started} {
    variable queue
    variable running
    variable results
    variable buffers

    dict append buffers $channel [read $channel]
    if {![eof $channel]} {
        return
    }

    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } elseif {[lindex $code 0] ne "NONE"} {
            set status -1
        }
    }

    # Append the warnings after the output, where the reader still meets any error
    set warnings ""
    set errors [file join $folder $name.err]
    if {[file exists $errors]} {
        set handle [open $errors r]
        set warnings [read $handle]
        close $handle
    }
    set log [file join $folder $name.log]
    set handle [open $log w]
    puts $handle [dict get $buffers $channel]
    puts -nonewline $handle $warnings
    close $handle
    dict unset buffers $channel

    dict set results $name [dict create log $log status $status \
            seconds [expr {([clock milliseconds] - $started) / 1000.0}] folder $folder reason ""]
    incr running -1
    if {[llength $queue]} {
        launch $folder
    }
}

# Run every job, at most one a worker at a time, and return each job's result under its name
proc sizing::pool::run {jobs workers rundir} {
    variable queue
    variable running
    variable results

    if {$workers < 1} {
        error "workers must be at least 1, not '$workers'"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice not found on PATH"
    }
    set names {}
    foreach job $jobs {
        if {[dict get $job name] in $names} {
            error "two jobs share the name [dict get $job name]"
        }
        lappend names [dict get $job name]
    }

    set folders [prepare $rundir $workers]
    set queue $jobs
    set results [dict create]
    set running 0
    foreach folder $folders {
        if {![llength $queue]} break
        launch $folder
    }
    while {$running > 0} {
        vwait sizing::pool::running
    }
    return $results
}
