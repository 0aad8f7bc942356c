# hipramp controller through the OpenROAD flow

set bench_dir [file dirname [file normalize [info script]]]
set root [file dirname $bench_dir]
source [file join $root flow netlist.tcl]
source [file join $root tools files.tcl]

# design and limits
set design hipramp_ctrl
set platform ihp-sg13g2
set controls {pd_a ramp_rst phi_top phi_in phi_ramp clr}
set cores 2
set flow_seconds 480
set drc_seconds 120

# Stop with a message
proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# Report progress
proc progress {message} {
    puts stderr "flow: $message"
    flush stderr
}

# Read a whole file
proc read_text {path what} {
    if {[catch {files::read $path $what} text]} {
        fail $text
    }
    return $text
}

# Read one number from a flow metrics file
proc metric {path key} {
    set text [read_text $path "metrics file"]
    set number {-?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?}
    if {![regexp "\"$key\"\\s*:\\s*($number)\\s*\[,\}\]" $text -> value]} {
        fail "$path has no number for $key"
    }
    return $value
}

# Run a command with a time limit, its output logged
# Each line is kept in the log, and the start of each flow step is shown on
# stderr. The command runs under timeout, which ends its whole process group.
# On a failure the last lines of the output are shown.
proc run_logged {command log seconds} {
    set handle [open $log w]
    set pipe [open |[list timeout -k 30 $seconds {*}$command 2>@1] r]
    set start [clock seconds]
    set tail {}
    while {[gets $pipe line] >= 0} {
        puts $handle $line
        if {[string trim $line] ne ""} {
            set tail [lrange [lappend tail $line] end-7 end]
        }
        if {[regexp {^Running \S+, stage (\S+)} $line -> step]
            || [regexp {synth\.sh \S+ \S+/(1_[0-9a-z_]+)\.log$} $line -> step]
            || [regexp {tee \S+/(6_1_merge)\.log$} $line -> step]} {
            progress "[expr {[clock seconds] - $start}] s, $step"
        }
    }
    close $handle
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124} {
            fail "[lindex $command 0] ran past $seconds s (log $log)"
        }
        fail "[lindex $command 0] failed (log $log):\n[join $tail \n]"
    }
}

# environment
foreach name {SIGNOFF_DIR FLOW_HOME} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "flow: $name is not set; run this bench through signoff"
        exit 2
    }
}
set work [file normalize $::env(SIGNOFF_DIR)]
set flow_home [file normalize $::env(FLOW_HOME)]
set platform_dir [file join $flow_home platforms $platform]
if {![file readable [file join $flow_home Makefile]]} {
    fail "FLOW_HOME $flow_home holds no Makefile"
}
foreach tool {make timeout openroad yosys klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the path"
    }
}

# Clear the folders of an earlier run
# The flow skips every step whose results are newer than its inputs.
foreach folder {results logs reports objects} {
    file delete -force [file join $work $folder]
}
set results [file join $work results $platform $design base]
set logs [file join $work logs $platform $design base]
set reports [file join $work reports $platform $design base]

# Run the flow to the final report
# Make runs from the run folder with the flow's Makefile, so that files the
# tools write to their working folder stay out of FLOW_HOME.
set start [clock milliseconds]
set make [list make -f [file join $flow_home Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work \
    NUM_CORES=$cores \
    OPENROAD_EXE=[lindex [auto_execok openroad] 0] \
    YOSYS_EXE=[lindex [auto_execok yosys] 0] \
    finish]
progress "running the flow in $work"
file mkdir $work
cd $work
run_logged $make [file join $work flow.log] $flow_seconds
progress "flow done in [expr {([clock milliseconds] - $start) / 1000}] s"

# Check both corners and the derate of the final timing
set report_log [read_text [file join $logs 6_report.log] "final report log"]
foreach corner {slow fast} {
    if {![regexp -line "^read_liberty -corner $corner " $report_log]} {
        fail "the final report did not load the $corner corner"
    }
}
set final_sdc [read_text [file join $results 6_final.sdc] "final SDC"]
foreach {edge factor} {early 0.95 late 1.05} {
    if {![regexp -line "^set_timing_derate -$edge (\[0-9.\]+)\$" $final_sdc -> value] || $value != $factor} {
        fail "the final SDC has no $edge derate of $factor"
    }
}

# timing and routing
set report_metrics [file join $logs 6_report.json]
set setup_slack [metric $report_metrics finish__timing__setup__ws]
set hold_slack [metric $report_metrics finish__timing__hold__ws]
set route_violations [metric [file join $logs 5_2_route.json] detailedroute__route__drc_errors]
if {![string is integer -strict $route_violations]} {
    fail "detailed routing count '$route_violations' is not an integer"
}

# Run the kit's DRC deck on the final layout
# The deck's global density and 800 um coverage rules judge the whole chip,
# after its fill, so they are switched off for this block.
set gds [file join $results 6_final.gds]
if {![file exists $gds]} {
    fail "final layout $gds is missing"
}
set drc_report [file join $reports 6_drc.lyrdb]
set drc_log [file join $logs 6_drc.log]
progress "running the DRC deck"
run_logged [list klayout -zz -rd in_gds=$gds -rd report_file=$drc_report \
    -rd densityRules=false -rd threads=$cores \
    -r [file join $platform_dir drc sg13g2_minimal.lydrc]] $drc_log $drc_seconds
if {![regexp -line {^Number of DRC errors: \d+$} [read_text $drc_log "DRC log"]]} {
    fail "the DRC log $drc_log has no error count"
}
set drc_text [read_text $drc_report "DRC report"]
if {![string match "*</report-database>*" $drc_text]} {
    fail "DRC report $drc_report is incomplete"
}
set drc_violations [regexp -all {<item>} $drc_text]
progress "detailed routing $route_violations, DRC $drc_violations violations"

# controls in the final netlist
if {[catch {
    set netlist [netlist::load [file join $results 6_final.v] $design]
    set unregistered [netlist::unregistered $netlist $controls]
    foreach port $controls {
        progress "$port from [join [netlist::driver_of $netlist $port]]"
    }
    set cells [netlist::cell_count $netlist]
} message]} {
    fail $message
}

progress "done in [expr {([clock milliseconds] - $start) / 1000}] s"
puts "setup_slack_ns = $setup_slack"
puts "hold_slack_ns = $hold_slack"
puts "violations = [expr {$route_violations + $drc_violations}]"
puts "cells = $cells"
puts "unregistered_controls = [llength $unregistered]"
