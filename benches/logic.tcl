# hipramp logic bench

namespace eval logic_bench {
    variable names {failures unknown_outputs}
    variable sources {rtl/hipramp_ctrl.sv model/hipramp_model.sv tb/hipramp_logic_tb.sv}
}

# Read the counts that the testbench prints last
# Each name must appear on exactly one line with a whole number, because a
# run that stopped early or printed twice has no count to judge.
proc logic_bench::read_counts {text} {
    variable names
    set counts [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_]+)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {![regexp {^[0-9]+$} $value]} {
            error "$name is not a count: '$value'"
        }
        if {[dict exists $counts $name]} {
            error "$name is printed twice"
        }
        scan $value %d count
        dict set counts $name $count
    }
    set missing {}
    foreach name $names {
        if {![dict exists $counts $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        error "the testbench printed no [join $missing { and no }] line"
    }
    return $counts
}

# Run a tool and return its output with stderr merged
proc logic_bench::run {what args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        regsub {\n?child process exited abnormally$} $output "" output
        if {[lindex $::errorCode 0] eq "CHILDSTATUS"} {
            error "$what failed with exit status [lindex $::errorCode 2]:\n$output"
        }
        error "$what failed: $output"
    }
    return $output
}

# Compile and run the testbench, then print its counts
proc logic_bench::main {} {
    variable sources
    set root [file dirname [file dirname [file normalize [info script]]]]

    # environment and tools
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set; run this bench through signoff"
    }
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is missing (Icarus Verilog)"
        }
    }
    set work [file normalize $::env(SIGNOFF_DIR)]
    file mkdir $work
    set paths {}
    foreach source $sources {
        set path [file join $root $source]
        if {![file isfile $path]} {
            error "$path is missing"
        }
        lappend paths $path
    }

    # compile
    set image [file join $work hipramp_logic_tb.vvp]
    file delete $image
    puts stderr "logic: compiling [join $sources {, }]"
    set compile_log [run "iverilog" iverilog -g2012 -o $image {*}$paths]
    if {$compile_log ne ""} {
        puts stderr $compile_log
    }

    # run
    puts stderr "logic: running $image"
    cd $work
    set log [run "vvp" vvp -n $image]
    set handle [open [file join $work logic.log] w]
    puts $handle $log
    close $handle
    puts stderr $log

    set counts [read_counts $log]
    puts "failures = [dict get $counts failures]"
    puts "unknown_outputs = [dict get $counts unknown_outputs]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {logic_bench::main} message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
